vb1 settling after bias code steps with the real RF bias network as load
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/passives.spice
.include $ROOT/spice/erdrive.spice

vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
vvss vss 0 0
iiref vdd iref 10u
rsource_p rf_inp 0 50
rsource_n rf_inn 0 50
xdut rf_inp rf_inn rf_out iref code4 code3 code2 code1 code0 att_in att_tap
+ sample_a sample_b latch det_en cmp vdd vpa vss erdrive
rload rf_out 0 50

* code 8, then 4 at 300 ns, 1 at 400 ns and 0 at 500 ns, with 0.2 ns edges
vcode4 code4_b 0 0
vcode3 code3_b 0 pwl(0 {vdd} 300n {vdd} 300.2n 0)
vcode2 code2_b 0 pwl(0 0 300n 0 300.2n {vdd} 400n {vdd} 400.2n 0)
vcode1 code1_b 0 0
vcode0 code0_b 0 pwl(0 0 400n 0 400.2n {vdd} 500n {vdd} 500.2n 0)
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

.save v(xdut.vb1)
.tran 0.1n 600n 0 0.1n

.control
set num_threads=1
run
* 0.1 mV of vb1 is about 0.01 dB of gain at the low codes
let tolerance = 1e-4
meas tran final_4 find v(xdut.vb1) at=399n
meas tran final_0 find v(xdut.vb1) at=599n
meas tran start_8 find v(xdut.vb1) at=299n
meas tran start_1 find v(xdut.vb1) at=499n
let error_4 = abs(v(xdut.vb1) - final_4)
let error_0 = abs(v(xdut.vb1) - final_0)
meas tran last_4 when error_4=tolerance fall=last from=300n to=399n
meas tran last_0 when error_0=tolerance fall=last from=500n to=599n
let settle_8to4_ns = (last_4 - 300n)*1e9
let settle_1to0_ns = (last_0 - 500n)*1e9
let step_8to4_mv = (start_8 - final_4)*1e3
let step_1to0_mv = (start_1 - final_0)*1e3
echo "settle_8to4_ns = $&settle_8to4_ns"
echo "settle_1to0_ns = $&settle_1to0_ns"
echo "step_8to4_mv = $&step_8to4_mv"
echo "step_1to0_mv = $&step_1to0_mv"
.endc
.end
