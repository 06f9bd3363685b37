# The switchback CDAC

What exists: the cells `cdac6` .. `cdac10` (sar/cdac.py), each both sides of
the switchback CDAC of architecture sections 3.1 and 3.3 with their
bottom-plate drivers; `cdac10_array`, one side's array alone; the sign-off's
`linearity` bench on cdac10; the study bench `settling` on cdac10. Every
figure below names its run; nothing was measured on silicon.

| name here | what was run | commit |
|---|---|---|
| sign-off | `.ci/run` on a clean clone: its `signoff run` report and `build/signoff/sar_core/spec/` | 952be42 |
| settling | `signoff sim signoff/sar_core.toml settling --corner ss_cold,ss_hot` in the clean clone of that CI run, after it | 952be42 |
| tests | the same CI run's `python3 -m pytest -q tests` (414 passed) | 952be42 |
| array run | the clean-clone CI run of the array alone, before the drivers (the position effects below) | ce54de1 |

## One side

For N bits a side holds 2^(N-1) units of 1.6 um: the reference DAC's groups
b(N-1) .. b1 of 2^(N-2) .. 1 units and the sampling capacitor cs of one, in
a one-unit dummy ring (shapes in `SHAPES`: 2 x 16 at 6 bits, 4 x 16 at 7,
8 x 16 at 8, 16 x 16 at 9, 16 x 32 at 10; 6 and 7 bits are wide and low so
that every bit net finds a tap lane, see below). The array is the library's
`cap_array_common_top`: one TopMetal1 sheet over every active unit is the
top plate x; each bit group is a bottom-plate net joined on Metal3 under a
Metal4 shield on the dummy net (finding B4, 3.04 um pitch). The map
(`assignment_common_centroid`) draws each group of two or more units as two
halves, GROUP_l and GROUP_r, that a half turn about the array's centre maps
onto each other, each half holding its half's share of corners and edges; b1
and cs stand at each other's image. cs is tied: its plate's Metal4 square
joins the shield beside it, so its bottom plate is VSS (architecture section
3.1) and it is no port.

Taps (`bottom_taps`, `cap_array_common_top(..., taps=True)`): every bit net
comes out at the array's bottom edge on a Metal2 line of its own, 0.3 um
wide, under the array, where the Metal4 shield and the plates keep it from
the top plate. Each active column has two lanes, 0.76 um either side of its
centre (1.52 um apart everywhere); a net's line starts under its lowest unit
in the column it takes (a Via2 on a Metal3 stub from the plate's square,
under the plate's own Metal5), or where a column holds three nets, jogs on
Metal2 into the next column's near lane; the search places the nets with
fewest choices first and backtracks. The dummy net comes down on a Metal3
line in a free lane near the middle. At 10 bits the nets b1, b2_l and b4_l
share column 14 of the map, so one of them jogs (`test_bottom_taps_*`,
tests/test_cdac.py).

## The drivers

Under each array, `inverter_bank` (the library's, ouray_tiles/cells/inverter_bank.py)
puts one single-finger inverter under each tap line: NMOS from the plate to
vrefn in one p+ ring on VSS, PMOS to vrefp in one n+ ring on VDD, input d<k>
(both halves of a bit on one Metal4 bus track over the bank), output on a
Metal3 line that meets the tap line. An input high holds the bit's plates at
vrefn; low lifts them to vrefp. While sampling the control holds dp(N-1) and
dn(N-1) low (the MSBs at vrefp) and every other input high (architecture
section 3.1, R6).

Sizing (`driver_widths`): after comparison 1 the MSB of the higher side
switches down through its NMOS; each later step lifts one bit of the lower
side through its PMOS. Every step moves the top plate, which kicks every
other plate of that side by as much, and each of those drivers must hold its
plates against the kick: the first drawing, sized for the switching device
alone, left bit 8's step 1.30 LSB from its settled value at 3 ns at ss_hot,
the top plate coming down late as the MSB's small reset PMOS pulled its
plates back (a run of the settling bench on an uncommitted tree, not kept).
So both devices of every driver now meet R_on x C_half <= 0.3 ns, with
R_on 869 ohm um (NMOS) and 2448 ohm um (PMOS) for one finger at ss, 85 C,
Vgs 1.2 V, |Vds| 50 mV (`test_driver_on_resistance_constants_match_ngspice`,
tests/cases/driver_ron.sp) and 4.8 fF a unit; the switching device is at
least as wide as a sweep of one half-group's inverter into its capacitors in
series with the rest of C_X found enough (that sweep's script was not kept;
the settling bench below is the check). Widths a half-group at 10 bits:

| half-group | units | NMOS | PMOS |
|---|---|---|---|
| b9 (MSB) | 128 | 2 um | 5.1 um |
| b8 | 64 | 0.9 um | 3 um |
| b7 | 32 | 0.6 um | 1.5 um |
| b6 | 16 | 0.6 um | 1 um |
| b5 .. b1 | 8 .. 1 | 0.6 um | 0.6 um |

Settling on the extracted cdac10 (sar/studies/settling.sp; the top plates
float through 1e12 ohm, one step a transient from the state sampling leaves,
inputs switched with a 50 ps ramp): the error 3 ns after the input switches,
against the value at 40 ns, in LSB of the step (settling run):

| bit (step) | ss_cold | ss_hot |
|---|---|---|
| b9, side p, 256 LSB down | 0.0024 | 0.0126 |
| b8, side n, 128 LSB up | 0.0033 | 0.0121 |
| b7, 64 LSB | 0.0022 | 0.0094 |
| b6, 32 LSB | 0.00022 | 0.0015 |
| b5, 16 LSB | 0.00013 | 0.0010 |
| b4, 8 LSB | 0.00013 | 0 (the two readings printed equal) |
| b3, 4 LSB | 0.00009 | 0 (the two readings printed equal) |
| b2, 2 LSB | 0.00009 | 0.00004 |
| b1, 1 LSB | 0.00013 | 0.00004 |
| worst (settle_max_lsb) | 0.0033 | 0.0126 |

The limit of architecture section 3.2 (finding B1) is 0.05 LSB for the last
step at ss_cold and ss_hot. What this bench does not see: the input edges of
the real control (ideal 50 ps ramps here), the sampling switches and the
comparator on the top plate (the core, step 7), and the references' own
impedance (ideal sources).

## Linearity (finding L1)

The command bench `linearity` (sar/benches/linearity.py) runs on the
extracted cdac10 with its drivers: both top plates held at 0.6 V, vrefp and
VDD at the supply, every input high; one bit of one side at a time has its
input fall, and the charge into that side's held top plate from 0.5 ns to
20 ns, over Vref, is the bit's weight. The charge is integrated by the
simulator (a current-controlled source into a 1 F capacitor): a `meas integ`
over the saved points at a 10 ps step read bit 1 of cdac10 0.24 % light, as
the drivers' edges are a few ps (a run on the extracted netlist of an
uncommitted tree, not kept); the integrator read it within 2e-4 fF of a 1 ps
run. C_X from a 10 mV step of the held plate; then DNL and INL of the
switchback conversion (sar/switchback.py) by the end-point method.

At tt the weights are 4.375, 8.747, 17.495, 34.906, 69.898, 139.71, 279.43,
558.76 and 1117.70 fF and C_X 2,274.2 fF, the same on both sides (sign-off,
its tt log; the array alone gave 1117.71 fF for the MSB, array run).

| row | limit | worst (sign-off) | where |
|---|---|---|---|
| dnl_max | at most 0.5 LSB | +0.0037 LSB | tt |
| dnl_min | at least -0.5 LSB | -0.0413 LSB | ff_hot (code 255) |
| inl_max | at most 1 LSB | +0.0535 LSB | ff_hot |
| inl_min | at least -1 LSB | -0.0535 LSB | ff_hot |
| dnl_max_mismatch | at most 0.5 LSB | +0.344 LSB | tt, mean + 3 sigma of 40 samples |
| dnl_min_mismatch | at least -0.5 LSB | -0.335 LSB | tt, mean - 3 sigma of 40 samples |
| inl_max_mismatch | at most 1 LSB | +0.341 LSB | tt, mean + 3 sigma of 40 samples |
| inl_min_mismatch | at least -1 LSB | -0.338 LSB | tt, mean - 3 sigma of 40 samples |

The samples draw the drivers' MOS mismatch too; it moves no weight (the
plates settle to the rails), but it moves where the capacitors' draws fall
in the sequence, so these 40 samples are not those of the array run (0.380
LSB there).

The weights match a hand sum over the extracted netlist (the kit's cap_cmim
value of every unit between the top plate and the nets the bit's drivers
drive, plus every extracted capacitor between them, less the one to the
bit's input, which falls as the plates rise) to 1e-4 of the MSB weight
(`test_weights_match_the_hand_sum_to_1e4_of_the_msb`, tests run). The fault
`msb_unit` (the MSB's corner unit made a group of its own, tied to VSS like
cs) reads DNL about -1 LSB at code 511 (`test_msb_unit_fault_gives_the_hand_dnl_at_the_carry`,
bound 0.05 LSB of the hand value -1) and fails dnl_min in the sign-off's
faults check.

## Position effects (the array alone)

Extracted coupling of each group to the top plate, per unit, on cdac10_array
(array run): b9 270.00 aF, b8 269.31, b7 270.04, b6 270.04, b5 272.67, b4
267.40, b3, b2, b1 and cs 277.94 aF. The MSB and the rest carry the same
coupling per unit to the digits printed (the bound of architecture section
3.2 is 0.04 % of a unit, about 1.7 aF); the small groups sit inside and
differ by a few aF. With the same array on both sides and no mismatch they
leave DNL and INL under 0.05 LSB
(`test_position_effects_alone_leave_dnl_and_inl_far_inside_the_rows`).

## Area

From the sign-off (`CELL.area_um2` and `CELL.wiring_fF`); docs/cells.md
holds the same rows.

| cell | area (um2) | wiring (fF) |
|---|---|---|
| cdac6 | 1,464.5 | 248.9 |
| cdac7 | 2,233.5 | 409.8 |
| cdac8 | 4,032.3 | 717.8 |
| cdac9 | 6,929.9 | 1,214.1 |
| cdac10 | 13,713.9 | 2,223.5 |
| cdac10_array (one side's array alone) | 5,618.0 | 955.1 |

At 10 bits the two arrays are 11,236 um2 of the 13,714: the driver banks,
their 0.4 um gap to the arrays and the 2.4 um between the sides take about
2,480 um2, against the 1,000 um2 that architecture section 3.2 planned for
the drivers and the switches together. The banks run the arrays' width and
their height is set by the tallest single-finger device, the MSB's 5.1 um
PMOS (a bank about 10.9 um high); two-finger devices for the MSB and bit 8
would take about 2 um of it, which the lane pitch of 1.52 um does not give
where two neighbouring lanes both hold a driver. Not done in this step.
