detector path trial: gain error at which the comparator flips, driven by the output stack
.param vdd=1.8 vpa=3.3
.param level1=0 level2=0 level3=0 step1=50n step2=100n tap_rise=50n tap_fall=100n

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/passives.spice
.include $ROOT/spice/bias_dac.spice
.include $ROOT/spice/output_stack.spice
.include $ROOT/spice/tap_atten.spice
.include $ROOT/spice/envelope_det.spice
.include $ROOT/spice/sample_hold.spice
.include $ROOT/spice/comparator.spice

* supplies and bias, code 16
vdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
iiref vdd iref 10u
xdac iref vdd 0 0 0 0 vb1 vb1 vcas ib_stack ib_det vdd vpa 0 bias_dac

* carrier of the band, for the control script
vcarrier carrier_value 0 {carrier}

* output stack and match into 50 ohm, driven at its gate through 25 ohm like the stack bench
* level1 holds to step1, level2 to step2, level3 after
vamp amp 0 pwl(0 {level1} {step1} {level1} {step1+0.5n} {level2} {step2} {level2} {step2+0.5n} {level3})
bdrive emf vb2 v=v(amp)*sin(6.283185307*carrier*time)
vsmall src emf dc 0 ac 1
rsource src sec 25
xstack sec drain vb2 ib_stack vpa 0 output_stack
xmatch drain rf_out vpa output_match
rload rf_out 0 50

* control pins through kit buffers with the logic's timing
* Cycle A runs from 0 to 50 ns with the detector on from the operating point, B from 50 ns
* and C from 100 ns. sample_a falls, sample_b and att_tap rise on the edge at 50 ns, and
* sample_b falls, att_tap falls and latch rises on the edge at 100 ns. hold_b keeps an early,
* unsettled reading through A, so it acquires in B as after a previous trial.
ven en_src 0 {vdd}
vtap tap_src 0 pwl(0 0 {tap_rise} 0 {tap_rise+0.1n} {vdd} {tap_fall} {vdd} {tap_fall+0.1n} 0)
vsa sa_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vsb sb_src 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 50n 0 50.1n {vdd} 100n {vdd} 100.1n 0)
vlatch latch_src 0 pwl(0 0 100n 0 100.1n {vdd})
xbuf_en en_src 0 0 vdd vdd det_en sky130_fd_sc_hd__buf_2
vband band_src 0 {vdd*band_select}
xbuf_band band_src 0 0 vdd vdd band sky130_fd_sc_hd__buf_2
xbuf_tap tap_src 0 0 vdd vdd att_tap sky130_fd_sc_hd__buf_2
xbuf_sa sa_src 0 0 vdd vdd sample_a sky130_fd_sc_hd__buf_2
xbuf_sb sb_src 0 0 vdd vdd sample_b sky130_fd_sc_hd__buf_2
xbuf_latch latch_src 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2

* detector path
xtap rf_out det_in att_tap vdd 0 tap_atten
xdet det_in v_det ib_det det_en band vdd 0 envelope_det
xsh v_det hold_a hold_b sample_a sample_b vdd 0 sample_hold
xcmp hold_a hold_b latch cmp vdd 0 comparator
cload cmp 0 5f

.option reltol=5e-4
.control
set num_threads=1
* vectors made after an analysis belong to its plot, so everything kept is made here first
let f0 = @vcarrier[dc]
let w = 6.283185307*f0
let tp = 1/f0

* largest step 0.0366 of the carrier period, 40 ps at 915 MHz
let max_step = 0.0366*tp
let print_step = max_step/2

* windows in whole carrier periods
* A level step is read over the 9 ns before the next step and a trial's output over the last
* 11 ns of its cycle, each as floor(segment x carrier) periods ending at the segment's end.
* A window left with no whole period prints no figure.
let level_periods = floor(9n*f0)
let trial_periods = floor(11n*f0)
let windows_valid = 1
if level_periods < 1
  let windows_valid = 0
end
if trial_periods < 1
  let windows_valid = 0
end
let target_b = sqrt(2*50*10^0.6*1e-3)
let target_a = target_b/2
let guess_a = 0
let guess_b = 0
let level_b1 = 0
let level_b2 = 0
let drive_a = 0
let drive_b = 0
let x = 0
let level = 0
let stride = 2
let slope = 75
let held_next = 0
let gain_ratio = 1
let e_first = 0
let held_first = 0
let x_first = 0
let direction = 0
let x_next = 0
let unresolved = 0
let x_low = 0
let x_high = 0
let e_low = 0
let e_high = 0
let found_low = 0
let found_high = 0
let width = 1
let n = 0

* the search runs only on whole-period windows
if windows_valid
  * small-signal gain from the drive to rf_out
  save v(rf_out)
  ac lin 1 $&f0 $&f0
  let guess_a = target_a/abs(v(rf_out))
  let guess_b = target_b/abs(v(rf_out))
  destroy all

  * drive levels: the A guess, then the B guess 0.3 dB and 0.9 dB up for the stack's compression
  * each step settles at least 4 ns, then is read up to the next step
  let level_b1 = guess_b*10^(0.3/20)
  let level_b2 = guess_b*10^(0.9/20)
  alterparam level1 = $&guess_a
  alterparam level2 = $&level_b1
  alterparam level3 = $&level_b2
  alterparam step1 = 13n
  alterparam step2 = 26n
  alterparam tap_rise = 13n
  alterparam tap_fall = 40n
  reset
  save v(rf_out)
  tran $&print_step 39n 0 $&max_step
  let s_rf = v(rf_out)*sin(w*time)
  let c_rf = v(rf_out)*cos(w*time)
  let span = level_periods*tp
  let ta = 13n - span
  meas tran is_a integ s_rf from=$&ta to=13n
  meas tran ic_a integ c_rf from=$&ta to=13n
  let ta = 26n - span
  meas tran is_b1 integ s_rf from=$&ta to=26n
  meas tran ic_b1 integ c_rf from=$&ta to=26n
  let ta = 39n - span
  meas tran is_b2 integ s_rf from=$&ta to=39n
  meas tran ic_b2 integ c_rf from=$&ta to=39n
  let out_a = 2/span*sqrt(is_a^2 + ic_a^2)
  let out_b1 = 2/span*sqrt(is_b1^2 + ic_b1^2)
  let out_b2 = 2/span*sqrt(is_b2^2 + ic_b2^2)
  let drive_a = guess_a*target_a/out_a
  * B drive by log-log interpolation between the two B steps
  let power_law = ln(out_b2/out_b1)/ln(level_b2/level_b1)
  let drive_b = level_b1*exp(ln(target_b/out_b1)/power_law)
  destroy all

  * trials of cycles A, B and C at the found levels, with the B drive moved by x dB
  * The gain error of each trial is measured at rf_out, so the two outputs are exactly 6.02 dB
  * apart at zero error whatever the stack's compression. The held difference of each trial
  * places the next one just past the predicted flip until the comparator flips, and the bracket
  * is then halved.
  alterparam level1 = $&drive_a
  alterparam level3 = $&drive_a
  alterparam step1 = 50n
  alterparam step2 = 100n
  alterparam tap_rise = 50n
  alterparam tap_fall = 100n
  while n < 6
    if width > 0.021
      let level = drive_b*10^(x/20)
      alterparam level2 = $&level
      reset
      save v(vdd) v(cmp) v(hold_a) v(hold_b) v(rf_out) v(xcmp.out_a) v(xcmp.out_b)
      tran $&print_step 125n 0 $&max_step
      let s_rf = v(rf_out)*sin(w*time)
      let c_rf = v(rf_out)*cos(w*time)
      let span = trial_periods*tp
      let ta = 50n - span
      meas tran is_a integ s_rf from=$&ta to=50n
      meas tran ic_a integ c_rf from=$&ta to=50n
      let ta = 100n - span
      meas tran is_b integ s_rf from=$&ta to=100n
      meas tran ic_b integ c_rf from=$&ta to=100n
      meas tran supply find v(vdd) at=1n
      meas tran cmp_trial find v(cmp) at=124.5n
      meas tran side_a find v(xcmp.out_a) at=124.5n
      meas tran side_b find v(xcmp.out_b) at=124.5n
      meas tran held_a avg v(hold_a) from=98n to=100n
      meas tran held_b avg v(hold_b) from=98n to=100n
      let gain_error = 20*log10(sqrt(is_b^2 + ic_b^2)/sqrt(is_a^2 + ic_a^2)) - 20*log10(2)
      let held_mv = (held_a - held_b)*1000
      echo "trial $&n: drive $&x dB, gain error $&gain_error dB, held difference $&held_mv mV, cmp $&cmp_trial V"
      * a StrongARM that has not resolved leaves cmp at its last state, so such a trial ends the search
      if abs(side_a - side_b) < 0.5*supply
        let unresolved = 1
      end
      * cmp high means the direct reading is still the smaller amplitude, so the flip lies higher
      let direction = -1
      if cmp_trial > 0.5*supply
        let direction = 1
        let x_low = x
        let e_low = gain_error
        let found_low = 1
      else
        let x_high = x
        let e_high = gain_error
        let found_high = 1
      end
      * without a bracket, the next trial aims the held difference stride mV past the last one,
      * first at the slope that a typical detector has, then at the slope that two trials give
      if n = 0
        let e_first = gain_error
        let held_first = held_mv
        let x_first = x
        let held_next = direction*stride
        if direction*(held_next - held_mv) < stride
          let held_next = held_mv + direction*stride
        end
        let x_next = x + (held_next - held_mv)/slope
      else
        let slope = (held_mv - held_first)/(gain_error - e_first)
        let gain_ratio = (gain_error - e_first)/(x - x_first)
        if slope < 30
          let slope = 30
        end
        if slope > 200
          let slope = 200
        end
        if gain_ratio < 0.5
          let gain_ratio = 0.5
        end
        let x_next = x + direction*stride/slope/gain_ratio
        let stride = 2*stride
      end
      destroy all
      if found_low*found_high
        let width = e_high - e_low
        let x = (x_low + x_high)/2
      else
        let x = x_next
      end
      if unresolved
        let width = 1
        let n = 6
      end
    end
    let n = n + 1
  end
end
let error_db = (e_low + e_high)/2
echo "search_low_db = $&e_low"
echo "search_high_db = $&e_high"
* a search that ends without a bracket of 0.02 dB prints no figure, so the row fails
if windows_valid
  if width < 0.021
    echo "error_db = $&error_db"
  else
    echo "the search ended without a flip inside 0.02 dB"
  end
else
  echo "a measurement window holds no whole carrier period, so nothing is measured"
end
.endc
.end
