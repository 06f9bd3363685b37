* On-resistance of the sampling switch's transmission gate, one 1 um NMOS
* finger beside one 1 um PMOS finger (l = 0.13 um), gates fully on, both sides
* at 0.6 V with 10 mV across: the slow corner at -40 C, where the switch is
* weakest at mid-rail (doc/sar_core.md: the sizing of sample_switch).
.lib MODELS/cornerMOSlv.lib mos_ss
.temp -40
vg g 0 1.2
vs vdd 0 1.2
va a 0 0.6
vb b 0 0.59
xn a g b 0 sg13_lv_nmos w=1u l=0.13u ng=1
xp a 0 b vdd sg13_lv_pmos w=1u l=0.13u ng=1
.control
set num_threads=1
op
let r = 0.01 / abs(i(vb))
echo "ron_ohm_um = $&r"
.endc
.end
