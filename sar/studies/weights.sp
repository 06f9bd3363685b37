* weights: each bottom-plate group's weight at the top plate, as the charge into the held top plate
*
* The linearity bench's method (finding L1 of the design review), tried on the
* library's common-top array example (cap_array_common_top: top plate x,
* groups c0 .. c4 of 1, 1, 2, 4 and 8 units, dummies on VSS), extracted:
*     signoff sim signoff/sar_core.toml weights --corner tt
* The top plate is held at 0.6 V by an ideal source (vx); every group's
* bottom plate is driven by an ideal source at 0 V. One group at a time steps
* to 1.2 V (a 100 ps ramp from 1 ns) and the charge that vx delivers,
* integrated from 0.5 ns to 3 ns, over the 1.2 V step is that group's weight
* at x (cap_cmim and every coupling between the group's net and x). With x
* held, nothing that hangs on x (a comparator's input) can pose as a weight.
* Then vx itself steps by 10 mV with every group held: the charge over the
* step is C_X, all that x sees (the units, wiring, dummies' coupling).
* Prints w_c0_ff .. w_c4_ff and cx_ff.
vx x 0 pwl(0 0.6 1n 0.6 1.1n 0.6)
vc0 c0 0 pwl(0 0 1n 0 1.1n 0)
vc1 c1 0 pwl(0 0 1n 0 1.1n 0)
vc2 c2 0 pwl(0 0 1n 0 1.1n 0)
vc3 c3 0 pwl(0 0 1n 0 1.1n 0)
vc4 c4 0 pwl(0 0 1n 0 1.1n 0)
vss vss 0 0
xdut x c4 c0 c1 c2 c3 vss cap_array_common_top
.control
set num_threads=1
let q = 0
let w = 0
let k = 0
let vstep = 1.2
foreach g c0 c1 c2 c3 c4
  alter @v{$g}[pwl] = [ 0 0 1n 0 1.1n 1.2 ]
  tran 2p 3n
  meas tran qx integ i(vx) from=0.5n to=3n
  let w = qx / vstep * 1e15
  echo "w_{$g}_ff = $&w"
  alter @v{$g}[pwl] = [ 0 0 1n 0 1.1n 0 ]
end
alter @vx[pwl] = [ 0 0.6 1n 0.6 1.1n 0.61 ]
tran 2p 3n
meas tran qx integ i(vx) from=0.5n to=3n
let w = -qx / 0.01 * 1e15
echo "cx_ff = $&w"
.endc
.end
