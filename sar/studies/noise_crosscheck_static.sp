* noise_crosscheck_static: a transient noise source sized from the preamplifier's .noise, checked on a static case
*
* Run on the extracted netlist, no mismatch, one run for each input common mode:
*     signoff sim signoff/sar_core.toml noise_static --corner tt --at cm_v=0.3,0.6
* ngspice simulates no device noise in a transient; a noise source at the
* input stands in for the comparator's own noise there. This deck sizes that
* source and checks its sizing against .ac with the comparator static.
* The source is trrandom type 2 (Gaussian samples of sigma NA, each held for
* NT), not trnoise: the ngspice here (ngspice-45) does not seed trnoise from
* .option seed (two runs of one trnoise deck give different draws), while
* trrandom follows it, so its draws are fixed. Its one-sided density is the
* same as trnoise's, 2 NA^2 NT, shaped by sinc^2(pi f NT) (held samples)
* where trnoise's straight lines give sinc^4.
* 1. Sizing (clk low: the latch in reset, its input pair the preamplifier's
*    load, as in the noise bench). .ac (50 points a decade, 1 kHz to 100 GHz)
*    gives A(f) = (op - on) / (inp - inn) and A1 = |A(1 kHz)|. .noise of the
*    differential output from 10 MHz to 10 GHz, over A1, is the preamplifier's
*    input-referred thermal rms (the noise bench's noise_pre_thermal). Its
*    noise bandwidth over the same span is BW_th = integral |A(f)|^2 df / A1^2,
*    so the input-referred thermal density, taken white, is
*    S_in = rms_th^2 / BW_th (one-sided, V^2/Hz).
*    The source: NT = 20 ps, white to about 1 / (2 NT) = 25 GHz, some 40 times
*    the preamplifier's output pole; NA = sqrt(S_in / (2 NT)), since its
*    one-sided density is 2 NA^2 NT, shaped by sinc^2(pi f NT) (0.99 at
*    1 GHz).
*    The latch's integration time t_int, as the noise bench takes it (clock
*    edge at vdd/4 to la or lb at vdd/4, zero input, the source silent), gives
*    the latch's window: sigma_win = sqrt(S_in integral |A(f)|^2
*    sinc^2(pi f t_int) sinc^2(pi f NT) df) / A1, the source's rms as an
*    integration over t_int of the preamplifier's output sees it, referred to
*    the input. It is what the S-curve (noise_crosscheck_scurve.sp) is held
*    against.
* 2. Static case: clk low, the source alone at the input (differential, on
*    inp), a transient of 50,000 points at NT (1 us, from 20 ns on, past the
*    clock's one pulse). The rms of (op - on) about its mean, against
*    sqrt(S_in integral |A(f)|^2 sinc^2(pi f NT) df) over the .ac span. The
*    output's correlation time (about 0.3 ns) leaves some 3000 independent
*    samples in 1 us: the transient's rms scatters by about 1.5 % (one sigma).
* Prints, tagged cm0p3 or cm0p6: gain (A1), noise_pre_thermal_mv (rms_th),
* tint_ns, sigma_win_mv, sigma_out_mv (static_expect over A1),
* bw_th_mhz, bw_pre_mhz (the noise bandwidth from 1 kHz to 100 GHz),
* density_nv_rthz (sqrt(S_in)), na_mv, nt_ps, src_rms_mv (the source's own rms
* in the transient, against na_mv), static_tran_mv, static_expect_mv (both at
* the preamplifier's output) and static_ratio (transient over expected).
vdd vdd 0 {vdd}
vss vss 0 0
* ibias: 7.5 uA drawn from the comparator's bias reference (an ideal sink)
ibias ibias 0 7.5u
.param cm_v=0.6
vcm cm 0 {cm_v}
* voff: the differential input (and .ac's and .noise's input); vsrc: the noise
vsrc nz cm dc 0 trrandom(2 20p 0 0 0)
voff inp nz dc 0 ac 1
vn inn cm 0
* clk: one pulse, 0.51 ns to 5.56 ns (the t_int transient's; its edges clear of
* the source's 20 ps steps, as are the transients' ends: a clock
* edge or an end on one of them stops ngspice with "timestep too small" in
* this kit's runs); low after it, and
* low in the operating point, .ac and .noise
vclk clk 0 dc 0 pulse(0 {vdd} 0.51n 50p 50p 5n 10)
xdut inp inn clk outp outn valid ibias vdd vss comparator
* the SAR control's inputs as load: what its netlist presents on outp and
* outn (ten flop D pins) and on valid (doc/sar_control.md, finding C4)
cop outp 0 15.5f
con outn 0 15.5f
cva valid 0 33.5f
.control
set num_threads=1
* every vector made here, before the first analysis, so that it stays in the
* constants plot and is seen after each analysis
let nt_s = 20e-12
let cmv = 0
let n = 0
let a1 = 0
let rms_th = 0
let bw_th = 0
let bw_pre = 0
let int_src = 0
let s_in = 0
let na = 0
let na_mv = 0
let nt_ps = 0
let bw_th_mhz = 0
let bw_pre_mhz = 0
let dens = 0
let th_mv = 0
let dm = 0
let tran_v = 0
let tran_mv = 0
let expect_mv = 0
let ratio = 0
let src_mv = 0
let pi_ = 3.14159265358979
let vdd_v = 0
let quarter = 0
let tl = 0
let tint = 0
let tint_ns = 0
let int_win = 0
let win_mv = 0
let out_mv = 0
* the source is silent (sigma 0) until the static case
op
let cmv = v(cm)
let vdd_v = v(vdd)
set tag = cm0p6
if cmv < 0.45
  set tag = cm0p3
end
* 1. the preamplifier's gain over frequency, and its noise bandwidths
ac dec 50 1k 100g
let f = real(frequency)
let g2 = mag(v(xdut.op) - v(xdut.on)) ^ 2
let a1 = sqrt(g2[0])
let n = length(f)
* trapezoids between neighbouring points: left ends fl, right ends fr
let fl = f[0, n - 2]
let fr = f[1, n - 1]
let gl = g2[0, n - 2]
let gr = g2[1, n - 1]
let xl = pi_ * fl * nt_s
let xr = pi_ * fr * nt_s
let wl = (sin(xl) / xl) ^ 2
let wr = (sin(xr) / xr) ^ 2
let seg = (gl + gr) / 2 * (fr - fl)
let segw = (gl * wl + gr * wr) / 2 * (fr - fl)
* the thermal span, 10 MHz to 10 GHz (decade points of the sweep)
let inth = (fl ge 0.999e7) * (fr le 1.001e10)
let bw_th = mean(seg * inth) * (n - 1) / a1 ^ 2
let bw_pre = mean(seg) * (n - 1) / a1 ^ 2
let int_src = mean(segw) * (n - 1)
* the input-referred thermal rms, as the noise bench takes it
noise v(xdut.op, xdut.on) voff dec 10 10meg 10g
let rms_th = onoise_total / a1
let s_in = rms_th ^ 2 / bw_th
let na = sqrt(s_in / (2 * nt_s))
* the latch's integration time, as in the noise bench
let quarter = vdd_v / 4
tran 5p 3.01n
meas tran tclk when v(clk) = $&quarter rise=1
meas tran tla when v(xdut.la) = $&quarter rise=1
meas tran tlb when v(xdut.lb) = $&quarter rise=1
let tl = tla
if tlb < tla
  let tl = tlb
end
let tint = tl - tclk
if tint le 0
  echo "noise_crosscheck_static: no integration time (clk to la/lb): the run fails"
  quit 1
end
let tl = 0
* the latch's window on the .ac sweep (the plot of the ac analysis)
setplot ac1
let yl = pi_ * fl * tint
let yr = pi_ * fr * tint
let segi = (gl * wl * (sin(yl) / yl) ^ 2 + gr * wr * (sin(yr) / yr) ^ 2) / 2 * (fr - fl)
let int_win = mean(segi) * (n - 1)
* 2. the static case: the source alone at the input, clk low
alter @vsrc[trrandom] = [ 2 $&nt_s 0 $&na 0 ]
option interp
tran 20p 1.0201u 20n
let dm = v(xdut.op) - v(xdut.on)
let tran_v = sqrt(mean((dm - mean(dm)) ^ 2))
let src_mv = sqrt(mean((v(nz) - v(cm)) ^ 2)) * 1000
let tran_mv = tran_v * 1000
let expect_mv = sqrt(s_in * int_src) * 1000
let ratio = tran_mv / expect_mv
let win_mv = sqrt(s_in * int_win) / a1 * 1000
let out_mv = expect_mv / a1
let tint_ns = tint * 1e9
let na_mv = na * 1000
let nt_ps = nt_s * 1e12
let bw_th_mhz = bw_th / 1e6
let bw_pre_mhz = bw_pre / 1e6
let dens = sqrt(s_in) * 1e9
let th_mv = rms_th * 1000
echo "gain_{$tag} = $&a1"
echo "noise_pre_thermal_{$tag}_mv = $&th_mv"
echo "bw_th_{$tag}_mhz = $&bw_th_mhz"
echo "bw_pre_{$tag}_mhz = $&bw_pre_mhz"
echo "density_{$tag}_nv_rthz = $&dens"
echo "na_{$tag}_mv = $&na_mv"
echo "nt_{$tag}_ps = $&nt_ps"
echo "src_rms_{$tag}_mv = $&src_mv"
echo "static_tran_{$tag}_mv = $&tran_mv"
echo "static_expect_{$tag}_mv = $&expect_mv"
echo "static_ratio_{$tag} = $&ratio"
echo "tint_{$tag}_ns = $&tint_ns"
echo "sigma_win_{$tag}_mv = $&win_mv"
echo "sigma_out_{$tag}_mv = $&out_mv"
.endc
.end
