* noise: the comparator's input-referred noise, preamplifier and latch together
*
* At each input common mode (0.3 V and 0.6 V), three parts:
* 1. Preamplifier, clk low (latch in reset, its input pair the preamplifier's
*    load): .ac gives the differential gain A1 = (op - on) / (inp - inn) at
*    1 kHz; .noise integrates the differential output noise from 1 kHz to
*    10 GHz (the output pole lies between 0.4 and 0.9 GHz at the corners, and a
*    single pole has passed 94 % or more of its noise by 10 GHz); noise_pre =
*    that over A1; and noise_pre_thermal, the same from 10 MHz, above the
*    devices' flicker corner.
* 2. The latch's integration time t_int: a transient from reset with zero
*    differential input, from the clock edge (50 %) until la or lb reaches
*    VDD / 4, where the cross-coupled NMOS begin to regenerate.
* 3. The latch at its evaluation bias: clk high (tail on, resets off), its
*    inputs on and op held at the preamplifier's output common mode by ideal
*    sources, la and lb held at their reset level (0 V) by ideal sources whose
*    currents are the outputs. The input pair's current then flows through the
*    cross-coupled PMOS into la and lb. .noise of the differential current,
*    referred to the latch's differential input and integrated from 1 kHz to
*    1 / (2 t_int), the noise bandwidth of an integration over t_int, gives
*    noise_latch (at the latch's input); referred to the comparator's input it
*    is noise_latch / A1.
* The ideal sources of part 3 reach the nets through resistors of 1 Tohm in
* parts 1 and 2 and 1 mohm in part 3 (bench elements, not the design's): their
* own noise is some orders below the devices' there.
* Prints, for each common mode (0p3, 0p6): gain, noise_pre_mv, noise_pre_thermal_mv, tint_ns,
* bw_latch_mhz, noise_latch_mv (at the latch's input); then noise_mv, the larger
* total sqrt(noise_pre^2 + (noise_latch / gain)^2), with the noise_pre_mv,
* noise_latch_mv and gain of that common mode.
vdd vdd 0 {vdd}
vss vss 0 0
* ibias: 7.5 uA drawn from the comparator's bias reference (an ideal sink)
ibias ibias 0 7.5u
vcm cm 0 0.3
vd inp cm dc 0 ac 1
vn inn cm 0
vclk clk 0 dc 0 pulse(0 {vdd} 0.5n 50p 50p 5n 10n)
xdut inp inn clk outp outn valid ibias vdd vss comparator
* the SAR control's inputs as load: what its netlist presents on outp and
* outn (ten flop D pins) and on valid (doc/sar_control.md, finding C4)
cop outp 0 15.5f
con outn 0 15.5f
cva valid 0 33.5f
* part 3's forcing, through resistors that part 3 sets to 1 mohm
vlcm lcm 0 dc 0.2
vlon lon lcm dc 0
vlop lop lcm dc 0 ac 1
rfon xdut.on lon 1e12
rfop xdut.op lop 1e12
vsla las 0 dc 0
vslb lbs 0 dc 0
rfla xdut.la las 1e12
rflb xdut.lb lbs 1e12
hla nla 0 vsla 1
hlb nlb 0 vslb 1
.control
set num_threads=1
let cms = vector(2)
let cms[0] = 0.3
let cms[1] = 0.6
let gains = vector(2)
let pres = vector(2)
let thermals = vector(2)
let tints = vector(2)
let bws = vector(2)
let lats = vector(2)
let tots = vector(2)
let a1 = 0
let vo = 0
let fhi = 0
let vdd_v = 0
let quarter = 0
let tl = 0
let nt = 0
let np = 0
let nl = 0
let ng = 0
let g03 = 0
let g06 = 0
let p03 = 0
let p06 = 0
let t03 = 0
let t06 = 0
let b03 = 0
let b06 = 0
let l03 = 0
let l06 = 0
let th03 = 0
let th06 = 0
let c = 0
let best = 0
while c < 2
  let cmv = cms[c]
  alter vcm dc = $&cmv
  alter rfon = 1e12
  alter rfop = 1e12
  alter rfla = 1e12
  alter rflb = 1e12
  alter vclk dc = 0
  * 1. preamplifier gain and output noise
  op
  let vo = (v(xdut.on) + v(xdut.op)) / 2
  let vdd_v = v(vdd)
  ac lin 1 1k 1k
  let a1 = vecmax(mag(v(xdut.op) - v(xdut.on)))
  let gains[c] = a1
  noise v(xdut.op, xdut.on) vd dec 10 1k 10g
  let pres[c] = onoise_total / gains[c] * 1000
  * the same from 10 MHz, above the devices' flicker corner: the thermal part
  noise v(xdut.op, xdut.on) vd dec 10 10meg 10g
  let thermals[c] = onoise_total / gains[c] * 1000
  * 2. the latch's integration time
  let quarter = vdd_v / 4
  tran 5p 3n
  meas tran tclk when v(clk) = $&quarter rise=1
  meas tran tla when v(xdut.la) = $&quarter rise=1
  meas tran tlb when v(xdut.lb) = $&quarter rise=1
  let tl = tla
  if tlb < tla
    let tl = tlb
  end
  let tints[c] = (tl - tclk) * 1e9
  * 3. the latch at its evaluation bias
  alter vlcm dc = $&vo
  alter rfon = 1e-3
  alter rfop = 1e-3
  alter rfla = 1e-3
  alter rflb = 1e-3
  alter vclk dc = $&vdd_v
  let fhi = 1 / (2 * tints[c] * 1e-9)
  let bws[c] = fhi / 1e6
  noise v(nla, nlb) vlop dec 10 1k $&fhi
  let lats[c] = inoise_total * 1000
  let tots[c] = sqrt(pres[c] ^ 2 + (lats[c] / gains[c]) ^ 2)
  let c = c + 1
end
let g03 = gains[0]
let g06 = gains[1]
let p03 = pres[0]
let p06 = pres[1]
let t03 = tints[0]
let t06 = tints[1]
let b03 = bws[0]
let b06 = bws[1]
let l03 = lats[0]
let l06 = lats[1]
let th03 = thermals[0]
let th06 = thermals[1]
echo "gain_0p3 = $&g03"
echo "noise_pre_0p3_mv = $&p03"
echo "noise_pre_thermal_0p3_mv = $&th03"
echo "tint_0p3_ns = $&t03"
echo "bw_latch_0p3_mhz = $&b03"
echo "noise_latch_0p3_mv = $&l03"
echo "gain_0p6 = $&g06"
echo "noise_pre_0p6_mv = $&p06"
echo "noise_pre_thermal_0p6_mv = $&th06"
echo "tint_0p6_ns = $&t06"
echo "bw_latch_0p6_mhz = $&b06"
echo "noise_latch_0p6_mv = $&l06"
if tots[1] > tots[0]
  let best = 1
end
let nt = tots[best]
let np = pres[best]
let nl = lats[best]
let ng = gains[best]
echo "noise_mv = $&nt"
echo "noise_pre_mv = $&np"
echo "noise_latch_mv = $&nl"
echo "gain = $&ng"
.endc
.end
