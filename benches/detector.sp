detector path trial: gain error at which the comparator flips
.param vdd=1.8 vpa=3.3
.param tone=0.631 level0=0.316 freq=915e6 error=0

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/tap_atten.spice
.include $ROOT/spice/envelope_det.spice
.include $ROOT/spice/sample_hold.spice
.include $ROOT/spice/comparator.spice

* supplies and detector bias
vdd vdd 0 {vdd}
* bias_dac mirror output, 10 uA with its compliance up to vdd
bib vdd ib_det i=10u*tanh(max(v(vdd,ib_det),0)/0.1)

* output tone from the 50 ohm match, the 0 dBm level in cycle A and +6 dBm plus the error in cycle B
vamp amp 0 pwl(0 {level0} 100n {level0} 101n {tone*pwr(10,error/20)} 150n {tone*pwr(10,error/20)} 151n {level0})
bemf emf 0 v=2*v(amp)*sin(6.283185307*freq*time)
rsource emf rf_out 50
rload rf_out 0 50

* control pins through kit buffers with the logic's timing
* start-up until 50 ns with both holds tracking, A from 50 ns, B from 100 ns, C from 150 ns.
* sample_b falls and latch rises on the same edge at 150 ns.
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
vtap tap_src 0 pwl(0 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0)
vsa sa_src 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 100n {vdd} 100.1n 0)
vsb sb_src 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0)
vlatch latch_src 0 pwl(0 0 150n 0 150.1n {vdd} 175n {vdd} 175.1n 0)
xbuf_en en_src 0 0 vdd vdd det_en sky130_fd_sc_hd__buf_2
xbuf_tap tap_src 0 0 vdd vdd att_tap sky130_fd_sc_hd__buf_2
xbuf_sa sa_src 0 0 vdd vdd sample_a sky130_fd_sc_hd__buf_2
xbuf_sb sb_src 0 0 vdd vdd sample_b sky130_fd_sc_hd__buf_2
xbuf_latch latch_src 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2

xtap rf_out det_in att_tap vdd 0 tap_atten
xdet det_in v_det ib_det det_en vdd 0 envelope_det
xsh v_det hold_a hold_b sample_a sample_b vdd 0 sample_hold
xcmp hold_a hold_b latch cmp vdd 0 comparator
cload cmp 0 5f

.option reltol=5e-4
.control
set num_threads=1
save v(vdd) v(cmp) v(hold_a) v(hold_b)

* binary search of the gain error in cycle B, cmp high means reading b is still the smaller
let low = -0.64
let high = 0.64
let n = 0
while n < 6
  let middle = (low + high)/2
  alterparam error = $&middle
  reset
  tran 20p 175n 0 40p
  meas tran supply find v(vdd) at=1n
  meas tran cmp_trial find v(cmp) at=174.5n
  meas tran held_a find v(hold_a) at=150n
  meas tran held_b find v(hold_b) at=150n
  let held_mv = (held_a - held_b)*1000
  set held_text = "$&held_mv"
  if cmp_trial > 0.5*supply
    let low = middle
  else
    let high = middle
  end
  let n = n + 1
end
let error_db = (low + high)/2

echo "error_db = $&error_db"
echo "search_low_db = $&low"
echo "search_high_db = $&high"
echo "last_held_difference_mv = $held_text"
.endc
.end
