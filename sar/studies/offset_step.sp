* offset_step: the comparator's flip against the transient's time step
*
* Run on the extracted netlist, no mismatch:
*     signoff sim signoff/sar_core.toml offset_step --corner CORNER
* The offset bench reads one clock cycle of a transient; a clock edge of 50 ps
* into a latch that resolves microvolts leaves a numerical offset that depends
* on the time step. This study repeats the offset bench's binary search (the
* same window, -4 mV to +4 mV, 14 steps, to 0.5 uV; read 4.9 ns after the edge)
* at input common mode 0.3 V with the maximum step at 50, 20, 10, 5 and 2 ps.
* Prints flip_step50ps_mv .. flip_step2ps_mv (positive: inp must exceed inn).
vdd vdd 0 {vdd}
vss vss 0 0
ibias ibias 0 7.5u
vinp inp 0 0.3
vinn inn 0 0.3
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 5n 10n)
xdut inp inn clk outp outn valid ibias vdd vss comparator
* the SAR control's inputs as load: what its netlist presents on outp and
* outn (ten flop D pins) and on valid (doc/sar_control.md, finding C4)
cop outp 0 15.5f
con outn 0 15.5f
cva valid 0 33.5f
.control
set num_threads=1
let lo = 0
let hi = 0
let mid = 0
let vp = 0
let vn = 0
let k = 0
let x = 0
let e = 0
let ends = vector(2)
let ok = 0
foreach step 50p 20p 10p 5p 2p
  let lo = -0.004
  let hi = 0.004
  let ok = 1
  let e = 0
  while e < 2
    let vp = 0.3 + lo / 2
    let vn = 0.3 - lo / 2
    if e = 1
      let vp = 0.3 + hi / 2
      let vn = 0.3 - hi / 2
    end
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran $step 5.4n
    let ends[e] = v(outp)[length(time) - 1]
    let e = e + 1
  end
  if ends[0] > 0.6
    let ok = 0
  end
  if ends[1] < 0.6
    let ok = 0
  end
  if ok = 0
    echo "offset_step: the window does not bracket the flip at step $step: no figure"
    quit 1
  end
  let k = 0
  while k < 14
    let mid = (lo + hi) / 2
    let vp = 0.3 + mid / 2
    let vn = 0.3 - mid / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran $step 5.4n
    if v(outp)[length(time) - 1] > 0.6
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let x = (lo + hi) / 2 * 1000
  echo "flip_step{$step}s_mv = $&x"
end
.endc
.end
