* On-resistance of one 1 um finger of sg13_lv_nmos and sg13_lv_pmos (l = 0.13 um)
* at Vgs = 1.2 V and |Vds| = 50 mV, slow corner at 85 C: the constants
* R_N_OHM_UM and R_P_OHM_UM of sar/cdac.py (written for tests/test_cdac.py).
.lib MODELS/cornerMOSlv.lib mos_ss
.temp 85
vg g 0 1.2
vdn dn 0 0.05
vdp dp 0 1.15
vs vdd 0 1.2
xn dn g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xp dp 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.control
set num_threads=1
op
let rn = 0.05 / abs(i(vdn))
let rp = 0.05 / abs(i(vdp))
echo "rn_ohm = $&rn"
echo "rp_ohm = $&rp"
.endc
.end
