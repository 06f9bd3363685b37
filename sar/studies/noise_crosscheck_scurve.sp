* noise_crosscheck_scurve: the comparator's decisions with the sized noise source at its input
*
* One point of the S-curve of sar/studies/noise_crosscheck.py, which sets
* every parameter (one run a point):
*     signoff sim signoff/sar_core.toml noise_scurve --corner tt --seed K
*         --at cm_v=0.3 --at na=NA --at nt=NT --at vin=VIN
* ngspice simulates no device noise in a transient: the source (trrandom type
* 2, sigma na, each sample held nt, as sized by the static deck
* noise_crosscheck_static.sp, whose header says why not trnoise) is
* the only noise here, so this checks the source's sizing only, not the
* comparator's own noise.
* The differential input is vin (the study's points: (k - 4) * step, k = 0 to
* 8, the step half the sigma that the static deck expects) on top of the source. The
* clock runs 200 cycles of 5 ns (rising from 1.013 ns, high 2.45 ns a cycle; its
* edges and the transient's end lie off the source's 20 ps steps, where
* ngspice stops with "timestep too small");
* each decision is read 2.35 ns after the rising edge: outn low and outp high
* is "inp above inn", outp low and outn high is "below", anything else is
* undecided. The source's samples are independent from one cycle to the next
* (its correlation at the preamplifier's output is some 0.3 ns, the cycle
* 5 ns). signoff gives every run without mismatch samples the same seed
* (.option seed=1 in its run.sp) and refuses a seed in a deck, so every point
* sees the same noise sequence: the S-curve is the distribution of the same
* 200 draws read at nine inputs, not 1800 independent trials.
* Prints vin_mv, count_high (decisions "above"), count_low, count_undecided
* and cycles.
vdd vdd 0 {vdd}
vss vss 0 0
* ibias: 7.5 uA drawn from the comparator's bias reference (an ideal sink)
ibias ibias 0 7.5u
.param cm_v=0.3 na=1m nt=20p vin=0
vcm cm 0 {cm_v}
vsrc nz cm dc 0 trrandom(2 {nt} 0 {na} 0)
voff inp nz dc {vin}
vn inn cm 0
vclk clk 0 pulse(0 {vdd} 1.013n 50p 50p 2.4n 5n)
xdut inp inn clk outp outn valid ibias vdd vss comparator
* the SAR control's inputs as load: what its netlist presents on outp and
* outn (ten flop D pins) and on valid (doc/sar_control.md, finding C4)
cop outp 0 15.5f
con outn 0 15.5f
cva valid 0 33.5f
.control
set num_threads=1
let cycles = 200
let i = 0
let j = 0
let t = 0
let vo_p = 0
let vo_n = 0
let vh = 0
let high = 0
let low = 0
let und = 0
let vin_mv = 0
op
let vh = v(vdd) / 2
let vin_mv = (v(inp) - v(nz)) * 1000
tran 10p 1000.31n 0 10p
* a 10 ps grid, so that each reading is an index (no meas that could fail
* and leave an old value)
linearize v(outp) v(outn)
let j = 0
while j < cycles
  let t = 1.013n + 50p + 2.35n + j * 5n
  let i = floor(t / 10p + 0.5)
  let vo_p = v(outp)[i]
  let vo_n = v(outn)[i]
  if (vo_n < vh) & (vo_p > vh)
    let high = high + 1
  else
    if (vo_p < vh) & (vo_n > vh)
      let low = low + 1
    else
      let und = und + 1
    end
  end
  let j = j + 1
end
echo "vin_mv = $&vin_mv"
echo "count_high = $&high"
echo "count_low = $&low"
echo "count_undecided = $&und"
echo "cycles = $&cycles"
.endc
.end
