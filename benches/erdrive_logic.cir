* 20 MHz clock and reset, each through 50 ohm into a kit buffer
vclock clock_source 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
rclock clock_source clock_pad 50
xclock_buffer clock_pad vss vss vdd vdd clock_in sky130_fd_sc_hd__buf_2
vreset reset_source 0 pwl(0 0 {release} 0 {release+1n} {vdd})
rreset reset_source reset_pad 50
xreset_buffer reset_pad vss vss vdd vdd reset_in sky130_fd_sc_hd__buf_2

* calibration logic between bridges
aclock_bridge [cmp reset_in clock_in] [cmp_d reset_d clock_d] logic_input
.model logic_input adc_bridge(in_low=0.6 in_high=1.2 rise_delay=10p fall_delay=10p)
alogic [cmp_d reset_d clock_d] [code_at_limit_d done_d det_en_d latch_d sample_b_d sample_a_d
+ att_tap_d att_in_d code4_d code3_d code2_d code1_d code0_d] cal_logic
aout_bridge [code_at_limit_d done_d det_en_d latch_d sample_b_d sample_a_d att_tap_d att_in_d
+ code4_d code3_d code2_d code1_d code0_d] [code_at_limit_b done_b det_en_b latch_b sample_b_b
+ sample_a_b att_tap_b att_in_b code4_b code3_b code2_b code1_b code0_b] logic_output
.model logic_output dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

* every logic output reaches its pin through a kit buffer
xbuffer_code_at_limit code_at_limit_b vss vss vdd vdd code_at_limit sky130_fd_sc_hd__buf_2
xbuffer_done done_b vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xbuffer_det_en det_en_b vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2
xbuffer_latch latch_b vss vss vdd vdd latch sky130_fd_sc_hd__buf_2
xbuffer_sample_b sample_b_b vss vss vdd vdd sample_b sky130_fd_sc_hd__buf_2
xbuffer_sample_a sample_a_b vss vss vdd vdd sample_a sky130_fd_sc_hd__buf_2
xbuffer_att_tap att_tap_b vss vss vdd vdd att_tap sky130_fd_sc_hd__buf_2
xbuffer_att_in att_in_b vss vss vdd vdd att_in sky130_fd_sc_hd__buf_2
xbuffer_code4 code4_b vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuffer_code3 code3_b vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuffer_code2 code2_b vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuffer_code1 code1_b vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuffer_code0 code0_b vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2

