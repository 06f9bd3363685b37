* opoint: the comparator's operating point, for the hand calculations of doc/comparator.md
*
* Run on the schematic (device parameters need the schematic's device names):
*     signoff sim signoff/sar_core.toml opoint --schematic --corner CORNER
* Prints, at input common modes 0.3 V and 0.6 V (suffixes cm0p3, cm0p6), with clk low
* (latch in reset) and zero differential input:
*   tail_vsd_mv     the tail's source-drain voltage, VDD - v(t0)
*   in_vsd_mv       the input pair's source-drain voltage, v(t0) - v(on)
*   out_cm_mv       the preamplifier's output common mode
*   pre_ids_ua, pre_gm_us, pre_gds_us   one input device (MA1 of cmp_pre_pair, one of four per side)
*   load_gds_us     one load (MA1 of cmp_pre_load), its channel conductance
*   pre_cgdol_ff, pre_cgd_ff   one input device's gate-drain overlap and intrinsic
*                   gate-drain capacitance (the kickback's path from on, op to the inputs)
*   pre_cgs_ff      one input device's intrinsic gate-source capacitance (the
*                   channel charge that steering moves, doc/sar_core.md)
*   a1, f3_mhz      the differential gain at 1 kHz and its -3 dB frequency (.ac)
* and with clk high, the latch's inputs held at the preamplifier's output common
* mode at 0.6 V input and la, lb held at 0 V (the noise bench's evaluation bias):
*   latch_ids_ua, latch_gm_us, latch_vsg_mv, latch_vth_mv   MA1 of cmp_latch_pair
* and with clk high and nothing forced, at 0.6 V input and zero differential
* input, the latch's metastable point (la = lb; the DC solution of the
* symmetric schematic), for the regeneration time constant:
*   meta_la_mv                  v(la)
*   meta_gm_n_us, meta_gm_p_us  the cross-coupled NMOS MXA (drain la, gate lb) and
*                               PMOS of cmp_cross_pa (drain la, gate lb)
*   meta_DEV_CAP_ff             the capacitances on la of each device that
*                               touches it (DEV: mxa, pa drains; mxb, pb, mib,
*                               mpib gates; mra, the reset's drain), as the model
*                               reports them: cjd (drain junction), cgg
*                               (intrinsic gate), cgsol and cgdol (overlaps)
vdd vdd 0 {vdd}
vss vss 0 0
ibias ibias 0 7.5u
vcm cm 0 0.3
vd inp cm dc 0 ac 1
vn inn cm 0
vclk clk 0 dc 0
xdut inp inn clk outp outn valid ibias vdd vss comparator
vlcm lcm 0 dc 0.2
rfon xdut.on lcm 1e12
rfop xdut.op lcm 1e12
vsla las 0 dc 0
vslb lbs 0 dc 0
rfla xdut.la las 1e12
rflb xdut.lb lbs 1e12
.control
set num_threads=1
let a1 = 0
let g = 0
let a3 = 0
let vo = 0
let x = 0
let vdd_v = 0
foreach cmv 0.3 0.6
  set tag = cm0p3
  if $cmv > 0.45
    set tag = cm0p6
  end
  alter vcm dc = $cmv
  op
  let vdd_v = v(vdd)
  let x = (v(vdd) - v(xdut.t0)) * 1000
  echo "tail_vsd_mv_$tag = $&x"
  let x = (v(xdut.t0) - v(xdut.on)) * 1000
  echo "in_vsd_mv_$tag = $&x"
  let vo = (v(xdut.on) + v(xdut.op)) / 2
  let x = vo * 1000
  echo "out_cm_mv_$tag = $&x"
  let x = abs(@n.xdut.xin.xma1.nsg13_lv_pmos[ids]) * 1e6
  echo "pre_ids_ua_$tag = $&x"
  let x = @n.xdut.xin.xma1.nsg13_lv_pmos[gm] * 1e6
  echo "pre_gm_us_$tag = $&x"
  let x = @n.xdut.xin.xma1.nsg13_lv_pmos[gds] * 1e6
  echo "pre_gds_us_$tag = $&x"
  let x = @n.xdut.xld.xma1.nsg13_lv_nmos[gds] * 1e6
  echo "load_gds_us_$tag = $&x"
  let x = @n.xdut.xin.xma1.nsg13_lv_pmos[cgdol] * 1e15
  echo "pre_cgdol_ff_$tag = $&x"
  let x = @n.xdut.xin.xma1.nsg13_lv_pmos[cgd] * 1e15
  echo "pre_cgd_ff_$tag = $&x"
  let x = @n.xdut.xin.xma1.nsg13_lv_pmos[cgs] * 1e15
  echo "pre_cgs_ff_$tag = $&x"
  ac dec 20 1k 100g
  let g = mag(v(xdut.op) - v(xdut.on))
  let a1 = g[0]
  let a3 = a1 / sqrt(2)
  meas ac f3 when g = $&a3 fall=1
  let x = f3 / 1e6
  echo "a1_$tag = $&a1"
  echo "f3_mhz_$tag = $&x"
end
* the latch at the noise bench's evaluation bias, input common mode 0.6 V
alter vlcm dc = $&vo
alter rfon = 1e-3
alter rfop = 1e-3
alter rfla = 1e-3
alter rflb = 1e-3
alter vclk dc = $&vdd_v
op
let x = abs(@n.xdut.xli.xma1.nsg13_lv_pmos[ids]) * 1e6
echo "latch_ids_ua = $&x"
let x = @n.xdut.xli.xma1.nsg13_lv_pmos[gm] * 1e6
echo "latch_gm_us = $&x"
let x = (v(xdut.ta) - vo) * 1000
echo "latch_vsg_mv = $&x"
let x = abs(@n.xdut.xli.xma1.nsg13_lv_pmos[vth]) * 1000
echo "latch_vth_mv = $&x"
* the metastable point: the forcing released, inputs equal at 0.6 V
alter rfon = 1e12
alter rfop = 1e12
alter rfla = 1e12
alter rflb = 1e12
alter vcm dc = 0.6
op
let x = v(xdut.la) * 1000
echo "meta_la_mv = $&x"
let x = v(xdut.lb) * 1000
echo "meta_lb_mv = $&x"
let x = @n.xdut.xln.xmxa.nsg13_lv_nmos[gm] * 1e6
echo "meta_gm_n_us = $&x"
let x = @n.xdut.xpa.xmx.nsg13_lv_pmos[gm] * 1e6
echo "meta_gm_p_us = $&x"
let x = @n.xdut.xln.xmxa.nsg13_lv_nmos[cjd] * 1e15
echo "meta_mxa_cjd_ff = $&x"
let x = @n.xdut.xln.xmxa.nsg13_lv_nmos[cgdol] * 1e15
echo "meta_mxa_cgdol_ff = $&x"
let x = @n.xdut.xpa.xmx.nsg13_lv_pmos[cjd] * 1e15
echo "meta_pa_cjd_ff = $&x"
let x = @n.xdut.xpa.xmx.nsg13_lv_pmos[cgdol] * 1e15
echo "meta_pa_cgdol_ff = $&x"
let x = @n.xdut.xln.xmra.nsg13_lv_nmos[cjd] * 1e15
echo "meta_mra_cjd_ff = $&x"
let x = @n.xdut.xln.xmra.nsg13_lv_nmos[cgdol] * 1e15
echo "meta_mra_cgdol_ff = $&x"
let x = @n.xdut.xln.xmxb.nsg13_lv_nmos[cgg] * 1e15
echo "meta_mxb_cgg_ff = $&x"
let x = @n.xdut.xln.xmxb.nsg13_lv_nmos[cgsol] * 1e15
echo "meta_mxb_cgsol_ff = $&x"
let x = @n.xdut.xln.xmxb.nsg13_lv_nmos[cgdol] * 1e15
echo "meta_mxb_cgdol_ff = $&x"
let x = @n.xdut.xpb.xmx.nsg13_lv_pmos[cgg] * 1e15
echo "meta_pb_cgg_ff = $&x"
let x = @n.xdut.xpb.xmx.nsg13_lv_pmos[cgsol] * 1e15
echo "meta_pb_cgsol_ff = $&x"
let x = @n.xdut.xpb.xmx.nsg13_lv_pmos[cgdol] * 1e15
echo "meta_pb_cgdol_ff = $&x"
let x = @n.xdut.xln.xmib.nsg13_lv_nmos[cgg] * 1e15
echo "meta_mib_cgg_ff = $&x"
let x = @n.xdut.xln.xmib.nsg13_lv_nmos[cgsol] * 1e15
echo "meta_mib_cgsol_ff = $&x"
let x = @n.xdut.xln.xmib.nsg13_lv_nmos[cgdol] * 1e15
echo "meta_mib_cgdol_ff = $&x"
let x = @n.xdut.xlp.xmpib.nsg13_lv_pmos[cgg] * 1e15
echo "meta_mpib_cgg_ff = $&x"
let x = @n.xdut.xlp.xmpib.nsg13_lv_pmos[cgsol] * 1e15
echo "meta_mpib_cgsol_ff = $&x"
let x = @n.xdut.xlp.xmpib.nsg13_lv_pmos[cgdol] * 1e15
echo "meta_mpib_cgdol_ff = $&x"
.endc
.end
