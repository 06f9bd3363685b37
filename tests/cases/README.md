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
