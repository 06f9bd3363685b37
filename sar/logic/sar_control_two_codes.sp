* sar_control_two_codes: two conversions, codes 511 and 512 at their centres, through the generated sar_control netlist (kit sg13g2_stdcell cells, tt)
*
* The control is the netlist that sar/logic/spice.py writes from
* sar/logic/sar_control.v; around it, bench elements only: a behavioural
* comparator (XSPICE digital models between bridges) and an ideal switchback
* CDAC (capacitors on B-source bottom plates, ideal sampling switches). The runner
* (tests/test_sar_control.py) puts the kit's model path, the kit's
* sg13g2_stdcell.spice and the netlist in place of @MODELS@, @STDCELL@ and
* @NETLIST@, and reads waves.txt for the order of the drivers.
* Prints, in ns: clk falling to the tenth valid rising (tenth_valid_c1_ns,
* tenth_valid_c2_ns), clk falling to the first clkc rising (first_clkc_c1_ns),
* and the settle wait, valid rising to the next clkc rising, at bits 1 and 9
* of conversion 1 (settle_b1_ns, settle_b9_ns).
.lib @MODELS@/cornerMOSlv.lib mos_tt
.include @STDCELL@
.include @NETLIST@
.param vdd=1.2
* comparator model: clkc rising to outp or outn falling tevl, valid's NAND tnand, clkc falling to both outputs high trst
.param tevl=0.9n tnand=0.05n trst=0.3n
* ideal CDAC: unit capacitor (any value: the bottom plates are ideal sources)
.param cu=2f
vdd vdd 0 {vdd}
vss vss 0 0

* Clk: high (sampling) to 3 ns, low 3 .. 45 ns (conversion 1), high 45 .. 48 ns, low 48 .. 90 ns (conversion 2),
* high again from 90 ns. Short phases keep the run short: the ideal sampling switches settle in well under
* 1 ns, and a conversion at tt ends about 38 ns after Clk falls.
vclk clk 0 pulse({vdd} 0 3n 50p 50p 42n 45n)
* inputs: code 511's centre (vin = -0.5 LSB) in the first sampling, code 512's (+0.5 LSB) in the second;
* LSB = 2 * 1.2 V / 1024 = 2.34375 mV
vinp inp 0 pwl(0 0.59941406 45.5n 0.59941406 46n 0.60058594)
vinn inn 0 pwl(0 0.60058594 45.5n 0.60058594 46n 0.59941406)

xdut clk outp outn valid sample sample_b hold hold_b clkc
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done vdd vss sar_control

* the sampling switches' gates (about 40 fF each) and the comparator's clock input (about 10 fF)
csample sample 0 40f
csample_b sample_b 0 40f
* the comparator's input switches' gates, both sides: a stand-in of 30 fF each
chold hold 0 30f
chold_b hold_b 0 30f
cclkc clkc 0 10f
* each driver input of the CDAC: 5 fF, a stand-in for the driver's gate
cdp1 dp1 0 5f
cdp2 dp2 0 5f
cdp3 dp3 0 5f
cdp4 dp4 0 5f
cdp5 dp5 0 5f
cdp6 dp6 0 5f
cdp7 dp7 0 5f
cdp8 dp8 0 5f
cdp9 dp9 0 5f
cdn1 dn1 0 5f
cdn2 dn2 0 5f
cdn3 dn3 0 5f
cdn4 dn4 0 5f
cdn5 dn5 0 5f
cdn6 dn6 0 5f
cdn7 dn7 0 5f
cdn8 dn8 0 5f
cdn9 dn9 0 5f

* ---- ideal switchback CDAC, top-plate sampling --------------------------
.model swon sw vt=0.6 vh=0.05 ron=100 roff=1e12
ssp xp inp sample 0 swon
ssn xn inn sample 0 swon
* bottom plate of bit k: Vrefp = vdd when its driver input is low, Vrefn = 0 when high
bbp1 bp1 0 v=vdd - v(dp1)
bbp2 bp2 0 v=vdd - v(dp2)
bbp3 bp3 0 v=vdd - v(dp3)
bbp4 bp4 0 v=vdd - v(dp4)
bbp5 bp5 0 v=vdd - v(dp5)
bbp6 bp6 0 v=vdd - v(dp6)
bbp7 bp7 0 v=vdd - v(dp7)
bbp8 bp8 0 v=vdd - v(dp8)
bbp9 bp9 0 v=vdd - v(dp9)
bbn1 bn1 0 v=vdd - v(dn1)
bbn2 bn2 0 v=vdd - v(dn2)
bbn3 bn3 0 v=vdd - v(dn3)
bbn4 bn4 0 v=vdd - v(dn4)
bbn5 bn5 0 v=vdd - v(dn5)
bbn6 bn6 0 v=vdd - v(dn6)
bbn7 bn7 0 v=vdd - v(dn7)
bbn8 bn8 0 v=vdd - v(dn8)
bbn9 bn9 0 v=vdd - v(dn9)
* bit k = 2^(k-1) units, Cs = 1 unit on VSS: C_X = 512 units a side
cp1 xp bp1 {1*cu}
cp2 xp bp2 {2*cu}
cp3 xp bp3 {4*cu}
cp4 xp bp4 {8*cu}
cp5 xp bp5 {16*cu}
cp6 xp bp6 {32*cu}
cp7 xp bp7 {64*cu}
cp8 xp bp8 {128*cu}
cp9 xp bp9 {256*cu}
csp xp 0 {cu}
cn1 xn bn1 {1*cu}
cn2 xn bn2 {2*cu}
cn3 xn bn3 {4*cu}
cn4 xn bn4 {8*cu}
cn5 xn bn5 {16*cu}
cn6 xn bn6 {32*cu}
cn7 xn bn7 {64*cu}
cn8 xn bn8 {128*cu}
cn9 xn bn9 {256*cu}
csn xn 0 {cu}

* ---- behavioural comparator (XSPICE digital models between bridges) -------
* the sign of V(xp) - V(xn) is taken at clkc's rise; the outputs fall tevl
* after clkc rises and return high trst after it falls (the buffer's delays are
* inertial: a clkc pulse shorter than tevl makes no decision); valid =
* NAND(outp, outn). Event-driven, so that the analog time step follows the
* control's cells, not the model.
* (the bridges switch at 0.6 V: the difference is shifted up by vdd/2)
bsg sgs 0 v=v(xp) - v(xn) + vdd/2
aclk [clkc sgs] [ckd sgn] adc_cmp
.model adc_cmp adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
adec sgn ckd null null dec dec_b dff_cmp
.model dff_cmp d_dff(clk_delay=1p set_delay=1p reset_delay=1p)
* eval: rises tevl after clkc rises, falls trst after it falls
aevl ckd evl buf_evl
.model buf_evl d_buffer(rise_delay={tevl} fall_delay={trst})
* outn falls for p above n (dec = 1, D = 1), outp for p below n
aoutn [evl dec] outn_d nand_cmp
aoutp [evl dec_b] outp_d nand_cmp
.model nand_cmp d_nand(rise_delay=1p fall_delay=1p)
avld [outp_d outn_d] valid_d nand_vld
.model nand_vld d_nand(rise_delay={tnand} fall_delay={tnand})
aout [outp_d outn_d valid_d] [outp outn valid] dac_cmp
.model dac_cmp dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.control
set num_threads=1
* a 20 ps step limit: without one, ngspice's own step control misread these
* cells' delays by several per cent in trial runs (doc/sar_control.md)
tran 20p 91n 0 20p
meas tran tclk1 when v(clk)=0.6 fall=1
meas tran tclk2 when v(clk)=0.6 fall=2
meas tran tv10 when v(valid)=0.6 rise=10
meas tran tv20 when v(valid)=0.6 rise=20
meas tran tc1 when v(clkc)=0.6 rise=1
meas tran tv1 when v(valid)=0.6 rise=1
meas tran tc2 when v(clkc)=0.6 rise=2
meas tran tv9 when v(valid)=0.6 rise=9
let tenth_valid_c1_ns = (tv10 - tclk1)*1e9
let tenth_valid_c2_ns = (tv20 - tclk2)*1e9
let first_clkc_c1_ns = (tc1 - tclk1)*1e9
let settle_b1_ns = (tc2 - tv1)*1e9
meas tran tc10 when v(clkc)=0.6 rise=10
let settle_b9_ns = (tc10 - tv9)*1e9
echo "tenth_valid_c1_ns = $&tenth_valid_c1_ns"
echo "tenth_valid_c2_ns = $&tenth_valid_c2_ns"
echo "first_clkc_c1_ns = $&first_clkc_c1_ns"
echo "settle_b1_ns = $&settle_b1_ns"
echo "settle_b9_ns = $&settle_b9_ns"
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(sample) v(clkc) v(valid) v(done) v(outp) v(outn)
+ v(dp1) v(dp2) v(dp3) v(dp4) v(dp5) v(dp6) v(dp7) v(dp8) v(dp9)
+ v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(dn7) v(dn8) v(dn9)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.unsettled) v(xdut.s10) v(xdut.clk_wait)
.endc
.end
