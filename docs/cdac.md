# The switchback CDAC (in progress)

What exists: one side's capacitor array for 10 bits (`cdac10_array`,
sar/cdac.py), its common-centroid map, and the sign-off's `linearity` bench on
it. Not built yet: the bottom-plate drivers, the cells cdac6 .. cdac10 with
both sides and their drivers, and the core. Every figure below names its run;
nothing was measured on silicon.

| name here | what was run | commit |
|---|---|---|
| sign-off | `.ci/run` on a clean clone: its `signoff run` report and `build/signoff/sar_core/spec/` | ce54de1 |
| tests | `python3 -m pytest -s tests/test_cdac.py` in the clean clone of that CI run, after it | ce54de1 |
| fault | `signoff sim signoff/sar_core.toml linearity --corner tt --samples 0` on an export of that commit with tests/faults/msb_unit.patch applied and `scripts/build.py` run | ce54de1 |

## The array

Architecture section 3.3 and finding B4 of the design review: one TopMetal1
sheet over every active unit is the top plate x; each bit group is a
bottom-plate net; the library's `cap_array_common_top` draws it (Metal3
joins under a Metal4 shield on the dummy net, 3.04 um pitch set by Metal5).
At 10 bits a side holds 512 units of 1.6 um (b9 .. b1 of 256 .. 1 units and
cs of one) in 16 x 32, with a one-unit dummy ring: 5,618 um2 a side
(sign-off, `cdac10_array.area_um2`), near the 5,700 um2 of architecture
section 3.2.

The map (`assignment_common_centroid`): each group of two or more units is
drawn as two halves, GROUP_l in the left half of the array and GROUP_r in the
right, which a half turn about the array's centre maps onto each other, so
that every such group's centroid is the array's; b1 and cs stand at each
other's image. Each half is one region holding its half's share of corner
and edge positions by largest remainder: at 10 bits b9's half holds a corner
and 22 edges of the half's 2 corners and 44 edges, b8's a corner and 11, b7's
6 edges, b6's 3, b5's and b4's one (`test_common_centroid_shares_follow_the_half_sizes`).
The corners come in pairs, so a group's total can differ from a split of the
whole ring by largest remainder by one pair. The halves of a group are two
nets: the drivers will drive both.

Extracted coupling of each group to the top plate, per unit (tests run):
b9 270.00 aF, b8 269.31, b7 270.04, b6 270.04, b5 272.67, b4 267.40, b3, b2,
b1 and cs 277.94 aF. The MSB and the rest carry the same coupling per unit to
the digits printed (the bound of architecture section 3.2 is 0.04 % of a
unit, about 1.7 aF); the small groups sit inside and differ by a few aF.

## Linearity (finding L1)

The command bench `linearity` (sar/benches/linearity.py) instantiates the
extracted cdac10_array once a side, holds both top plates at 0.6 V and takes
each bit's weight as the charge into the held plate when the bit's nets step
by Vref; C_X from a 10 mV step of the held plate; then DNL and INL of the
switchback conversion (sar/switchback.py) by the end-point method. At tt the
weights are 4.374, 8.748, 17.496, 34.908, 69.900, 139.71, 279.43, 558.76 and
1117.71 fF and C_X 2,274.3 fF a side (sign-off, its tt log); they match a
hand sum over the extracted netlist to 1e-4 of the MSB weight
(`test_weights_match_the_hand_sum_to_1e4_of_the_msb`).

| row | limit | worst (sign-off) | where |
|---|---|---|---|
| dnl_max | at most 0.5 LSB | +0.0028 LSB | ff_hot |
| dnl_min | at least -0.5 LSB | -0.0429 LSB | ff_hot |
| inl_max | at most 1 LSB | +0.0547 LSB | ff_hot |
| inl_min | at least -1 LSB | -0.0547 LSB | ff_hot |
| dnl_max_mismatch | at most 0.5 LSB | +0.380 LSB | tt, mean + 3 sigma of 40 samples |
| dnl_min_mismatch | at least -0.5 LSB | -0.338 LSB | tt, mean - 3 sigma of 40 samples |
| inl_max_mismatch | at most 1 LSB | +0.344 LSB | tt, mean + 3 sigma of 40 samples |
| inl_min_mismatch | at least -1 LSB | -0.339 LSB | tt, mean - 3 sigma of 40 samples |

Without mismatch the array's positions alone leave DNL and INL some 0.05 LSB
(the small groups' few aF); with the kit's capacitor mismatch the DNL is 0.38
LSB against 0.5, near the 0.36 LSB that architecture section 3.2 expected of
a 1.6 um unit. The fault `msb_unit` (one MSB unit moved to a net that no bit
drives) reads DNL -0.98 LSB at code 511 (fault run) against the hand value
-1 LSB, which `test_msb_unit_fault_gives_the_hand_dnl_at_the_carry` holds to
0.05 LSB; the sign-off's faults check runs it (docs/cells.md names the run).

What the bench does not yet see: the drivers (their resistance sets settling,
not the weights, as long as the bottom plates settle), the wiring from the
drivers to the groups, and the comparator's input, which the core will add to
C_X as a gain error.

## The drivers: what each must reach (a hand calculation, not a design)

One pole per bit: the bit's weight W in series with the rest of C_X, C_eff =
W (C_X - W) / C_X, is driven through the driver's resistance; a step of
2^(k-1) LSB at the top plate must settle to 0.05 LSB (finding B1) within the
3 ns that the bit cycle gives the DAC (architecture section 3.2), so
tau <= 3 ns / ln(2^(k-1) / 0.05). With the tt weights above:

| bit | C_eff (fF) | step (LSB) | tau (ps) | driver resistance at most (ohm) |
|---|---|---|---|---|
| b9 | 568 | 256 | 351 | 618 |
| b8 | 422 | 128 | 382 | 906 |
| b7 | 245 | 64 | 419 | 1,709 |
| b6 | 131 | 32 | 464 | 3,538 |
| b5 | 68 | 16 | 520 | 7,674 |
| b4 | 34 | 8 | 591 | 17,172 |

The smaller bits need no more than a minimum device. These are targets for
the drivers at ss_cold and ss_hot, where the devices are slowest; no driver
is drawn or simulated yet. The numbers were printed by this script:

    python3 -c "
    import math
    C, CX = 4.37e-15, 2274.3e-15
    for k in range(9, 3, -1):
        W = 2 ** (k - 1) * C; ceff = W * (CX - W) / CX; tau = 3e-9 / math.log(2 ** (k - 1) / 0.05)
        print(k, ceff, tau, tau / ceff)
    "
