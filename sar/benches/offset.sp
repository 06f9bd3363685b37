* offset: the comparator's input-referred offset at 0.3 V and 0.6 V input common mode
*
* One mismatch sample a run (the sign-off sets the seed). At each input common
* mode, a binary search of 12 steps (a count, not a tolerance) over a differential
* input of -64 mV to +64 mV finds where the decision flips, to 0.03 mV: each step
* is one clock cycle from the circuit's DC state, the decision read 2.2 ns after
* the clock edge (outp high: inp above the threshold). Near the flip the latch may
* not have decided by then (valid still low, outp and outn both high): such a
* step counts as outp high, an error of at most the input at which the latch
* takes 2.2 ns, and the count of them is printed. The offset is the input at the
* flip (positive: inp must exceed inn by that much for outp to go high).
* Prints offset_0p3_mv and offset_0p6_mv; offset_mv, the one of larger magnitude;
* offset_cm_delta_mv, the first minus the second; offset_undecided_steps. Both
* ends of each search must decide, oppositely, with valid high; else the run
* prints no offset figure.
vdd vdd 0 {vdd}
vss vss 0 0
* ibias: 7.5 uA drawn from the comparator's bias reference (an ideal sink, the bench's own)
ibias ibias 0 7.5u
vinp inp 0 0.6
vinn inn 0 0.6
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 5n 10n)
xdut inp inn clk outp outn valid ibias vdd vss comparator
* the SAR control's inputs as load
cop outp 0 5f
con outn 0 5f
cva valid 0 10f
.control
set num_threads=1
* every vector made here, before the first analysis, so that it stays in the
* constants plot and is seen after each tran
let mid = 0
let vid = 0
let vp = 0
let vn = 0
let cm = 0
let lo = 0
let hi = 0
let k = 0
let e = 0
let o03 = 0
let o06 = 0
let omax = 0
let delta = 0
let ends = vector(2)
let steps = 12
let span = 0.128
let undecided = 0
let bad = 0
let results = vector(2)
let cms = vector(2)
let cms[0] = 0.3
let cms[1] = 0.6
let c = 0
while c < 2
  let cm = cms[c]
  let lo = -span / 2
  let hi = span / 2
  * the ends must decide oppositely: outp low at lo, high at hi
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
    tran 20p 2.7n
    let ends[e] = v(outp)[length(time) - 1]
    if v(valid)[length(time) - 1] < 0.6
      let bad = 1
    end
    let e = e + 1
  end
  if ends[0] > 0.6
    let bad = 1
  end
  if ends[1] < 0.6
    let bad = 1
  end
  let k = 0
  while k < steps
    let mid = (lo + hi) / 2
    let vp = cm + mid / 2
    let vn = cm - mid / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 20p 2.7n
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
else
  echo "offset: the search did not bracket a flip, or valid did not rise: no figure"
end
.endc
.end
