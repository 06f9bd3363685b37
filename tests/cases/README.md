# Inputs written here

- `cmos_switch.expected.spice`: the netlist that `ouray_tiles.spice` must
  write for the example `cmos_switch()`. Written for the test from the record
  in `ouray_tiles/cells/cmos_switch.py`, not copied from the netlister's
  output: ports in the record's order (a b clk clkb VDD VSS); each device has
  2 fingers whose strips carry a, b, a, so the source (outer strips) is a and
  the drain b; NMOS MN gated by clk with bulk VSS, w_n = 1u; PMOS MP gated by
  clkb with bulk VDD, w_p = 2u; l = 0.13u; m = 1.
- `array_report_no_area.json`: a cut-down sign-off report with no
  `cmos_switch.area_um2` figure, written for the test that the area
  cross-check fails on a missing figure.
- `boot_ron.sp`: a kit deck (ngspice, the kit's models) of the on-resistance
  of one 1 um NMOS finger with its gate a full supply above its source, at
  ss and -40 C: the hand value of the bootstrapped sampling switch
  (sar/core.BOOT_RON_OHM_UM, tests/test_core.py). Written here.
- `sampled_charge_tt_static_pair.txt`: a run of the sampled-charge bench at
  tt on the core's schematic as it was at commit 323d5f0 (the comparator's
  static input pair on the top plates while sampling), its first lines say
  how it was made: the case that must read above 1 LSB
  (tests/test_sampled_charge.py). Made here, by the project's own bench.
