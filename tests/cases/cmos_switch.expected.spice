* cmos_switch: written by ouray_tiles.spice from its placement record
.subckt cmos_switch a b clk clkb VDD VSS
XMN b clk a VSS sg13_lv_nmos w=1u l=0.13u ng=2 m=1
XMP b clkb a VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
.ends cmos_switch
