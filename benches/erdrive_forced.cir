* pins held by bench sources through kit buffers at the values the logic leaves after done
xbuffer_det_en vss vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2
xbuffer_latch vss vss vss vdd vdd latch sky130_fd_sc_hd__buf_2
xbuffer_sample_b vss vss vss vdd vdd sample_b sky130_fd_sc_hd__buf_2
xbuffer_sample_a vss vss vss vdd vdd sample_a sky130_fd_sc_hd__buf_2
xbuffer_att_tap vss vss vss vdd vdd att_tap sky130_fd_sc_hd__buf_2
* the input attenuator switches to 6.02 dB at att_in_at, by default long after the run ends
vatt_in att_in_b 0 pwl(0 0 {att_in_at} 0 {att_in_at+0.1n} {vdd})
xbuffer_att_in att_in_b vss vss vdd vdd att_in sky130_fd_sc_hd__buf_2
vcode4 code4_b 0 {vdd*code4_bit}
vcode3 code3_b 0 {vdd*code3_bit}
vcode2 code2_b 0 {vdd*code2_bit}
vcode1 code1_b 0 {vdd*code1_bit}
vcode0 code0_b 0 {vdd*code0_bit}
xbuffer_code4 code4_b vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuffer_code3 code3_b vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuffer_code2 code2_b vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuffer_code1 code1_b vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuffer_code0 code0_b vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
