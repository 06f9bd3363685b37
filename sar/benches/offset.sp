* offset: the comparator's input-referred offset at 0.3 V and 0.6 V input common mode
*
* One mismatch sample a run (the sign-off sets the seed). At each input common
* mode a binary search (a count of steps, not a tolerance) finds the
* differential input at which the decision flips, to 1/32 mV: each step is one
* clock cycle from the circuit's DC state, the decision read 1.8 ns after the
* clock edge (outp high: inp above the threshold). The search window's two ends
* are simulated first and must decide oppositely, each with valid high.
* At 0.3 V the window is -16 mV to +16 mV (10 steps); at 0.6 V it is the 0.3 V
* result +-4 mV (8 steps). A window that does not bracket the flip is replaced by
* -128 mV to +128 mV (13 steps); one that still does not gives no figure.
* Near the flip the latch may not have decided 1.8 ns after the edge (valid
* still low, outp and outn both high): such a step counts as outp high, an error
* of at most the input at which the latch takes that long, and the count of
* such steps is printed.
* Prints offset_0p3_mv and offset_0p6_mv (positive: inp must exceed inn by that
* much for outp to go high); offset_mv, the one of larger magnitude;
* offset_cm_delta_mv, the first minus the second; offset_undecided_steps;
* offset_widened, the count of windows replaced by the wide one.
vdd vdd 0 {vdd}
vss vss 0 0
* ibias: 7.5 uA drawn from the comparator's bias reference (an ideal sink, the bench's own)
ibias ibias 0 7.5u
vinp inp 0 0.6
vinn inn 0 0.6
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 5n 10n)
xdut inp inn clk outp outn valid ibias vdd vss comparator
* the SAR control's inputs as load: what its netlist presents on outp and
* outn (ten flop D pins) and on valid (doc/sar_control.md, finding C4)
cop outp 0 15.5f
con outn 0 15.5f
cva valid 0 33.5f
.control
set num_threads=1
* every vector made here, before the first analysis, so that it stays in the
* constants plot and is seen after each tran
let cm = 0
let centre = 0
let half = 0
let steps = 0
let lo = 0
let hi = 0
let mid = 0
let vid = 0
let vp = 0
let vn = 0
let k = 0
let e = 0
let tries = 0
let ok = 0
let found = 0
let decided = 0
let high = 0
let bad = 0
let undecided = 0
let widened = 0
let o03 = 0
let o06 = 0
let omax = 0
let delta = 0
let ends = vector(2)
let cms = vector(2)
let cms[0] = 0.3
let cms[1] = 0.6
let results = vector(2)
let c = 0
while c < 2
  let cm = cms[c]
  let centre = 0
  let half = 0.016
  let steps = 10
  if c = 1
    let centre = results[0] / 1000
    let half = 0.004
    let steps = 8
  end
  let found = 0
  let tries = 0
  while tries < 2
    if found = 0
      let lo = centre - half
      let hi = centre + half
      * the window's ends: outp low at lo, high at hi, valid high at both
      let ok = 1
      let e = 0
      while e < 2
        let vid = lo
        if e = 1
          let vid = hi
        end
        let vp = cm + vid / 2
        let vn = cm - vid / 2
        alter vinp dc = $&vp
        alter vinn dc = $&vn
        tran 50p 2.3n
        let ends[e] = v(outp)[length(time) - 1]
        if v(valid)[length(time) - 1] < 0.6
          let ok = 0
        end
        let e = e + 1
      end
      if ends[0] > 0.6
        let ok = 0
      end
      if ends[1] < 0.6
        let ok = 0
      end
      if ok = 1
        let found = 1
      else
        let centre = 0
        let half = 0.128
        let steps = 13
        let widened = widened + 1
      end
    end
    let tries = tries + 1
  end
  if found = 0
    let bad = 1
  end
  let k = 0
  while k < steps
    let mid = (lo + hi) / 2
    let vp = cm + mid / 2
    let vn = cm - mid / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 50p 2.3n
    if v(valid)[length(time) - 1] < 0.6
      let undecided = undecided + 1
    end
    if v(outp)[length(time) - 1] > 0.6
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let results[c] = (lo + hi) / 2 * 1000
  let c = c + 1
end
if bad = 0
  let o03 = results[0]
  let o06 = results[1]
  let omax = o03
  if abs(o06) > abs(o03)
    let omax = o06
  end
  let delta = o03 - o06
  echo "offset_0p3_mv = $&o03"
  echo "offset_0p6_mv = $&o06"
  echo "offset_mv = $&omax"
  echo "offset_cm_delta_mv = $&delta"
  echo "offset_undecided_steps = $&undecided"
  echo "offset_widened = $&widened"
else
  echo "offset: no window bracketed a flip with valid high at both ends: no figure"
end
.endc
.end
