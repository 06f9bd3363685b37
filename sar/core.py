"""The analog core of the SAR ADC (architecture sections 3.1 and 4.4): both
CDACs of cdac10 with their drivers, the two sampling switches and the
comparator, as one record. doc/sar_core.md gives its ports and figures.

Top-plate sampling: while sample is high (sample_b low) the switch of each
side joins its input (vip, vin) to its top plate (xp, xn), which is the
comparator's input. The record is the core's schematic only until its layout
is drawn (the next issue): the sign-off lists sar_core with layout = "", and
the build writes its SPICE and no GDS.

The sampling switch (cell sample_switch): cmos_switch with 6 um of NMOS and
6 um of PMOS in 3 fingers of 2 um each, l = 0.13 um, sized at the slow cold
corner where it is weakest, with its top plate near mid-rail, so that the
top plate settles to 0.25 LSB in the 120 ns sampling half of the conv
bench's Clk period (doc/sar_core.md: the hand sizing and the bench
`sampling`).
"""

from ouray_tiles.cells.cmos_switch import cmos_switch
from ouray_tiles.record import Cell, Instance
from sar.cdac import cdac
from sar.comparator import comparator

N_BITS = 10
DRIVER_INPUTS = [f"d{s}{k}" for s in "pn" for k in range(1, N_BITS)]
PORTS = ["vip", "vin", "sample", "sample_b", "clkc"] + DRIVER_INPUTS + \
    ["outp", "outn", "valid", "ibias", "vrefp", "vrefn", "VDD", "VSS"]

SWITCH_W = "6u"
SWITCH_FINGERS = 3
# one 1 um NMOS finger beside one 1 um PMOS finger, both sides at 0.6 V, ss
# at -40 C (tests/cases/switch_ron.sp): the switch's weakest point
SWITCH_RON_OHM_UM = 31070.0


def sample_switch(name="sample_switch"):
    """One side's sampling switch: a transmission gate, NMOS on sample, PMOS on sample_b."""
    return cmos_switch(name, w_n=SWITCH_W, w_p=SWITCH_W, l="0.13u", fingers=SWITCH_FINGERS)


def sar_core(name="sar_core"):
    """The record: the CDAC (both sides, nets xp and xn their top plates),
    a sampling switch a side and the comparator on xp, xn."""
    cell = Cell(name, ports=list(PORTS))
    cell.add_net("xp", "xn")
    dac = cdac(N_BITS)
    dac_nets = {"xp": "xp", "xn": "xn", "vrefp": "vrefp", "vrefn": "vrefn", "VDD": "VDD", "VSS": "VSS"}
    dac_nets.update({d: d for d in DRIVER_INPUTS})
    cell.instances.append(Instance("dac", dac, dac_nets))
    sw = sample_switch()
    for side, vin in (("p", "vip"), ("n", "vin")):
        cell.instances.append(Instance(f"sw{side}", sw, {"a": vin, "b": f"x{side}", "clk": "sample",
                                                         "clkb": "sample_b", "VDD": "VDD", "VSS": "VSS"}))
    cell.instances.append(Instance("cmp", comparator(), {
        "inp": "xp", "inn": "xn", "clk": "clkc", "outp": "outp", "outn": "outn", "valid": "valid",
        "ibias": "ibias", "VDD": "VDD", "VSS": "VSS"}))
    return cell


EXAMPLES = {"sample_switch": sample_switch}
# records that have no layout yet: the build writes their SPICE only
SCHEMATIC_ONLY = {"sar_core": sar_core}
