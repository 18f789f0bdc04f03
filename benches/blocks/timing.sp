* Timing blocks testbench: impulse_generator and onoff_control with their loads

* ---- models: stripped when run under sign-off ----
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
* ---- end of models ----

* thigh is the clk high time, startup=1 ramps the supply with clk held low for 25 ns
.param thigh=5n startup=0
.param t0={startup == 1 ? 25n : 5n} tstop={startup == 1 ? 46n : 66n}
.include ../../ip/impulse_generator.sp
.include ../../ip/onoff_control.sp

* supplies
* The blocks have their own source, so their energy excludes the bias references and loads.
.if (startup == 1)
* Only the block supply ramps, so the bias references are already settled when it comes up.
vip vdd_ip 0 pwl(0 0 2n {vdd})
.else
vip vdd_ip 0 {vdd}
.endif
vsup vdd 0 {vdd}

* starve bias references
ibn vdd vsn 10u
ibp vsp 0 10u
xbn vsn vsn 0 0 sg13_lv_nmos w=2u l=1u
cbn vsn 0 2p
xbp vsp vsp vdd vdd sg13_lv_pmos w=4u l=1u
cbp vsp vdd 2p

* clock and data through 50 ohm, pattern 1 0 1 1 0 0
* Data moves exactly 1.0 ns after each clk edge, the late end of its valid window.
vclk clk_src 0 pulse(0 {vdd} {t0} 50p 50p {thigh-50p} 10n)
rclk clk_src clk 50
vdat data_src 0 pwl(0 {vdd} {t0+1n} {vdd} {t0+1.05n} 0 {t0+11n} 0 {t0+11.05n} {vdd}
+ {t0+31n} {vdd} {t0+31.05n} 0 {t0+51n} 0 {t0+51.05n} {vdd})
rdat data_src data 50

* blocks
ximp clk data run vsn vsp kick_up_b kick_down fire vdd_ip 0 impulse_generator
xonf clk fire vsn vsp run window vdd_ip 0 onoff_control

* combiner push and pull switches
vpsrc push_src 0 0.9
vmid mid 0 0.6
vnsrc pull_src 0 0.3
xpu1 mid kick_up_b push_src vdd sg13_lv_pmos w=16u l=0.13u
xpu2 mid kick_up_b push_src vdd sg13_lv_pmos w=16u l=0.13u
xpu3 mid kick_up_b push_src vdd sg13_lv_pmos w=16u l=0.13u
xpu4 mid kick_up_b push_src vdd sg13_lv_pmos w=16u l=0.13u
xpd1 mid kick_down pull_src 0 sg13_lv_nmos w=8u l=0.13u
xpd2 mid kick_down pull_src 0 sg13_lv_nmos w=8u l=0.13u
xpd3 mid kick_down pull_src 0 sg13_lv_nmos w=8u l=0.13u
xpd4 mid kick_down pull_src 0 sg13_lv_nmos w=8u l=0.13u

* buffer current switch and wire
vbuf buf_drain 0 0.3
xsw buf_drain window 0 0 sg13_lv_nmos w=40u l=0.13u
cwire window 0 30f

.options method=gear reltol=1e-4
.tran 1p {tstop} 0 2p

.control
set num_threads=1
run

* thresholds and slots
let vv = v(vdd)[length(time) - 1]
let half = vv / 2
let lo = 0.1 * vv
let hi = 0.9 * vv
let tend = time[length(time) - 1]
meas tran e0 when v(clk)=$&half rise=1
let nslot = floor((tend - e0) / 10n)
compose bits values 1 0 1 1 0 0

let n_up = 0
let n_dn = 0
let s_dly_up = 0
let s_dly_dn = 0
let s_w_up = 0
let s_w_dn = 0
let d_min = 1
let d_max = 0
let ok = 0
let g_up = 0
let g_dn = 0
let open_max = 0
let rise_min = 1
let rise_max = 0
let fall_min = 1
let fall_max = 0
let close_min = 1
let off_max = 0

let k = 0
while k < nslot
  let ta = e0 + k * 10n - 0.5n
  let tb = ta + 10n
  meas tran tc when v(clk)=$&half rise=1 from=$&ta to=$&tb
  let inslot = (time gt ta) & (time lt tb)
  let upmin = vecmin(v(kick_up_b) + 10 * (1 - inslot))
  let dnmax = vecmax(v(kick_down) * inslot)
  let fired_up = upmin lt half
  let fired_dn = dnmax gt half
  let bit = bits[k]
  if bit = 1
    let ok = ok + (fired_dn & (1 - fired_up))
    let cand = 100 * (vv - upmin) / vv
    let g_up = (cand gt g_up) * cand + (1 - (cand gt g_up)) * g_up
    meas tran ts when v(kick_down)=$&half rise=1 from=$&ta to=$&tb
    meas tran te when v(kick_down)=$&half fall=1 from=$&ta to=$&tb
    let s_dly_dn = s_dly_dn + ts - tc
    let s_w_dn = s_w_dn + te - ts
    let n_dn = n_dn + 1
  else
    let ok = ok + (fired_up & (1 - fired_dn))
    let cand = 100 * dnmax / vv
    let g_dn = (cand gt g_dn) * cand + (1 - (cand gt g_dn)) * g_dn
    meas tran ts when v(kick_up_b)=$&half fall=1 from=$&ta to=$&tb
    meas tran te when v(kick_up_b)=$&half rise=1 from=$&ta to=$&tb
    let s_dly_up = s_dly_up + ts - tc
    let s_w_up = s_w_up + te - ts
    let n_up = n_up + 1
  end
  let cand = ts - tc
  let d_min = (cand lt d_min) * cand + (1 - (cand lt d_min)) * d_min
  let cand = ts - tc
  let d_max = (cand gt d_max) * cand + (1 - (cand gt d_max)) * d_max
  meas tran wr10 when v(window)=$&lo rise=1 from=$&ta to=$&tb
  meas tran wr90 when v(window)=$&hi rise=1 from=$&ta to=$&tb
  meas tran wf90 when v(window)=$&hi fall=1 from=$&ta to=$&tb
  meas tran wf10 when v(window)=$&lo fall=1 from=$&ta to=$&tb
  let cand = wr90 - tc
  let open_max = (cand gt open_max) * cand + (1 - (cand gt open_max)) * open_max
  let cand = wr90 - wr10
  let rise_min = (cand lt rise_min) * cand + (1 - (cand lt rise_min)) * rise_min
  let cand = wr90 - wr10
  let rise_max = (cand gt rise_max) * cand + (1 - (cand gt rise_max)) * rise_max
  let cand = wf10 - wf90
  let fall_min = (cand lt fall_min) * cand + (1 - (cand lt fall_min)) * fall_min
  let cand = wf10 - wf90
  let fall_max = (cand gt fall_max) * cand + (1 - (cand gt fall_max)) * fall_max
  let cand = wf90 - te
  let close_min = (cand lt close_min) * cand + (1 - (cand lt close_min)) * close_min
  let cand = wf10 - tc
  let off_max = (cand gt off_max) * cand + (1 - (cand gt off_max)) * off_max
  let k = k + 1
end

* energy over slots 1 to 4, idle current just before the last edge
let tq1 = e0 + 10n - 0.5n
let tq2 = e0 + 50n - 0.5n
let ts1 = e0 + (nslot - 1) * 10n - 1n
let ts2 = ts1 + 0.5n
if nslot ge 5
  meas tran q_ip integ i(vip) from=$&tq1 to=$&tq2
  let energy = -1e12 * vv * q_ip / 4
else
  let energy = 0
end
meas tran i_idle avg i(vip) from=$&ts1 to=$&ts2

* state while clk is held low before the first edge, after the supply has settled
let tpre = e0 - 0.2n
let pre = (time gt 3n) & (time lt tpre)
let pre_window = vecmax(v(window) * pre)
let pre_up_min = vecmin(v(kick_up_b) + 10 * (1 - pre))
let pre_dn_max = vecmax(v(kick_down) * pre)
meas tran pre_run find v(run) at=$&tpre

echo "RESULTS"
let kick_delay_ns = 1e9 * (s_dly_up + s_dly_dn) / (n_up + n_dn)
echo "kick_delay_ns = $&kick_delay_ns"
let kick_delay_spread_ps = 1e12 * (d_max - d_min)
echo "kick_delay_spread_ps = $&kick_delay_spread_ps"
let kick_width_up_ps = 1e12 * s_w_up / n_up
echo "kick_width_up_ps = $&kick_width_up_ps"
let kick_width_down_ps = 1e12 * s_w_dn / n_dn
echo "kick_width_down_ps = $&kick_width_down_ps"
let width_diff_ps = 1e12 * (s_w_up / n_up - s_w_dn / n_dn)
echo "width_diff_ps = $&width_diff_ps"
let timing_diff_ps = 1e12 * (s_dly_up / n_up - s_dly_dn / n_dn)
echo "timing_diff_ps = $&timing_diff_ps"
let window_open_ns = 1e9 * open_max
echo "window_open_ns = $&window_open_ns"
let window_rise_min_ns = 1e9 * rise_min
echo "window_rise_min_ns = $&window_rise_min_ns"
let window_rise_max_ns = 1e9 * rise_max
echo "window_rise_max_ns = $&window_rise_max_ns"
let window_close_after_kick_ns = 1e9 * close_min
echo "window_close_after_kick_ns = $&window_close_after_kick_ns"
let window_fall_min_ns = 1e9 * fall_min
echo "window_fall_min_ns = $&window_fall_min_ns"
let window_fall_max_ns = 1e9 * fall_max
echo "window_fall_max_ns = $&window_fall_max_ns"
let window_off_ns = 1e9 * off_max
echo "window_off_ns = $&window_off_ns"
let energy_pj = energy
echo "energy_pj = $&energy_pj"
let idle_current_ua = -1e6 * i_idle
echo "idle_current_ua = $&idle_current_ua"
let bits_ok = ok
echo "bits_ok = $&bits_ok"
let glitch_up_pct = g_up
echo "glitch_up_pct = $&glitch_up_pct"
let glitch_down_pct = g_dn
echo "glitch_down_pct = $&glitch_down_pct"
let pre_window_v = pre_window
echo "pre_window_v = $&pre_window_v"
let pre_kick_up_b_min_v = pre_up_min
echo "pre_kick_up_b_min_v = $&pre_kick_up_b_min_v"
let pre_kick_down_max_v = pre_dn_max
echo "pre_kick_down_max_v = $&pre_kick_down_max_v"
let pre_run_v = pre_run
echo "pre_run_v = $&pre_run_v"
.endc
.end
