detector path block bench: slope, ripple, settling, hold and tap figures
.param vdd=1.8 vpa=3.3
.param tone=0.631 level0=0.316 freq=915e6
.param period={1/freq}
.param window={18/freq}

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/tap_atten.spice
.include $ROOT/spice/envelope_det.spice
.include $ROOT/spice/sample_hold.spice
.include $ROOT/spice/comparator.spice

* supplies and detector bias
vdd vdd 0 {vdd}
* bias_dac mirror output, 10 uA with its compliance up to vdd
bib vdd ib_det i=10u*tanh(max(v(vdd,ib_det),0)/0.1)

* output tone from the 50 ohm match, with a bare copy for the loading reference
vamp amp 0 pwl(0 {level0} 70n {level0} 71n {tone} 315n {tone} 316n {tone*pwr(10,0.25/20)}
+ 355n {tone*pwr(10,0.25/20)} 356n {tone*pwr(10,-0.25/20)} 395n {tone*pwr(10,-0.25/20)} 396n {level0})
bemf emf 0 v=2*v(amp)*sin(6.283185307*freq*time)
rsource emf rf_out 50
rload rf_out 0 50
bref emf_ref 0 v=2*v(amp)*sin(6.283185307*freq*time)
rsource_ref emf_ref rf_ref 50
rload_ref rf_ref 0 50

* control pins through kit buffers
vtap tap_src 0 pwl(0 {vdd} 395n {vdd} 395.1n 0)
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
vsa sa_src 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 135n 0 135.1n {vdd} 215n {vdd} 215.1n 0)
vsb sb_src 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 160n 0 160.1n {vdd} 265n {vdd} 265.1n 0)
vlatch latch_src 0 0
xbuf_tap tap_src 0 0 vdd vdd att_tap sky130_fd_sc_hd__buf_2
xbuf_en en_src 0 0 vdd vdd det_en sky130_fd_sc_hd__buf_2
xbuf_sa sa_src 0 0 vdd vdd sample_a sky130_fd_sc_hd__buf_2
xbuf_sb sb_src 0 0 vdd vdd sample_b sky130_fd_sc_hd__buf_2
xbuf_latch latch_src 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2

* detector path, the comparator held in reset as the holds' load
xtap rf_out det_in att_tap vdd 0 tap_atten
xdet det_in v_det ib_det det_en vdd 0 envelope_det
xsh v_det hold_a hold_b sample_a sample_b vdd 0 sample_hold
xcmp hold_a hold_b latch cmp vdd 0 comparator

.option reltol=1e-4
.control
set num_threads=1
save v(det_in) v(rf_out) v(rf_ref) v(v_det) v(hold_a) v(hold_b)
tran 10p 426n 0 20p

let w = 6.283185307*915e6
let tp = 1/915e6
let span = 18*tp
let ok = 1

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

* tap state 1 at the tone, state 0 at the 0 dBm level
let t1 = 115n
let t2 = t1 + span
let t3 = 405n
let t4 = t3 + span
meas tran is_det integ s_det from=$&t1 to=$&t2
meas tran ic_det integ c_det from=$&t1 to=$&t2
meas tran is_rf integ s_rf from=$&t1 to=$&t2
meas tran ic_rf integ c_rf from=$&t1 to=$&t2
meas tran is_ref integ s_ref from=$&t1 to=$&t2
meas tran ic_ref integ c_ref from=$&t1 to=$&t2
meas tran js_det integ s_det from=$&t3 to=$&t4
meas tran jc_det integ c_det from=$&t3 to=$&t4
meas tran js_rf integ s_rf from=$&t3 to=$&t4
meas tran jc_rf integ c_rf from=$&t3 to=$&t4
let det1 = 2/span*sqrt(is_det^2 + ic_det^2)
let rf1 = 2/span*sqrt(is_rf^2 + ic_rf^2)
let ref1 = 2/span*sqrt(is_ref^2 + ic_ref^2)
let det0 = 2/span*sqrt(js_det^2 + jc_det^2)
let rf0 = 2/span*sqrt(js_rf^2 + jc_rf^2)
let tap_step = 20*log10((det0/rf0)/(det1/rf1))
let tap_loading = 20*log10(rf1/ref1)

* slope at the tone level, from 0.5 dB of amplitude around it
meas tran v_mid avg v(v_det) from=$&t1 to=$&t2
let t5 = 335n
let t6 = t5 + span
let t7 = 375n
let t8 = t7 + span
meas tran v_high avg v(v_det) from=$&t5 to=$&t6
meas tran v_low avg v(v_det) from=$&t7 to=$&t8
let slope = abs(v_low - v_high)/0.5*1000

* detector settling after a 6 dB amplitude step at 70 ns
* each reading is a one-period mean, which removes every carrier harmonic
let t9 = 70n - 20*tp
meas tran v_before avg v(v_det) from=$&t9 to=70n
let band = 0.001*abs(v_mid - v_before)
let settle_end = 70n
let k = 0
while k < 44
  let ta = 70n + k*tp
  let tb = ta + tp
  meas tran v_period avg v(v_det) from=$&ta to=$&tb
  if abs(v_period - v_mid) > band
    let settle_end = tb
  end
  let k = k + 1
end
let settle = (settle_end - 70n)*1e9

* acquisition of each hold from the half-level value
let t10 = 190n
let t11 = t10 + span
meas tran hold_a_final avg v(hold_a) from=$&t10 to=$&t11
meas tran hold_b_final avg v(hold_b) from=$&t10 to=$&t11
meas tran hold_a_start avg v(hold_a) from=100n to=134n
meas tran hold_b_start avg v(hold_b) from=100n to=159n
let band_a = 0.001*abs(hold_a_final - hold_a_start)
let band_b = 0.001*abs(hold_b_final - hold_b_start)
let acquire_a_end = 135n
let acquire_b_end = 160n
let k = 0
while k < 22
  let ta = 135n + k*tp
  let tb = ta + tp
  meas tran va_period avg v(hold_a) from=$&ta to=$&tb
  if abs(va_period - hold_a_final) > band_a
    let acquire_a_end = tb
  end
  let ta = 160n + k*tp
  let tb = ta + tp
  meas tran vb_period avg v(hold_b) from=$&ta to=$&tb
  if abs(vb_period - hold_b_final) > band_b
    let acquire_b_end = tb
  end
  let k = k + 1
end
let acquire_a = (acquire_a_end - 135n)*1e9
let acquire_b = (acquire_b_end - 160n)*1e9

* ripple at each hold while it tracks
meas tran is1_a integ s1_a from=$&t10 to=$&t11
meas tran ic1_a integ c1_a from=$&t10 to=$&t11
meas tran is2_a integ s2_a from=$&t10 to=$&t11
meas tran ic2_a integ c2_a from=$&t10 to=$&t11
meas tran is1_b integ s1_b from=$&t10 to=$&t11
meas tran ic1_b integ c1_b from=$&t10 to=$&t11
meas tran is2_b integ s2_b from=$&t10 to=$&t11
meas tran ic2_b integ c2_b from=$&t10 to=$&t11
let ripple1_a = 2/span*sqrt(is1_a^2 + ic1_a^2)*1000
let ripple2_a = 2/span*sqrt(is2_a^2 + ic2_a^2)*1000
let ripple1_b = 2/span*sqrt(is1_b^2 + ic1_b^2)*1000
let ripple2_b = 2/span*sqrt(is2_b^2 + ic2_b^2)*1000

* pedestals, two periods before and after each hold opens
let tpa = 215n
let tpb = 265n
let ta = tpa - 2*tp
let tb = tpa + 3n
let tc = tb + 2*tp
meas tran a_track avg v(hold_a) from=$&ta to=$&tpa
meas tran a_held avg v(hold_a) from=$&tb to=$&tc
let ta = tpb - 2*tp
let tb = tpb + 3n
let tc = tb + 2*tp
meas tran b_track avg v(hold_b) from=$&ta to=$&tpb
meas tran b_held avg v(hold_b) from=$&tb to=$&tc
let pedestal_a = (a_held - a_track)*1000
let pedestal_b = (b_held - b_track)*1000
let pedestal_diff = pedestal_a - pedestal_b

* droop up to 315 ns
let ta = 315n - 2*tp
meas tran a_late avg v(hold_a) from=$&ta to=315n
meas tran b_late avg v(hold_b) from=$&ta to=315n
let droop_a = (a_late - a_held)*1000
let droop_b = (b_late - b_held)*1000

echo "slope_mv_db = $&slope"
echo "vdet_v = $&v_mid"
echo "ripple_f1_a_mv = $&ripple1_a"
echo "ripple_f2_a_mv = $&ripple2_a"
echo "ripple_f1_b_mv = $&ripple1_b"
echo "ripple_f2_b_mv = $&ripple2_b"
* a reading still outside its band at the end of its window is left unmeasured
if settle_end < 70n + 43.5*tp
  echo "settle_ns = $&settle"
else
  echo "detector not settled within its window"
end
if acquire_a_end < 135n + 21.5*tp
  echo "acquire_a_ns = $&acquire_a"
else
  echo "hold a not acquired within its window"
end
if acquire_b_end < 160n + 21.5*tp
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
.endc
.end
