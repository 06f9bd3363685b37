* On-resistance of the bootstrapped sampling switch, one 1 um NMOS finger
* (l = 0.13 um) with its gate a full supply above its source, both sides at
* 0.6 V with 10 mV across: the slow corner at -40 C (doc/sar_core.md: the
* sizing of the bootstrapped switch). The boost capacitor's charge shared
* with the gate's own capacitance leaves the gate a little lower in the core.
.lib MODELS/cornerMOSlv.lib mos_ss
.temp -40
vg g 0 1.8
va a 0 0.6
vb b 0 0.59
xn a g b 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
set num_threads=1
op
let r = 0.01 / abs(i(vb))
echo "ron_ohm_um = $&r"
.endc
.end
