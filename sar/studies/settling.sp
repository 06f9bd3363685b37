* settling: each bit's step at the top plate of the extracted 10-bit CDAC,
* driven by its own drivers, 3 ns after the driver's input switches (the DAC's
* share of the 10 ns bit cycle, architecture section 3.2); the error against
* the settled value, in LSB of that step (a step of bit k is 2^(k-1) LSB).
*
*     signoff sim signoff/sar_core.toml settling --corner ss_cold   (and ss_hot)
*
* No row judges it (doc/cdac.md). The top plates float as they do after
* sampling: each is held at 0.6 V only through 1e12 ohm (bench elements). The
* inputs start as the sampling phase leaves them: dp9 and dn9 low (the MSBs'
* plates at vrefp), every other input high (plates at vrefn). One transient a
* step, each from that state: the MSB of side p switches back (dp9 rises, its
* NMOS pulls the plates to vrefn), then bits 8 .. 1 of side n one at a time
* (dn<k> falls, its PMOS lifts the plates to vrefp). Inputs switch with a 50 ps
* ramp centred at 1.025 ns; the error is read at 4.025 ns against 40 ns.
* Prints settle_b<k>_lsb (k = 1 .. 9) and settle_max_lsb, the largest.
vrefp vrefp 0 {vdd}
vcm cm 0 0.6
rxp xp cm 1e12
rxn xn cm 1e12
vdp1 dp1 0 {vdd}
vdp2 dp2 0 {vdd}
vdp3 dp3 0 {vdd}
vdp4 dp4 0 {vdd}
vdp5 dp5 0 {vdd}
vdp6 dp6 0 {vdd}
vdp7 dp7 0 {vdd}
vdp8 dp8 0 {vdd}
vdp9 dp9 0 pwl(0 0 1n 0 1.05n 0)
vdn1 dn1 0 pwl(0 {vdd} 1n {vdd} 1.05n {vdd})
vdn2 dn2 0 pwl(0 {vdd} 1n {vdd} 1.05n {vdd})
vdn3 dn3 0 pwl(0 {vdd} 1n {vdd} 1.05n {vdd})
vdn4 dn4 0 pwl(0 {vdd} 1n {vdd} 1.05n {vdd})
vdn5 dn5 0 pwl(0 {vdd} 1n {vdd} 1.05n {vdd})
vdn6 dn6 0 pwl(0 {vdd} 1n {vdd} 1.05n {vdd})
vdn7 dn7 0 pwl(0 {vdd} 1n {vdd} 1.05n {vdd})
vdn8 dn8 0 pwl(0 {vdd} 1n {vdd} 1.05n {vdd})
vdn9 dn9 0 0
xdut xp xn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 vrefp 0 vrefp 0 cdac10
.csparam vdd_v = {vdd}
.control
set num_threads=1
* every vector made before the first analysis, so each later plot sees it
let worst = 0
let e = 0
let lsbs = 1
* the MSB of side p switches back: 256 LSB
alter @vdp9[pwl] = [ 0 0 1n 0 1.05n $&vdd_v ]
tran 10p 40n
meas tran v0 find v(xp) at=0.9n
meas tran v3 find v(xp) at=4.025n
meas tran vf find v(xp) at=40n
let e = abs(v3 - vf) / abs(vf - v0) * 256
echo "settle_b9_lsb = $&e"
let worst = e
alter @vdp9[pwl] = [ 0 0 1n 0 1.05n 0 ]
* bits 8 .. 1 of side n switch up, one a transient
foreach k 1 2 3 4 5 6 7 8
  alter @vdn{$k}[pwl] = [ 0 $&vdd_v 1n $&vdd_v 1.05n 0 ]
  tran 10p 40n
  meas tran v0 find v(xn) at=0.9n
  meas tran v3 find v(xn) at=4.025n
  meas tran vf find v(xn) at=40n
  let e = abs(v3 - vf) / abs(vf - v0) * lsbs
  echo "settle_b{$k}_lsb = $&e"
  if e > worst
    let worst = e
  end
  let lsbs = lsbs * 2
  alter @vdn{$k}[pwl] = [ 0 $&vdd_v 1n $&vdd_v 1.05n $&vdd_v ]
end
echo "settle_max_lsb = $&worst"
.endc
.end
