* decision: the comparator's decision time against input overdrive, at input common modes 0.3 V and 0.6 V
*
* At each common mode a binary search (14 steps, a count, not a tolerance) first
* finds the differential input at which the decision flips, in a window of
* -4 mV to +4 mV (widened to -64 mV to +64 mV, 18 steps, where the ends do not
* decide oppositely), to 0.5 uV; each step is one clock cycle from the
* circuit's DC state, read 4.9 ns after the clock edge. Every transient of the
* bench takes the same 10 ps steps, so that the flip and the overdrives see the
* same numerical offset. The overdrive is then
* the input beyond that flip, so that the comparator's own offset (systematic
* and, with samples, mismatch) does not shorten or lengthen it.
* At each overdrive the decision time is taken for both signs of the overdrive
* (outp falling, then outn falling) and the longer is kept: from clk crossing
* vdd/2 upward to valid crossing vdd/2 upward (valid is what the SAR control
* waits on). A point that does not decide, or decides the wrong way, within the
* 5 ns of the clock's high phase voids the run (valid is read at the end of
* each overdrive's transient), as does an la - lb that never reaches 100 mV.
* The inputs are set from vectors (alter ... = vp), not from their printed
* text, so that the search's resolution is not the printed digits'.
* Overdrives: 0.1, 0.25, 0.5, 1, 3 and 10 LSB (1 LSB = 1.2 V / 512 = 2.34375 mV,
* architecture section 3.2) and 100 mV.
* Prints tdec_cmCM_odOD_ns for each point (CM 0p3, 0p6; OD 0p1lsb .. 10lsb, 100mv),
* tdec_0p5lsb_ns and tdec_1lsb_ns (the slower common mode), the flips found,
* trip_cm0p3_mv and trip_cm0p6_mv, and the latch's regeneration time constant
* regen_tau_cmCM_ps: at 0.1 LSB, the time v(la) - v(lb) takes to grow from
* 10 mV to 100 mV, over ln 10.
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
let lsb = 1.2 / 512
let cm = 0
let lo = 0
let hi = 0
let mid = 0
let half = 0
let steps = 0
let vid = 0
let vp = 0
let vn = 0
let e = 0
let k = 0
let c = 0
let o = 0
let s = 0
let ok = 0
let found = 0
let tries = 0
let trip = 0
let t_clk = 0
let t_val = 0
let td = 0
let worst = 0
let x = 0
let wrong = 0
let ends = vector(2)
let cms = vector(2)
let cms[0] = 0.3
let cms[1] = 0.6
let ods = vector(7)
let ods[0] = 0.1 * lsb
let ods[1] = 0.25 * lsb
let ods[2] = 0.5 * lsb
let ods[3] = lsb
let ods[4] = 3 * lsb
let ods[5] = 10 * lsb
let ods[6] = 0.1
let tdec = vector(14)
let tau = vector(2)
let tau[0] = 0
let tau[1] = 0
let t05 = 0
let t1 = 0
while c < 2
  let cm = cms[c]
  if c = 0
    set cmtag = cm0p3
  else
    set cmtag = cm0p6
  end
  * the flip: a window whose ends decide oppositely, then the search
  let half = 0.004
  let steps = 14
  let found = 0
  let tries = 0
  while tries < 2
    if found = 0
      let lo = 0 - half
      let hi = half
      let ok = 1
      let e = 0
      while e < 2
        let vid = lo
        if e = 1
          let vid = hi
        end
        let vp = cm + vid / 2
        let vn = cm - vid / 2
        alter vinp dc = vp
        alter vinn dc = vn
        tran 10p 5.4n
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
        let half = 0.064
        let steps = 18
      end
    end
    let tries = tries + 1
  end
  if found = 0
    echo "decision: no window bracketed the flip at $cmtag: no figure"
    quit 1
  end
  let k = 0
  while k < steps
    let mid = (lo + hi) / 2
    let vp = cm + mid / 2
    let vn = cm - mid / 2
    alter vinp dc = vp
    alter vinn dc = vn
    tran 10p 5.4n
    if v(outp)[length(time) - 1] > 0.6
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let trip = (lo + hi) / 2
  let x = trip * 1000
  echo "trip_{$cmtag}_mv = $&x"
  * the overdrives, both signs
  let o = 0
  while o < 7
    let worst = 0
    let s = 0
    while s < 2
      let vid = trip + ods[o]
      if s = 1
        let vid = trip - ods[o]
      end
      let vp = cm + vid / 2
      let vn = cm - vid / 2
      alter vinp dc = vp
      alter vinn dc = vn
      tran 10p 5.4n
      * the decision must be the one the overdrive asks for
      let wrong = 0
      if s = 0
        if v(outp)[length(time) - 1] < 0.6
          let wrong = 1
        end
      else
        if v(outp)[length(time) - 1] > 0.6
          let wrong = 1
        end
      end
      if wrong = 1
        echo "decision: overdrive $&o sign $&s at $cmtag decided the wrong way: no figure"
        quit 1
      end
      if v(valid)[length(time) - 1] < 0.6
        echo "decision: overdrive $&o sign $&s at $cmtag did not raise valid: no figure"
        quit 1
      end
      meas tran t_clk_rise_s when v(clk) = 0.6 rise=1
      meas tran t_valid_rise_s when v(valid) = 0.6 rise=1
      let td = t_valid_rise_s - t_clk_rise_s
      * the regeneration time constant, at 0.1 LSB with inp above the flip: the
      * time la - lb takes from 10 mV to 100 mV, over ln 10
      if o = 0
        if s = 0
          let x = -1
          let x = vecmax(v(xdut.la) - v(xdut.lb))
          if x < 0.1
            echo "decision: la - lb did not reach 100 mV at $cmtag: no figure"
            quit 1
          end
          let dl = v(xdut.la) - v(xdut.lb)
          meas tran t_dl10mv_s when dl = 0.01 rise=1
          meas tran t_dl100mv_s when dl = 0.1 rise=1
          let tau[c] = (t_dl100mv_s - t_dl10mv_s) / ln(10) * 1e12
        end
      end
      if td > worst
        let worst = td
      end
      let s = s + 1
    end
    let tdec[c * 7 + o] = worst * 1e9
    let o = o + 1
  end
  let c = c + 1
end
* the figures, one a point, then the slower common mode at 0.5 and 1 LSB
let c = 0
while c < 2
  if c = 0
    set cmtag = cm0p3
  else
    set cmtag = cm0p6
  end
  let x = tdec[c * 7 + 0]
  echo "tdec_{$cmtag}_od0p1lsb_ns = $&x"
  let x = tdec[c * 7 + 1]
  echo "tdec_{$cmtag}_od0p25lsb_ns = $&x"
  let x = tdec[c * 7 + 2]
  echo "tdec_{$cmtag}_od0p5lsb_ns = $&x"
  let x = tdec[c * 7 + 3]
  echo "tdec_{$cmtag}_od1lsb_ns = $&x"
  let x = tdec[c * 7 + 4]
  echo "tdec_{$cmtag}_od3lsb_ns = $&x"
  let x = tdec[c * 7 + 5]
  echo "tdec_{$cmtag}_od10lsb_ns = $&x"
  let x = tdec[c * 7 + 6]
  echo "tdec_{$cmtag}_od100mv_ns = $&x"
  let x = tau[c]
  echo "regen_tau_{$cmtag}_ps = $&x"
  let c = c + 1
end
let t05 = tdec[2]
if tdec[9] > t05
  let t05 = tdec[9]
end
let t1 = tdec[3]
if tdec[10] > t1
  let t1 = tdec[10]
end
echo "tdec_0p5lsb_ns = $&t05"
echo "tdec_1lsb_ns = $&t1"
.endc
.end
