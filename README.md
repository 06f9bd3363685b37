# ouray-tiles

A Python library of IHP SG13G2 layout primitives: guard rings, CMOS switches,
differential pairs, current mirrors and unit-capacitor arrays, drawn as small
as the kit's rules allow. Each cell is one placement record that both draws
the layout (KLayout Python on the kit's SG13_dev PCells) and writes the cell's
SPICE, so the two views cannot drift apart. The library is proved on the
analog core of a 10-bit switchback SAR ADC with a preamplifier-plus-latch
comparator, signed off over corners, mismatch and extraction.

## The two commands

    make          build every layout and netlist from source, then signoff run signoff/sar_core.toml
    make test     the tests (pytest), then make

Two studies of the comparator, not part of the sign-off, write their reports
into doc/ (each names the commit it ran at):

    make mc500              the offset over 500 mismatch samples at tt: doc/mc500.md and its histogram
    make noise_crosscheck   the trnoise source sized from .noise, its static check and the
                            comparator's S-curve with it: doc/noise_crosscheck.md and its plot

one of the CDAC:

    make energy             whole switchback conversions of 22 codes on the extracted cdac10 at
                            tt: the reference energy against the paper's sums and a charge
                            model (doc/energy.md), the comparator input common mode over the
                            bit cycles (doc/cm_trajectory.md and its plot)

and two of the core:

    make conv               the conv bench at every corner on the extracted core: the eight
                            conversions and the top plates at each comparison
                            (doc/conversions.md), one conversion's waveforms (doc/sar_control.png)
    make sampled_charge     the sampled-charge bench at every corner on the extracted core: the
                            charge the top plates hold when the sampling switches open, against
                            the line of the weights, and the switches' part (doc/sampled_charge.md)

`make` writes the SAR control's SPICE (`make logic`: build/logic/sar_control.spice
from sar/logic/sar_control.v on the kit's sg13g2_stdcell subcircuits), draws
every cell listed in `signoff/sar_core.toml` (the library's example cells and
the core's blocks: the comparator, the CDACs, the bootstrapped sampling
switch (`boot_switch`), the comparator's input switch (`sample_switch`) and
its clamps (`input_clamp`), `topplate_load` (one side's DAC top plate drawn
with cap_array, the kickback bench's load before the core's layout) and the
core itself, `sar_core`, laid out whole (sar/core.py; doc/sar_core.md,
section 'The layout')) with `klayout -zz -r scripts/build.py` into
`build/gds/CELL.gds` and `build/spice/CELL.spice`, runs the library's layout
check, its kit-rule margins and the kit's antenna rules (`make
check-layout`), then runs the whole sign-off. `.ci/run` installs what the project uses and runs `make test`.

The command bench `conv` (sar/benches/conv.py) converts eight codes on the
core with the control at transistor level, in four runs of two conversions
a corner (one thread each, run at once), each input at the centre of its
code from the weights measured first on the same netlist: rows bitcycles, carry_510 .. carry_513, low_cm_256 and low_cm_767,
and energy_pj printed. doc/sar_core.md gives the core's ports, the
bootstrapped sampling switches and their sizing (bench `sampling`, no row),
the comparator's input switches, the sampled charge (bench `sampled_charge`,
no row; finding Q1) and the method; doc/sar_control.md the control.

The layout check (`python3 -m ouray_tiles.layout_check`) reads the drawn GDS
of every listed cell, not its record, and fails naming the cell and what is
missing where: a MOS gate outside a closed guard ring of its own type or a
ring whose contacts lie further apart than the library draws them; a device
row without a tied-off finger at both ends; a capacitor array whose units do
not fill a full rectangle of its grid, or whose outer ring holds a unit
joined to an inner unit's top plate, or one that shares its top plate with
other units without being tied to its own bottom plate (no dummy); units of
a matched set (the A and B units of a pair, a mirror's reference and
outputs, a row's two end dummies, as the record declares them and the drawer
tags them in the GDS) whose gate, source or drain contacts differ in count or
place, or a device row that declares no such set. Extraction sees none of
these. The last two rest on the drawer's tags on each kit PCell instance,
so a MOS gate in no tagged instance (a flattened GDS, or a gate drawn by
something else) stops the check as one that cannot run, naming the cell and
the gate. It also draws every kit device afresh from the drawer's tags (the
PCell's parameters and the record's placement), in a process of its own, and
fails where the device in the GDS differs from it on any layer in the
device's own frame, naming the cell, the device and the layers; a device
that the kit cannot draw again stops it. The faults `guard_ring_removed`,
`dummy_removed`, `mos_dummy_removed`, `gate_contact_removed` and
`pcell_contact_removed` of the sign-off are patches under `tests/faults/`
that it must catch.

The kit-rule margins (`python3 -m ouray_tiles.kit_rules`) measure two of the
kit's rules on the same GDS: LU.b, the largest distance from any part of N+
Activ outside NWell to the nearest contacted substrate tie (at most 20 um),
and the least space beside wide lines (M1.e and M1.f on Metal1, Mn.e and Mn.f
on Metal2 to Metal5, TM2.bR on TopMetal2), with the limits read from the
kit's DRC rule values. They print each cell's figure and margin for every
rule, or why a rule has nothing to measure there (the layer is not drawn, no
line is wide enough), and a table of the margins; a broken rule fails,
naming the cell, the rule and the place. Method and figures: doc/cells.md,
"Kit-rule margins".

The kit's antenna rules (`python3 -m ouray_tiles.antenna`), which the
sign-off's drc leaves aside, run as the kit's own `run_drc.py --antenna_only`
on every listed cell that has a layout, one run folder a cell under
`build/antenna/`; any marker fails, naming the cell, the rule and the place,
and so does a run or a report that cannot be read. Each cell's result is
printed, then a table (doc/cells.md, "Antenna rules (finding R2)").

`make check-layout` runs all three: the layout check, the kit-rule margins
and the antenna rules.

The comparator's benches run in the sign-off on its extracted netlist:
`offset` (40 mismatch samples at tt, ss_cold and ff_hot; rows offset and
offset_cm_delta) and `noise`, `decision` (decision time against overdrive;
row decision_time, printed only) and `kickback` (the disturbance of the DAC
top plates; row kickback) at every corner. The fault `latch_finger` (a
patch under `tests/faults/`) must break the offset row. `opoint` prints the
operating point for the hand calculations
(`signoff sim signoff/sar_core.toml opoint --schematic --corner tt`), and
`offset_step` the offset search's flip against the time step.

The library's `cap_array_common_top` is the CDAC's array orientation: one
TopMetal1 sheet over every active unit and the bit groups as bottom-plate
nets joined on Metal3 under a Metal4 shield
(ouray_tiles/cells/cap_array_common_top.py).
`sar/switchback.py` gives the switchback conversion's transitions, DNL and
INL from capacitor weights.
`sar/cdac.py` draws the switchback CDAC for 6 to 10 bits (cells `cdac6` ..
`cdac10`): each side an array on a common-centroid map with its bit nets
tapped at the bottom edge, a bank of bottom-plate drivers under it (the
library's `inverter_bank`), the N side the mirror image of the P side; and
`cdac10_array`, one side's array alone. The command bench `linearity`
(sar/benches/linearity.py) takes the DNL and INL rows from the extracted
core's weights, stepped through its own drivers with both top plates held;
the fault `msb_unit` must break the DNL row. The command bench `loop`
(sar/benches/loop.py) runs the behavioural switchback loop on the same
weights, with kT/C of the corner and the comparator's noise measured at the
corner on the comparator inside the same netlist (sar/benches/comparator_noise.py),
and takes the row sndr from a coherently sampled FFT (4096 points, 1021
cycles) at -0.5 dBFS of the range those weights give; an input beyond that
range is an error. doc/loop.md gives its figures. `signoff sim signoff/sar_core.toml settling --corner ss_hot`
runs sar/studies/settling.sp, each bit's step at the top plate 3 ns after
its driver switches (no row judges it; doc/cdac.md).
`python3 -m sar.studies.decision_plot build/signoff/sar_core/spec` draws
doc/decision_time.png and its table from a sign-off's decision runs.

`python3 scripts/area_report.py` prints each listed cell's footprint as the
array compiler measures it, beside the same devices as bare kit PCells, and
writes the table to `build/area/cells.txt`.

## Prerequisites

- KLayout (the `klayout` program, and the `klayout` Python module from
  requirements.txt for the tests)
- the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`)
- ngspice, Magic and netgen (the sign-off runs them)
- yosys (it parses the SAR control's Verilog for `make logic`) and Icarus
  Verilog (`iverilog`, `vvp`: the control's test with the kit's stdcell models)
- `signoff`, the sign-off command that this project needs: it runs the kit's
  DRC, LVS, extraction, the benches over corners and mismatch, and the faults,
  and judges each against the locked specification
- Python 3.11 or later with pip (`pip install -r requirements.txt`: the
  klayout module, pytest, and matplotlib for the studies' plots)

## Reading the verdict

Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
that failed is listed in `signoff/pending`, the one list of unmet items;
`.ci/run` prints that list at its end. Anything else fails CI.

## Layout of the repository

    ouray_tiles/          the library: tech.py, record.py, draw.py, spice.py, mos_row.py,
                          array.py (the array compiler and its area report),
                          layout_check.py (the check of the drawn GDS),
                          kit_devices.py (kit devices drawn afresh for the layout check),
                          kit_rules.py (the margins of LU.b and the wide-line spaces),
                          antenna.py (the kit's antenna rules on every listed layout)
    ouray_tiles/channel.py  a column of cells joined by Metal3 trunks (over the column or in a channel)
    ouray_tiles/unit_maps.py  placement maps of capacitor units: edge and corner shares,
                          the common-centroid map, the check of a map
    ouray_tiles/cells/    one file per primitive cell, each with its example instance
    sar/                  the SAR core built with the library: comparator.py (cell comparator),
                          cdac.py (the CDAC cells cdac6 .. cdac10 and one side's array, cdac10_array),
                          topplate_load.py (one side's top plate on cap_array),
                          switches.py (the bootstrapped sampling switch, cell boot_switch),
                          core.py (the core, sar_core, and its layout: the comparator's
                          input switch and clamps),
                          logic/ (sar_control.v, the SAR control in sg13g2_stdcell cells; spice.py,
                          its SPICE; its Icarus testbench),
                          benches/ (offset.sp, noise.sp, decision.sp, kickback.sp: the sign-off's
                          benches of the comparator, kickback.sp on the core; linearity.py and loop.py,
                          the core's command benches, with comparator_noise.py and full_scale.py; conv.py, the core's
                          conversions with the control; sampled_charge.py, the core's sampled charge), studies/ (comparator_op.sp, the opoint bench;
                          comparator_hand.py, the hand calculations of doc/comparator.md;
                          offset_step.sp; settling.sp, the CDAC's steps; sampling.sp, the core's sampling;
                          conv_report.py, doc/conversions.md; sampled_charge_report.py,
                          doc/sampled_charge.md; noise_crosscheck*.sp and .py; mc500.py; decision_plot.py),
                          switchback.py (the conversion from weights, DNL and INL),
                          figures.py (reads benches' figures), extracted.py (reads an extracted
                          netlist's capacitors, cap_cmim units and MOS devices, and the kit's cmim model)
    scripts/build.py      draws every listed cell and writes its GDS and SPICE
    scripts/area_report.py  each cell's footprint beside its bare PCells, each block's beside its parts
    signoff/              sar_core.toml, the locked sar_core.limits.toml, pending
    tests/                pytest; cases/ holds inputs written here, faults/ the
                          deliberate test bugs that the sign-off's faults apply
    doc/                  design_review.rst (the review table: one row per finding, its
                          test or run and its state); cells.md (areas), comparator.md (design,
                          hand calculations, sign-off figures and characterisation of the
                          comparator), cdac.md (the CDAC cells, drivers, settling, linearity,
                          the unit array's findings and the switching energy read), loop.md
                          (the behavioural loop and row sndr), sar_core.md (the core), sar_control.md
                          (the SAR control); generated: conversions.md, decision_time.md,
                          mc500.md, noise_crosscheck.md, energy.md, cm_trajectory.md and
                          their plots
