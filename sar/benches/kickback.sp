* kickback: the comparator's kickback into the DAC top plates, in LSB
*
* The comparator's inputs are the top plates x of two topplate_load cells (one
* side's C_X each: 512 units, their bottom plates held at VSS as the DAC's
* drivers hold them; the cells' own wiring and the comparator's input count in
* C_X). The top plates are sampled from ideal sources through ideal switches
* (the bench's own), which open at 0.3 ns; from then on they float, as in a
* conversion.
* Calibration first, with the clock low: at 1 ns one side's bottom plates step
* by 12 mV and its top plate follows by 12 mV x C_array / C_X, so that
* LSB = 1.2 V x (that ratio) / 512 (architecture section 3.1); at 1.5 ns an
* ideal current source puts 10.1 fC (10 uA for 1 ns, with 10 ps edges) on that
* top plate, and C_X = that charge over the step it makes. A top plate that
* follows the bottom-plate step by less than half, or more than all of it, or
* moves by less than 0.1 mV for the charge, voids the run.
* Then one bit cycle of the comparator: clk high from 0.5 ns for 3 ns (the
* decision's share of the bit-cycle budget, architecture section 3.2), low for
* 3 ns, and up again at 6.5 ns, the next decision. With +0.5 LSB and -0.5 LSB
* sampled (the decision both ways), d = v(xp) - v(xn) is compared with its
* value at 0.45 ns (after the switches open, before the clock):
*   kick_cmCM_sS_lsb     d's largest change over the cycle, signed (S: p, n, the sign sampled)
*   kick_cmCM_sS_ns      when it happens (from the clock's rising edge at 0.5 ns)
*   on_cmCM_sS_mv, op_cmCM_sS_mv   the change of the preamplifier's outputs on and
*                        op at that instant (for the hand estimate: charge through
*                        the gate-drain and wiring capacitance from on and op)
*   left_cmCM_sS_lsb     d's change at the next decision (6.45 ns, just before the edge)
*   lsb_cmCM_mv, cx_cmCM_ff   the LSB and C_X measured at that common mode
*   kick_lsb             the largest |kick| of all; kick_left_lsb, the largest |left|
* at input common modes 0.3 V and 0.6 V (CM 0p3, 0p6).
vdd vdd 0 {vdd}
vss vss 0 0
* ibias: 7.5 uA drawn from the comparator's bias reference (an ideal sink, the bench's own)
ibias ibias 0 7.5u
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 3n 6n)
xdut xp xn clk outp outn valid ibias vdd vss comparator
xlp xp bp vss topplate_load
xln xn bn vss topplate_load
vbp bp 0 pwl(0 0 1n 0 1.05n 0)
vbn bn 0 0
* the calibration's charge: 10 uA for 1 ns into xp, set only in that run
iq 0 xp pulse(0 0 1.5n 10p 10p 1n 100n)
* sampling: ideal sources through ideal switches, open from 0.3 ns
vsp sp 0 0.6
vsn sn 0 0.6
vctl ctl 0 pwl(0 {vdd} 0.25n {vdd} 0.3n 0)
ssp xp sp ctl 0 sampler
ssn xn sn ctl 0 sampler
.model sampler sw vt=0.6 vh=0.05 ron=10 roff=1e16
* the SAR control's inputs as load: what its netlist presents on outp and
* outn (ten flop D pins) and on valid (doc/sar_control.md, finding C4)
cop outp 0 15.5f
con outn 0 15.5f
cva valid 0 33.5f
.control
set num_threads=1
* every vector made here, before the first analysis, so that it stays in the
* constants plot and is seen after each tran
let lsb_ideal = 1.2 / 512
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
  * the LSB at the top plate: clk held low, bp stepped by 12 mV at 1 ns
  alter vsp dc = $&cm
  alter vsn dc = $&cm
  alter @vclk[pulse] = [ 0 0 0.5n 50p 50p 3n 6n ]
  alter @vbp[pwl] = [ 0 0 1n 0 1.05n 0.012 ]
  alter @iq[pulse] = [ 0 10u 1.5n 10p 10p 1n 100n ]
  tran 10p 3n
  meas tran x_before_v find v(xp) at=0.9n
  meas tran x_stepped_v find v(xp) at=1.45n
  meas tran x_charged_v find v(xp) at=2.9n
  let r = (x_stepped_v - x_before_v) / 0.012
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
  let lsb = 1.2 * r / 512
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
  alter @vbp[pwl] = [ 0 0 1n 0 1.05n 0 ]
  alter @iq[pulse] = [ 0 0 1.5n 10p 10p 1n 100n ]
  alter @vclk[pulse] = [ 0 $&vdd_v 0.5n 50p 50p 3n 6n ]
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
    tran 10p 6.5n
    let d = v(xp) - v(xn)
    meas tran dend_v find d at=6.45n
    * the instant of d's largest change, 0.45 ns to 6.45 ns, against d at i0,
    * the first point at or after 0.45 ns
    let n = length(time)
    let best = 0
    let bi = -1
    let i0 = -1
    let i = 0
    while i < n
      if time[i] >= 0.45n
        if i0 < 0
          let i0 = i
        end
        if time[i] <= 6.45n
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
    let on_kick = (v(xdut.on)[bi] - v(xdut.on)[i0]) * 1000
    let op_kick = (v(xdut.op)[bi] - v(xdut.op)[i0]) * 1000
    if on_kick > 1e98
      echo "kickback: no net xdut.on to read: no figure"
      quit 1
    end
    if op_kick > 1e98
      echo "kickback: no net xdut.op to read: no figure"
      quit 1
    end
    let left = dend_v - d0_v
    let x = kick / lsb
    echo "kick_{$cmtag}_{$stag}_lsb = $&x"
    if abs(x) > kmax
      let kmax = abs(x)
    end
    let x = (time[bi] - 0.5n) * 1e9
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
