"""The analog core of the SAR ADC (architecture sections 3.1 and 4.4): both
CDACs of cdac10 with their drivers, the two sampling switches, the
comparator's input switches and clamps, and the comparator, as one record.
doc/sar_core.md gives its ports and figures.

Top-plate sampling: while sample is high (sample_b low) the switch of each
side joins its input (vip, vin) to its top plate (xp, xn). The comparator
sees the plates through its input switches (nodes gp, gn): while hold is
high (hold_b low) they are open and the clamps hold gp and gn at VSS, so
that the comparator's input pair is in one state, whatever the input, when
the sampling switches open (finding Q1); hold falls after sample, and the
charge on the plates is then shared with the comparator's inputs, a charge
that does not depend on the input. The record is the core's schematic only until its layout
is drawn (the next issue): the sign-off lists sar_core with layout = "", and
the build writes its SPICE and no GDS.

The sampling switches are bootstrapped NMOS (BOOT_DEVICES below), their
devices in this record until the core's layout is drawn. The comparator's
input switch (cell sample_switch, listed with its layout) is cmos_switch
with 6 um of NMOS and 6 um of PMOS in 3 fingers of 2 um each, l = 0.13 um;
until issue 30 it was the sampling switch (doc/sar_core.md: the sizing of
both and the bench `sampling`).
"""

from ouray_tiles.cells.cmos_switch import cmos_switch
from ouray_tiles.record import Cell, Device, Instance
from sar.cdac import cdac
from sar.comparator import comparator

N_BITS = 10
DRIVER_INPUTS = [f"d{s}{k}" for s in "pn" for k in range(1, N_BITS)]
PORTS = ["vip", "vin", "sample", "sample_b", "hold", "hold_b", "clkc"] + DRIVER_INPUTS + \
    ["outp", "outn", "valid", "ibias", "vrefp", "vrefn", "VDD", "VSS"]

SWITCH_W = "6u"
CLAMP_W = "1u"
SWITCH_FINGERS = 3
# one 1 um NMOS finger beside one 1 um PMOS finger, both sides at 0.6 V, ss
# at -40 C (tests/cases/switch_ron.sp): the transmission gate's weakest point
SWITCH_RON_OHM_UM = 31070.0


def sample_switch(name="sample_switch"):
    """A transmission gate of SWITCH_W a device: the comparator's input
    switch of one side in the core (NMOS on hold_b, PMOS on hold)."""
    return cmos_switch(name, w_n=SWITCH_W, w_p=SWITCH_W, l="0.13u", fingers=SWITCH_FINGERS)


# The bootstrapped sampling switch (one a side): an NMOS of BOOT_SWITCH_W whose
# gate, while sampling, is the boost capacitor's top plate with its bottom
# plate on the input, so that its gate-source voltage is about VDD whatever
# the input. Its channel charge then hardly follows the input, and the
# charge it leaves on the plate when it opens is nearly the same for every
# input (finding Q1; doc/sar_core.md gives the attempts and figures).
BOOT_SWITCH_W = "0.5u"
# one 1 um NMOS finger with its gate a full supply above its source, both
# sides at 0.6 V, ss at -40 C (tests/cases/boot_ron.sp)
BOOT_RON_OHM_UM = 810.4
BOOT_CAP_SIDE = "11.5u"          # about 200 fF: about 40 times the switch's gate
BOOT_DEVICES = [
    # name, kind, d, g, s, b, w, l
    ("MSW", "nmos", "b", "g", "a", "VSS", BOOT_SWITCH_W, "0.13u"),     # the switch
    ("M1", "nmos", "cb", "clkb", "VSS", "VSS", "1u", "0.13u"),        # boost cap bottom to VSS, holding
    ("M3", "pmos", "ct", "g", "VDD", "ct", "1u", "0.13u"),            # boost cap top to VDD, holding
    ("M4", "pmos", "g", "n1", "ct", "ct", "2u", "0.13u"),             # boost cap top onto the gate, sampling
    ("M5", "nmos", "a", "g", "cb", "VSS", "2u", "0.13u"),             # boost cap bottom onto the input, sampling
    ("M6", "nmos", "n1", "g", "cb", "VSS", "0.5u", "0.13u"),          # M4's gate follows the input
    ("M6B", "nmos", "n1", "clk", "cb", "VSS", "0.5u", "0.13u"),       # and starts the boost
    ("M2", "pmos", "n1", "clk", "VDD", "VDD", "0.5u", "0.13u"),       # M4 off, holding
    ("M7", "nmosHV", "g", "VDD", "m", "VSS", "2u", "0.45u"),          # keeps the boosted gate off M8
    ("M8", "nmos", "m", "clkb", "VSS", "VSS", "2u", "0.13u"),         # the gate to VSS, holding
    ("M9", "pmos", "m", "clkb", "VDD", "VDD", "1u", "0.13u"),         # M8's drain at VDD, sampling
]


def add_bootstrapped_switch(cell, side, a, b, clk, clkb):
    """One side's bootstrapped sampling switch, its devices in cell (the
    core's schematic: their layout is drawn with the core's), nets suffixed
    with the side: a the input, b the top plate, clk high while sampling."""
    ports = {"a": a, "b": b, "clk": clk, "clkb": clkb, "VDD": "VDD", "VSS": "VSS"}
    inner = {n: f"bs{side}_{n}" for n in ("g", "ct", "cb", "n1", "m")}
    cell.add_net(*inner.values())
    net = {**ports, **inner}
    for name, kind, d, g, s, bulk, w, length in BOOT_DEVICES:
        cell.devices.append(Device(f"{name}{side.upper()}", kind, {"w": w, "l": length, "ng": "1", "m": "1"},
                                   {"d": net[d], "g": net[g], "s": net[s], "b": net[bulk]}))
    cell.devices.append(Device(f"CB{side.upper()}", "cmim", {"w": BOOT_CAP_SIDE, "l": BOOT_CAP_SIDE, "m": "1"},
                               {"top": net["ct"], "bottom": net["cb"]}))


def input_clamp(name="input_clamp"):
    """The two clamps of the comparator's inputs: an NMOS a side (1 um in two
    fingers, l = 0.13 um), drains gp and gn, gates on sample, sources on VSS,
    interdigitated so that both sides inject alike when they open."""
    from ouray_tiles.cells.diffpair_interdigitated import diffpair_interdigitated
    return diffpair_interdigitated(name, "nmos", w=CLAMP_W, l="0.13u", fingers=2)


def sar_core(name="sar_core"):
    """The record: the CDAC (both sides, nets xp and xn their top plates),
    a bootstrapped sampling switch a side, the comparator's input switches
    from xp, xn to gp, gn with their clamps, and the comparator on gp, gn."""
    cell = Cell(name, ports=list(PORTS))
    cell.add_net("xp", "xn", "gp", "gn")
    dac = cdac(N_BITS)
    dac_nets = {"xp": "xp", "xn": "xn", "vrefp": "vrefp", "vrefn": "vrefn", "VDD": "VDD", "VSS": "VSS"}
    dac_nets.update({d: d for d in DRIVER_INPUTS})
    cell.instances.append(Instance("dac", dac, dac_nets))
    for side, vin in (("p", "vip"), ("n", "vin")):
        add_bootstrapped_switch(cell, side, vin, f"x{side}", "sample", "sample_b")
    sw = sample_switch()
    # the input switches: closed (NMOS on hold_b high) while converting
    for side in "pn":
        cell.instances.append(Instance(f"is{side}", sw, {"a": f"x{side}", "b": f"g{side}", "clk": "hold_b",
                                                         "clkb": "hold", "VDD": "VDD", "VSS": "VSS"}))
    cell.instances.append(Instance("clamp", input_clamp(), {"d1": "gp", "g1": "sample", "d2": "gn", "g2": "sample",
                                                            "s": "VSS", "VSS": "VSS"}))
    cell.instances.append(Instance("cmp", comparator(), {
        "inp": "gp", "inn": "gn", "clk": "clkc", "outp": "outp", "outn": "outn", "valid": "valid",
        "ibias": "ibias", "VDD": "VDD", "VSS": "VSS"}))
    return cell


EXAMPLES = {"sample_switch": sample_switch, "input_clamp": input_clamp}
# records that have no layout yet: the build writes their SPICE only
SCHEMATIC_ONLY = {"sar_core": sar_core}
