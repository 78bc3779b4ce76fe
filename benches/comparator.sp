comparator block bench: offset, decision delay and the kickback margin at the corner's reading
.param vdd=1.8 vpa=3.3
.param level=0.45 difference=0 window=25n tone=0.631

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

* detector path at the tone through the tap's 6.02 dB state, which sets the reading level
* The tone is switched off for the comparator trials, so the detector only idles there.
bemf emf 0 v=2*tone*sin(6.283185307*carrier*time)
rsource emf rf_out 50
rload rf_out 0 50
vtap tap_src 0 {vdd}
ven en_src 0 {vdd}
xbuf_tap tap_src 0 0 vdd vdd att_tap sky130_fd_sc_hd__buf_2
xbuf_en en_src 0 0 vdd vdd det_en sky130_fd_sc_hd__buf_2
vband band_src 0 {vdd*band_select}
xbuf_band band_src 0 0 vdd vdd band sky130_fd_sc_hd__buf_2
xtap rf_out det_in att_tap vdd 0 tap_atten
xdet det_in v_det_level ib_det det_en band vdd 0 envelope_det
* the second hold channel that the detector drives
cdet_load v_det_level 0 1p

* reading from the detector's output pole, about 400 ohm
* trial 1 sets cmp low with a 10 mV reading the other way, trial 2 carries the difference
vreading reading 0 pwl(0 {level+0.005} 70n {level+0.005} 70.5n {level-0.005}
+ 170n {level-0.005} 170.5n {level-difference/2} 220n {level-difference/2} 220.5n {level+difference/2})
rfollower reading v_det 400

* control pins through kit buffers, sample_b falling and latch rising on one clock edge
vsa sa_src 0 pwl(0 0 20n 0 20.1n {vdd} 70n {vdd} 70.1n 0 170n 0 170.1n {vdd} 220n {vdd} 220.1n 0)
vsb sb_src 0 pwl(0 0 70n 0 70.1n {vdd} 120n {vdd} 120.1n 0 220n 0 220.1n {vdd} 270n {vdd} 270.1n 0)
vlatch latch_src 0 pwl(0 0 120n 0 120.1n {vdd} 145n {vdd} 145.1n 0 270n 0 270.1n {vdd} {270e-9+window} {vdd} {270.1e-9+window} 0)
xbuf_sa sa_src 0 0 vdd vdd sample_a sky130_fd_sc_hd__buf_2
xbuf_sb sb_src 0 0 vdd vdd sample_b sky130_fd_sc_hd__buf_2
xbuf_latch latch_src 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2

xsh v_det hold_a hold_b sample_a sample_b vdd 0 sample_hold
xcmp hold_a hold_b latch cmp vdd 0 comparator
cload cmp 0 5f

.option reltol=1e-4
.control
set num_threads=1
* vectors made after an analysis belong to its plot, so everything kept is made here first
let reading_level = 0
let low = -0.008
let high = 0.008
let ok = 1
let n = 0
let middle = 0
let offset_found = 0
let overdrive = 0
let level_ok = 1
let f0 = @vcarrier[dc]
let tp = 1/f0

* reading level at the tone, from whole periods of the last 10 ns of a 50 ns transient
* The tone runs here alone, so only this transient caps its step at 0.0366 of the carrier
* period (40 ps at 915 MHz). The trials below carry no tone and keep their steps in time.
let level_periods = floor(10n*f0)
let max_step = 0.0366*tp
let print_step = max_step/2
save v(v_det_level)
tran $&print_step 50n 0 $&max_step
let ta = 50n - level_periods*tp
meas tran level_found avg v(v_det_level) from=$&ta to=50n
let reading_level = level_found
destroy all
if level_periods < 1
  let level_ok = 0
end
if level_ok
  echo "reading_level_v = $&reading_level"
end
alterparam level = $&reading_level
alterparam tone = 0

* offset search in trial 2, cmp high when hold_a is the lower reading
* cmp holds its last state when the StrongARM does not resolve, so each trial also checks
* that the StrongARM outputs have split before latch falls
while n < 8
  let middle = (low + high)/2
  alterparam difference = $&middle
  reset
  save v(vdd) v(cmp) v(xcmp.out_a) v(xcmp.out_b)
  tran 20p 300n 0 100p
  meas tran supply find v(vdd) at=1n
  meas tran cmp_first find v(cmp) at=144n
  meas tran cmp_trial find v(cmp) at=294n
  meas tran a_first find v(xcmp.out_a) at=144n
  meas tran b_first find v(xcmp.out_b) at=144n
  meas tran a_trial find v(xcmp.out_a) at=294n
  meas tran b_trial find v(xcmp.out_b) at=294n
  if cmp_first > 0.5*supply
    let ok = 0
  end
  if abs(a_first - b_first) < 0.5*supply
    let ok = 0
  end
  if abs(a_trial - b_trial) < 0.5*supply
    let ok = 0
  end
  if cmp_trial > 0.5*supply
    let high = middle
  else
    let low = middle
  end
  destroy all
  let n = n + 1
end
let offset_found = (low + high)/2
* an offset at the end of the search range means it ran into a rail
if abs(offset_found) > 0.0079
  let ok = 0
end
let offset_mv = offset_found*1000
let overdrive = offset_found + 0.0005
if level_ok
  echo "offset_mv = $&offset_mv"
  echo "search_valid = $&ok"
end

* decision 0.5 mV beyond the offset, and the margin from sample_b open to evaluation
* latch stays high for 100 ns here so that a late decision is measured rather than lost,
* while the logic registers cmp 25 ns after latch rises
alterparam difference = $&overdrive
alterparam window = 100n
reset
save v(vdd) v(cmp) v(hold_a) v(hold_b) v(latch) v(xsh.track_b) v(xsh.track_b_n) v(xcmp.reset)
tran 20p 380n 0 50p
meas tran supply find v(vdd) at=1n
let half = 0.5*supply
let vtop = 0.9*supply
let vbottom = 0.1*supply
meas tran held_a find v(hold_a) at=269n
meas tran held_b find v(hold_b) at=269n
meas tran t_nfet_open when v(xsh.track_b)=$&vbottom fall=last from=265n to=290n
meas tran t_pfet_open when v(xsh.track_b_n)=$&vtop rise=last from=265n to=290n
meas tran t_evaluate when v(xcmp.reset)=$&vtop fall=1 from=270n to=370n
meas tran t_latch when v(latch)=$&half rise=1 from=270n to=370n
meas tran t_decide when v(cmp)=$&half rise=1 from=270n to=370n
if t_nfet_open > t_pfet_open
  let t_open = t_nfet_open
else
  let t_open = t_pfet_open
end
let margin = (t_evaluate - t_open)*1e9
let decision = (t_decide - t_evaluate)*1e9
let latch_to_cmp = (t_decide - t_latch)*1e9
let latch_delay = (t_evaluate - t_latch)*1e9
let held_mv = (held_b - held_a)*1000

* every figure stands on the reading level, so a level window without a whole period prints none
if level_ok
  echo "held_difference_mv = $&held_mv"
  echo "kickback_margin_ns = $&margin"
  echo "latch_delay_ns = $&latch_delay"
  * the decision figures stand only on a valid offset, so a failed search leaves their rows unmeasured
  if ok
    echo "decision_ns = $&decision"
    echo "latch_to_cmp_ns = $&latch_to_cmp"
  else
    echo "the offset search failed, so no decision is measured"
  end
else
  echo "the level window holds no whole carrier period, so nothing is measured"
end
.endc
.end
