* sampling: the top plates of sar_core settling through the sampling switches
* in the 120 ns sampling half of the conv bench's 240 ns Clk period, from the
* largest steps an input can bring, in LSB (2 Vref / 1024 = 2.34375 mV).
*
*     signoff sim signoff/sar_core.toml sampling --schematic --corner ss_cold
*
* No row judges it (doc/sar_core.md). The switches are on (sample high,
* sample_b low) but for the 20 ns before each step, when they hold, as in a
* conversion half: the bootstrapped switches' capacitors charge only then,
* and each step then comes at the start of a sampling half. The comparator's
* input switches stay open and its inputs clamped (hold on vdd, hold_b
* low) and the comparator in reset (clkc low); the drivers hold
* the sampling state (dp9 and dn9 low: the MSBs' plates at vrefp; every other
* input high). The inputs step at the starts of 400 ns windows, vip and
* vin opposite, at 400 ns x K (K = 1 .. 8): vip 0 -> 0.6 -> 1.2 -> 0.6 -> 0
* -> 0.9 -> 1.2 -> 0.3 -> 0.6 V, vin the mirror image about 0.6 V: steps of
* 0.6 V that end mid-rail (where the switch is weakest), of 0.6 V and 0.9 V
* that end near the ends of the range, and one of 0.3 V. Each window's error is
* read 120 ns after its step, against the value 370 ns after it:
* settle_p_K_lsb and settle_n_K_lsb, their difference settle_diff_K_lsb, and
* settle_max_lsb, the largest magnitude of all of them. tau_mid_ns: the time
* constant of xp's approach to 0.6 V from 1.2 V (the step at 1200 ns), from
* its distance to the settled value at 20 ns and 30 ns after the step, once
* the switch has left saturation (for the first 15 ns or so it slews, its
* current limited), with the plate near mid-rail (doc/sar_core.md compares
* it with R_on C_X by hand).
vdd_ vdd 0 {vdd}
vrefp vrefp 0 {vdd}
vs sample 0 pwl(0 {vdd} 380n {vdd} 380.05n 0 400n 0 400.05n {vdd} 780n {vdd} 780.05n 0 800n 0 800.05n {vdd} 1180n {vdd} 1180.05n 0 1200n 0 1200.05n {vdd} 1580n {vdd} 1580.05n 0 1600n 0 1600.05n {vdd} 1980n {vdd} 1980.05n 0 2000n 0 2000.05n {vdd} 2380n {vdd} 2380.05n 0 2400n 0 2400.05n {vdd} 2780n {vdd} 2780.05n 0 2800n 0 2800.05n {vdd} 3180n {vdd} 3180.05n 0 3200n 0 3200.05n {vdd})
vsb sample_b 0 pwl(0 0 380n 0 380.05n {vdd} 400n {vdd} 400.05n 0 780n 0 780.05n {vdd} 800n {vdd} 800.05n 0 1180n 0 1180.05n {vdd} 1200n {vdd} 1200.05n 0 1580n 0 1580.05n {vdd} 1600n {vdd} 1600.05n 0 1980n 0 1980.05n {vdd} 2000n {vdd} 2000.05n 0 2380n 0 2380.05n {vdd} 2400n {vdd} 2400.05n 0 2780n 0 2780.05n {vdd} 2800n {vdd} 2800.05n 0 3180n 0 3180.05n {vdd} 3200n {vdd} 3200.05n 0)
vck clkc 0 0
vip vip 0 pwl(0 0 400n 0 400.05n 0.6 800n 0.6 800.05n 1.2 1200n 1.2 1200.05n 0.6 1600n 0.6 1600.05n 0 2000n 0 2000.05n 0.9 2400n 0.9 2400.05n 1.2 2800n 1.2 2800.05n 0.3 3200n 0.3 3200.05n 0.6)
vin vin 0 pwl(0 1.2 400n 1.2 400.05n 0.6 800n 0.6 800.05n 0 1200n 0 1200.05n 0.6 1600n 0.6 1600.05n 1.2 2000n 1.2 2000.05n 0.3 2400n 0.3 2400.05n 0 2800n 0 2800.05n 0.9 3200n 0.9 3200.05n 0.6)
vd_lo dlo 0 0
vd_hi dhi 0 {vdd}
ibias ibias 0 7.5u
xdut vip vin sample sample_b vdd 0 clkc dhi dhi dhi dhi dhi dhi dhi dhi dlo dhi dhi dhi dhi dhi dhi dhi dhi dlo outp outn valid ibias vrefp 0 vdd 0 sar_core
.control
set num_threads=1
let lsb = 2 * 1.2 / 1024
let worst = 0
let e = 0
tran 0.5n 3600n
foreach k 1 2 3 4 5 6 7 8
  let t0 = 400n * $k
  let ta = t0 + 120n
  let tb = t0 + 370n
  meas tran pa find v(xdut.xp) at=$&ta
  meas tran pb find v(xdut.xp) at=$&tb
  meas tran na find v(xdut.xn) at=$&ta
  meas tran nb find v(xdut.xn) at=$&tb
  let ep = (pa - pb) / lsb
  let en = (na - nb) / lsb
  let ed = ep - en
  echo "settle_p_{$k}_lsb = $&ep"
  echo "settle_n_{$k}_lsb = $&en"
  echo "settle_diff_{$k}_lsb = $&ed"
  if abs(ep) > worst
    let worst = abs(ep)
  end
  if abs(en) > worst
    let worst = abs(en)
  end
  if abs(ed) > worst
    let worst = abs(ed)
  end
end
echo "settle_max_lsb = $&worst"
meas tran m20 find v(xdut.xp) at=1220n
meas tran m30 find v(xdut.xp) at=1230n
meas tran mf find v(xdut.xp) at=1570n
let tau = 10 / ln((m20 - mf) / (m30 - mf))
echo "tau_mid_ns = $&tau"
.endc
.end
