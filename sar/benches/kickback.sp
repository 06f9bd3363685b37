* kickback: the comparator's kickback into the core's DAC top plates, in LSB
*
* The comparator on the core's real top plates: the core (sar/core.py) once,
* its references on the supplies, every driver input high (every bottom
* plate at vrefn) but dp4's, which the calibration steps. Each run first
* samples the inputs through the core's own bootstrapped switches: sample
* low until 0.1 ns (the boost capacitors hold the supply from the operating
* point), high until 20 ns (six time constants of 1.6 kohm into about
* 2.1 pF: the differential starts from zero, both sides alike), then low;
* hold high while sampling (the input switches open, the clamps holding gp
* and gn at VSS) and low from 20.5 ns, so that the comparator's inputs take
* the plates' charge as in a conversion. The preamplifier's common source
* then settles to the new input level over some 15 ns (a time constant of
* about 5 ns at tt) and pulls both plates by up to 1 mV through the input
* pair's gate-source capacitance: the bench waits until 40 ns, where the
* plates drift by less than 2 uV in 5 ns at tt.
* Calibration, with clkc held low: at 40 ns dp4 falls, its 8 units' bottom
* plates rise to vrefp and xp follows by 8 LSB (an LSB is one unit's step,
* Vref C / C_X, architecture section 3.1); at 41 ns an ideal current source
* puts 10.1 fC (10 uA for 1 ns, with 10 ps edges) on xp, and C_X (the
* comparator's inputs joined) = that charge over the step it makes. An LSB
* whose ratio 512 LSB / Vref (C_array / C_X) is below 0.5 or above 1, or a
* plate that moves by less than 0.1 mV for the charge, voids the run.
* Then one bit cycle of the comparator: clkc high from 40 ns for 3 ns (the
* decision's share of the bit-cycle budget, architecture section 3.2), low
* for 3 ns, and up again at 46 ns, the next decision. With +0.5 LSB and
* -0.5 LSB sampled (the decision both ways), d = v(xp) - v(xn) is compared
* with its value at 39.95 ns (the plates settled on the comparator's
* inputs, before the clock):
*   kick_cmCM_sS_lsb     d's largest change over the cycle, signed (S: p, n, the sign sampled)
*   kick_cmCM_sS_ns      when it happens (from clkc's rising edge at 40 ns)
*   on_cmCM_sS_mv, op_cmCM_sS_mv   the change of the preamplifier's outputs on and
*                        op at that instant (for the hand estimate: charge through
*                        the gate-drain and wiring capacitance from on and op)
*   left_cmCM_sS_lsb     d's change at the next decision (45.95 ns, just before the edge)
*   lsb_cmCM_mv, cx_cmCM_ff   the LSB and C_X measured at that common mode
*   kick_lsb             the largest |kick| of all; kick_left_lsb, the largest |left|
* at input common modes 0.3 V and 0.6 V (CM 0p3, 0p6; the plates sit lower
* once the comparator's clamped inputs share their charge). Every meas finds
* a value at a fixed time inside the run, so none can fail.
vdd vdd 0 {vdd}
vss vss 0 0
* ibias: 7.5 uA drawn from the comparator's bias reference (an ideal sink, the bench's own)
ibias ibias 0 7.5u
vclk clkc 0 pulse(0 {vdd} 40n 50p 50p 3n 6n)
vsample sample 0 pwl(0 0 0.1n 0 0.15n {vdd} 20n {vdd} 20.05n 0)
vsampleb sample_b 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 20n 0 20.05n {vdd})
vhold hold 0 pwl(0 {vdd} 20.5n {vdd} 20.55n 0)
vholdb hold_b 0 pwl(0 0 20.5n 0 20.55n {vdd})
* the inputs, set for each run
vsp vip 0 0.6
vsn vin 0 0.6
* the driver inputs: high (bottom plates at vrefn); dp4 stepped only in the calibration
vdhi dhi 0 {vdd}
vd4 dp4 0 pwl(0 {vdd} 40n {vdd} 40.05n {vdd})
xdut vip vin sample sample_b hold hold_b clkc dhi dhi dhi dp4 dhi dhi dhi dhi dhi
+ dhi dhi dhi dhi dhi dhi dhi dhi dhi outp outn valid ibias vdd vss vdd vss sar_core
* the calibration's charge: 10 uA for 1 ns into xp, set only in that run
iq 0 xdut.xp pulse(0 0 41n 10p 10p 1n 100n)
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
let vid = 0
let vp = 0
let vn = 0
let c = 0
let s = 0
let r = 0
let lsb = 0
let x = 0
let kick = 0
let left = 0
let kmax = 0
let lmax = 0
let n = 0
let i = 0
let bi = 0
let best = 0
let q = 0
let i0 = 0
let d0_v = 0
let on_kick = 0
let op_kick = 0
let vdd_v = 0
let cms = vector(2)
let cms[0] = 0.3
let cms[1] = 0.6
op
let vdd_v = v(vdd)
while c < 2
  let cm = cms[c]
  if c = 0
    set cmtag = cm0p3
  else
    set cmtag = cm0p6
  end
  * the LSB at the top plate: clkc held low, dp4 falls at 40 ns
  alter vsp dc = $&cm
  alter vsn dc = $&cm
  alter @vclk[pulse] = [ 0 0 40n 50p 50p 3n 6n ]
  alter @vd4[pwl] = [ 0 $&vdd_v 40n $&vdd_v 40.05n 0 ]
  alter @iq[pulse] = [ 0 10u 41n 10p 10p 1n 100n ]
  tran 10p 43n
  meas tran x_before_v find v(xdut.xp) at=39.9n
  meas tran x_stepped_v find v(xdut.xp) at=40.95n
  meas tran x_charged_v find v(xdut.xp) at=42.9n
  * 8 units stepped by Vref: 8 LSB
  let lsb = (x_stepped_v - x_before_v) / 8
  let r = lsb * 512 / vdd_v
  * a top plate that does not follow its bottom plates (C_array / C_X between
  * 0.5 and 1) leaves no LSB to measure in
  if r < 0.5
    echo "kickback: the top plate followed the bottom-plate step by a ratio $&r at $cmtag: no figure"
    quit 1
  end
  if r > 1
    echo "kickback: the top plate followed the bottom-plate step by a ratio $&r at $cmtag: no figure"
    quit 1
  end
  let x = lsb * 1000
  echo "lsb_{$cmtag}_mv = $&x"
  * the pulse's charge: 10 uA over its 1 ns top and half of each 10 ps edge
  let q = 10u * (1n + 10p)
  if x_charged_v - x_stepped_v < 1e-4
    echo "kickback: 10 fC moved the top plate by less than 0.1 mV at $cmtag: no figure"
    quit 1
  end
  let x = q / (x_charged_v - x_stepped_v) * 1e15
  echo "cx_{$cmtag}_ff = $&x"
  alter @vd4[pwl] = [ 0 $&vdd_v 40n $&vdd_v 40.05n $&vdd_v ]
  alter @iq[pulse] = [ 0 0 41n 10p 10p 1n 100n ]
  alter @vclk[pulse] = [ 0 $&vdd_v 40n 50p 50p 3n 6n ]
  let s = 0
  while s < 2
    if s = 0
      let vid = 0.5 * lsb
      set stag = sp
    else
      let vid = -0.5 * lsb
      set stag = sn
    end
    let vp = cm + vid / 2
    let vn = cm - vid / 2
    alter vsp dc = vp
    alter vsn dc = vn
    tran 10p 46n
    let d = v(xdut.xp) - v(xdut.xn)
    meas tran dend_v find d at=45.95n
    * the instant of d's largest change, 39.95 ns to 45.95 ns, against d at
    * i0, the first point at or after 39.95 ns
    let n = length(time)
    let best = 0
    let bi = -1
    let i0 = -1
    let i = 0
    while i < n
      if time[i] >= 39.95n
        if i0 < 0
          let i0 = i
        end
        if time[i] <= 45.95n
          if abs(d[i] - d[i0]) >= best
            let best = abs(d[i] - d[i0])
            let bi = i
          end
        end
      end
      let i = i + 1
    end
    let d0_v = d[i0]
    let kick = d[bi] - d0_v
    * the preamplifier's outputs there; a missing net leaves the sentinel
    let on_kick = 1e99
    let op_kick = 1e99
    let on_kick = (v(xdut.xcmp.on)[bi] - v(xdut.xcmp.on)[i0]) * 1000
    let op_kick = (v(xdut.xcmp.op)[bi] - v(xdut.xcmp.op)[i0]) * 1000
    if on_kick > 1e98
      echo "kickback: no net xdut.xcmp.on to read: no figure"
      quit 1
    end
    if op_kick > 1e98
      echo "kickback: no net xdut.xcmp.op to read: no figure"
      quit 1
    end
    let left = dend_v - d0_v
    let x = kick / lsb
    echo "kick_{$cmtag}_{$stag}_lsb = $&x"
    if abs(x) > kmax
      let kmax = abs(x)
    end
    let x = (time[bi] - 40n) * 1e9
    echo "kick_{$cmtag}_{$stag}_ns = $&x"
    echo "on_{$cmtag}_{$stag}_mv = $&on_kick"
    echo "op_{$cmtag}_{$stag}_mv = $&op_kick"
    let x = left / lsb
    echo "left_{$cmtag}_{$stag}_lsb = $&x"
    if abs(x) > lmax
      let lmax = abs(x)
    end
    let s = s + 1
  end
  let c = c + 1
end
echo "kick_lsb = $&kmax"
echo "kick_left_lsb = $&lmax"
.endc
.end
