detector path block bench: slope, ripple, settling, hold and tap figures
.param vdd=1.8 vpa=3.3
.param tone=0.631 level0={0.631/2}

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/bias_dac.spice
.include $ROOT/spice/tap_atten.spice
.include $ROOT/spice/envelope_det.spice
.include $ROOT/spice/sample_hold.spice
.include $ROOT/spice/comparator.spice

* supplies and bias
vdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
iiref vdd iref 10u
xdac iref vdd 0 0 0 0 vb1 vb1 vcas ib_stack ib_det vdd vpa 0 bias_dac
* stands in for the stack replica on the unused mirror output
rstack ib_stack 0 5k

* carrier of the band, for the control script
vcarrier carrier_value 0 {carrier}

* output tone from the 50 ohm match, with a bare copy for the loading reference
* tone until 100 ns, 6.02 dB down to 200 ns, tone again, then +0.25 dB and -0.25 dB for the
* slope and the 0 dBm level for the tap step
vamp amp 0 pwl(0 {tone} 100n {tone} 101n {level0} 200n {level0} 201n {tone}
+ 400n {tone} 401n {tone*pwr(10,0.25/20)} 440n {tone*pwr(10,0.25/20)} 441n {tone*pwr(10,-0.25/20)}
+ 480n {tone*pwr(10,-0.25/20)} 481n {level0})
bemf emf 0 v=2*v(amp)*sin(6.283185307*carrier*time)
rsource emf rf_out 50
rload rf_out 0 50
bref emf_ref 0 v=2*v(amp)*sin(6.283185307*carrier*time)
rsource_ref emf_ref rf_ref 50
rload_ref rf_ref 0 50

* control pins through kit buffers
* det_en rises 100 ns before the first step, as in the logic's two settling cycles. Both holds
* take the 0 dBm reading between the steps and keep it, then sample_a tracks from 250 ns and
* sample_b from 300 ns, sample_a falling on the edge at which sample_b rises.
ven en_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
vtap tap_src 0 pwl(0 {vdd} 480n {vdd} 480.1n 0)
vsa sa_src 0 pwl(0 {vdd} 80n {vdd} 80.1n 0 150n 0 150.1n {vdd} 185n {vdd} 185.1n 0 250n 0 250.1n {vdd} 300n {vdd} 300.1n 0)
vsb sb_src 0 pwl(0 {vdd} 80n {vdd} 80.1n 0 150n 0 150.1n {vdd} 185n {vdd} 185.1n 0 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0)
vlatch latch_src 0 0
xbuf_en en_src 0 0 vdd vdd det_en sky130_fd_sc_hd__buf_2
vband band_src 0 {vdd*band_select}
xbuf_band band_src 0 0 vdd vdd band sky130_fd_sc_hd__buf_2
xbuf_tap tap_src 0 0 vdd vdd att_tap sky130_fd_sc_hd__buf_2
xbuf_sa sa_src 0 0 vdd vdd sample_a sky130_fd_sc_hd__buf_2
xbuf_sb sb_src 0 0 vdd vdd sample_b sky130_fd_sc_hd__buf_2
xbuf_latch latch_src 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2

* detector path, the comparator held in reset as the holds' load
xtap rf_out det_in att_tap vdd 0 tap_atten
xdet det_in v_det ib_det det_en band vdd 0 envelope_det
xsh v_det hold_a hold_b sample_a sample_b vdd 0 sample_hold
xcmp hold_a hold_b latch cmp vdd 0 comparator

.option reltol=1e-4
.control
set num_threads=1
let f0 = @vcarrier[dc]
let tp = 1/f0
let w = 6.283185307*f0

* windows in whole carrier periods
* Each window holds floor(segment x carrier) periods of a segment of the timeline in ns, so it
* ends before the segment's next event. A window left with no whole period fails the bench.
let reading = floor(20n*f0)
let level = floor(3n*f0)
let scan = floor(50n*f0)
let long_hold = floor(100n*f0)
let windows_valid = 1
if reading < 1
  let windows_valid = 0
end
if level < 1
  let windows_valid = 0
end
if scan < 1
  let windows_valid = 0
end
let span = reading*tp
let level_span = level*tp

* largest step 0.0183 of the carrier period, 20 ps at 915 MHz
let max_step = 0.0183*tp
let print_step = max_step/2
save v(det_in) v(rf_out) v(rf_ref) v(v_det) v(hold_a) v(hold_b)
tran $&print_step 516n 0 $&max_step

* sine and cosine products for the Fourier terms
let s_det = v(det_in)*sin(w*time)
let c_det = v(det_in)*cos(w*time)
let s_rf = v(rf_out)*sin(w*time)
let c_rf = v(rf_out)*cos(w*time)
let s_ref = v(rf_ref)*sin(w*time)
let c_ref = v(rf_ref)*cos(w*time)
let s1_a = v(hold_a)*sin(w*time)
let c1_a = v(hold_a)*cos(w*time)
let s2_a = v(hold_a)*sin(2*w*time)
let c2_a = v(hold_a)*cos(2*w*time)
let s1_b = v(hold_b)*sin(w*time)
let c1_b = v(hold_b)*cos(w*time)
let s2_b = v(hold_b)*sin(2*w*time)
let c2_b = v(hold_b)*cos(2*w*time)

* tap state 1 at the tone in the segment from 375 to 395 ns, state 0 at the 0 dBm level from
* 495 to 515 ns
let t1 = 375n
let t2 = t1 + span
let t3 = 495n
let t4 = t3 + span
meas tran is_det integ s_det from=$&t1 to=$&t2
meas tran ic_det integ c_det from=$&t1 to=$&t2
meas tran is_rf integ s_rf from=$&t1 to=$&t2
meas tran ic_rf integ c_rf from=$&t1 to=$&t2
meas tran js_det integ s_det from=$&t3 to=$&t4
meas tran jc_det integ c_det from=$&t3 to=$&t4
meas tran js_rf integ s_rf from=$&t3 to=$&t4
meas tran jc_rf integ c_rf from=$&t3 to=$&t4
let det1 = 2/span*sqrt(is_det^2 + ic_det^2)
let rf1 = 2/span*sqrt(is_rf^2 + ic_rf^2)
let det0 = 2/span*sqrt(js_det^2 + jc_det^2)
let rf0 = 2/span*sqrt(js_rf^2 + jc_rf^2)
let tap_step = 20*log10((det0/rf0)/(det1/rf1))

* loading of the 50 ohm output at the tone
let t5 = 375n
let t6 = t5 + span
meas tran ks_rf integ s_rf from=$&t5 to=$&t6
meas tran kc_rf integ c_rf from=$&t5 to=$&t6
meas tran ks_ref integ s_ref from=$&t5 to=$&t6
meas tran kc_ref integ c_ref from=$&t5 to=$&t6
let rf_tone = 2/span*sqrt(ks_rf^2 + kc_rf^2)
let ref_tone = 2/span*sqrt(ks_ref^2 + kc_ref^2)
let tap_loading = 20*log10(rf_tone/ref_tone)

* slope at the tone level, from 0.5 dB of amplitude around it
meas tran v_mid avg v(v_det) from=$&t5 to=$&t6
let t7 = 420n
let t8 = t7 + span
let t9 = 460n
let t10 = t9 + span
meas tran v_high avg v(v_det) from=$&t7 to=$&t8
meas tran v_low avg v(v_det) from=$&t9 to=$&t10
let slope = abs(v_low - v_high)/0.5*1000

* detector settling after the 6.02 dB steps down at 100 ns and up at 200 ns
* each reading is a one-period mean, which removes every carrier harmonic
let ta = 150n - level_span
meas tran v_down avg v(v_det) from=$&ta to=150n
let band_down = 0.001*abs(v_mid - v_down)
let band_up = band_down
let down_end = 100n
let up_end = 200n
let k = 0
while k < scan
  let ta = 100n + k*tp
  let tb = ta + tp
  meas tran v_period avg v(v_det) from=$&ta to=$&tb
  if abs(v_period - v_down) > band_down
    let down_end = tb
  end
  let ta = 200n + k*tp
  let tb = ta + tp
  meas tran v_period avg v(v_det) from=$&ta to=$&tb
  if abs(v_period - v_mid) > band_up
    let up_end = tb
  end
  let k = k + 1
end
let settle_down = (down_end - 100n)*1e9
let settle_up = (up_end - 200n)*1e9
let settle = settle_down
if settle_up > settle
  let settle = settle_up
end

* acquisition of each hold from its 0 dBm reading
let ta = 300n - level_span
meas tran hold_a_final avg v(hold_a) from=$&ta to=300n
let ta = 350n - level_span
meas tran hold_b_final avg v(hold_b) from=$&ta to=350n
let tb = 200n + scan*tp
meas tran hold_a_start avg v(hold_a) from=200n to=$&tb
let tb = 200n + long_hold*tp
meas tran hold_b_start avg v(hold_b) from=200n to=$&tb
let band_a = 0.001*abs(hold_a_final - hold_a_start)
let band_b = 0.001*abs(hold_b_final - hold_b_start)
let acquire_a_end = 250n
let acquire_b_end = 300n
let k = 0
while k < scan
  let ta = 250n + k*tp
  let tb = ta + tp
  meas tran va_period avg v(hold_a) from=$&ta to=$&tb
  if abs(va_period - hold_a_final) > band_a
    let acquire_a_end = tb
  end
  let ta = 300n + k*tp
  let tb = ta + tp
  meas tran vb_period avg v(hold_b) from=$&ta to=$&tb
  if abs(vb_period - hold_b_final) > band_b
    let acquire_b_end = tb
  end
  let k = k + 1
end
let acquire_a = (acquire_a_end - 250n)*1e9
let acquire_b = (acquire_b_end - 300n)*1e9

* ripple at each hold while it tracks, from 278 to 298 ns and from 328 to 348 ns
let ta = 278n
let tb = ta + span
let tc = 328n
let td = tc + span
meas tran is1_a integ s1_a from=$&ta to=$&tb
meas tran ic1_a integ c1_a from=$&ta to=$&tb
meas tran is2_a integ s2_a from=$&ta to=$&tb
meas tran ic2_a integ c2_a from=$&ta to=$&tb
meas tran is1_b integ s1_b from=$&tc to=$&td
meas tran ic1_b integ c1_b from=$&tc to=$&td
meas tran is2_b integ s2_b from=$&tc to=$&td
meas tran ic2_b integ c2_b from=$&tc to=$&td
let ripple1_a = 2/span*sqrt(is1_a^2 + ic1_a^2)*1000
let ripple2_a = 2/span*sqrt(is2_a^2 + ic2_a^2)*1000
let ripple1_b = 2/span*sqrt(is1_b^2 + ic1_b^2)*1000
let ripple2_b = 2/span*sqrt(is2_b^2 + ic2_b^2)*1000

* pedestals, just before and 3 ns after each hold opens
let ta = 300n - level_span
let tb = 303n
let tc = tb + level_span
meas tran a_track avg v(hold_a) from=$&ta to=300n
meas tran a_held avg v(hold_a) from=$&tb to=$&tc
let ta = 350n - level_span
let tb = 353n
let tc = tb + level_span
meas tran b_track avg v(hold_b) from=$&ta to=350n
meas tran b_held avg v(hold_b) from=$&tb to=$&tc
let pedestal_a = (a_held - a_track)*1000
let pedestal_b = (b_held - b_track)*1000
let pedestal_diff = pedestal_a - pedestal_b

* droop over the next cycle
let ta = 353n + 48n
let tb = ta + level_span
meas tran b_late avg v(hold_b) from=$&ta to=$&tb
let ta = 303n + 48n
let tb = ta + level_span
meas tran a_late avg v(hold_a) from=$&ta to=$&tb
let droop_a = (a_late - a_held)*1000
let droop_b = (b_late - b_held)*1000

if windows_valid
  echo "slope_mv_db = $&slope"
  echo "vdet_v = $&v_mid"
  echo "ripple_f1_a_mv = $&ripple1_a"
  echo "ripple_f2_a_mv = $&ripple2_a"
  echo "ripple_f1_b_mv = $&ripple1_b"
  echo "ripple_f2_b_mv = $&ripple2_b"
  echo "settle_down_ns = $&settle_down"
  echo "settle_up_ns = $&settle_up"
  * a reading still outside its band at the end of its scan is left unmeasured
  let scan_last = scan - 0.5
  if down_end < 100n + scan_last*tp
    if up_end < 200n + scan_last*tp
      echo "settle_ns = $&settle"
    else
      echo "detector not settled within its window after the step up"
    end
  else
    echo "detector not settled within its window after the step down"
  end
  if acquire_a_end < 250n + scan_last*tp
    echo "acquire_a_ns = $&acquire_a"
  else
    echo "hold a not acquired within its window"
  end
  if acquire_b_end < 300n + scan_last*tp
    echo "acquire_b_ns = $&acquire_b"
  else
    echo "hold b not acquired within its window"
  end
  echo "pedestal_a_mv = $&pedestal_a"
  echo "pedestal_b_mv = $&pedestal_b"
  echo "pedestal_diff_mv = $&pedestal_diff"
  echo "droop_a_mv = $&droop_a"
  echo "droop_b_mv = $&droop_b"
  echo "tap_step_db = $&tap_step"
  echo "tap_loading_db = $&tap_loading"
else
  echo "a measurement window holds no whole carrier period, so nothing is measured"
end
.endc
.end
