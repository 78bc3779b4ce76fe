vb1 settling at power-up and after bias code steps, with the real RF bias network as load
.include $ROOT/spice/passives.spice
.include $ROOT/spice/erdrive.spice

* supplies ramp in 20 ns, as in the whole-circuit bench
vvdd vdd_source 0 pwl(0 0 20n {vdd})
rvdd vdd_source vdd 0.1
vvpa vpa_source 0 pwl(0 0 20n {vpa})
rvpa vpa_source vpa 0.1
vvss vss 0 0
iiref vdd iref 10u
rsource_p rf_inp 0 50
rsource_n rf_inn 0 50
xdut rf_inp rf_inn rf_out iref code4 code3 code2 code1 code0 att_in att_tap
+ sample_a sample_b latch det_en band cmp vdd vpa vss erdrive
rload rf_out 0 50

* code 8 from power-up, 4 at 500 ns, 1 at 900 ns and 0 at 1300 ns, with 0.2 ns edges.
* Each final value is taken 400 ns after its step.
vcode4 code4_b 0 0
vcode3 code3_b 0 pwl(0 0 20n {vdd} 500n {vdd} 500.2n 0)
vcode2 code2_b 0 pwl(0 0 500n 0 500.2n {vdd} 900n {vdd} 900.2n 0)
vcode1 code1_b 0 0
vcode0 code0_b 0 pwl(0 0 900n 0 900.2n {vdd} 1300n {vdd} 1300.2n 0)
xbuffer_code4 code4_b vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuffer_code3 code3_b vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuffer_code2 code2_b vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuffer_code1 code1_b vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuffer_code0 code0_b vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuffer_att_in vss vss vss vdd vdd att_in sky130_fd_sc_hd__buf_2
xbuffer_att_tap vss vss vss vdd vdd att_tap sky130_fd_sc_hd__buf_2
xbuffer_sample_a vss vss vss vdd vdd sample_a sky130_fd_sc_hd__buf_2
xbuffer_sample_b vss vss vss vdd vdd sample_b sky130_fd_sc_hd__buf_2
xbuffer_latch vss vss vss vdd vdd latch sky130_fd_sc_hd__buf_2
xbuffer_det_en vss vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2
vband band_source 0 {vdd*band_select}
xbuffer_band band_source vss vss vdd vdd band sky130_fd_sc_hd__buf_2

.save v(xdut.vb1) v(xdut.vcas) v(xdut.vb2)
* The largest step is 0.0915 of a carrier period, 0.1 ns at 915 MHz. There is no tone, but the
* band's coils and their resonances on vb1 and vb2 scale with the period.
.tran {0.0915/carrier} 1700n 0 {0.0915/carrier}

.control
set num_threads=1
run
* 0.05 mV of vb1 is 0.01 dB of gain at a gm/I of 23 /V, and less where gm/I is lower
let tolerance = 5e-5
* the cascode and stack biases move the gain far less, so 1 mV is held for them
let loose = 1e-3
meas tran final_8 find v(xdut.vb1) at=499n
meas tran final_4 find v(xdut.vb1) at=899n
meas tran final_0 find v(xdut.vb1) at=1699n
meas tran start_1 find v(xdut.vb1) at=1299n
meas tran final_vcas find v(xdut.vcas) at=499n
meas tran final_vb2 find v(xdut.vb2) at=499n

* power-up, from the end of the supply ramp
let error_8 = abs(v(xdut.vb1) - final_8)
let error_vcas = abs(v(xdut.vcas) - final_vcas)
let error_vb2 = abs(v(xdut.vb2) - final_vb2)
meas tran last_vb1 when error_8=tolerance fall=last from=20n to=499n
meas tran last_vcas when error_vcas=loose fall=last from=20n to=499n
meas tran last_vb2 when error_vb2=loose fall=last from=20n to=499n
let startup = last_vb1
if last_vcas > startup
  let startup = last_vcas
end
if last_vb2 > startup
  let startup = last_vb2
end
let startup_ns = (startup - 20n)*1e9

* code steps
let error_4 = abs(v(xdut.vb1) - final_4)
let error_0 = abs(v(xdut.vb1) - final_0)
meas tran last_4 when error_4=tolerance fall=last from=500n to=899n
meas tran last_0 when error_0=tolerance fall=last from=1300n to=1699n
let settle_8to4_ns = (last_4 - 500n)*1e9
let settle_1to0_ns = (last_0 - 1300n)*1e9
let step_8to4_mv = (final_8 - final_4)*1e3
let step_1to0_mv = (start_1 - final_0)*1e3
echo "startup_ns = $&startup_ns"
echo "settle_8to4_ns = $&settle_8to4_ns"
echo "settle_1to0_ns = $&settle_1to0_ns"
echo "step_8to4_mv = $&step_8to4_mv"
echo "step_1to0_mv = $&step_1to0_mv"
.endc
.end
