.subckt erdrive rf_inp rf_inn rf_out iref code4 code3 code2 code1 code0 att_in att_tap
+ sample_a sample_b latch det_en band cmp vdd vpa vss

* transmit path
xatt rf_inp rf_inn ap an att_in vdd vss input_atten
xdriver ap an gp gn dp dn vb1 vcas vss driver
xgate_coil_p gp vb1 coil l={gate_coil}
xgate_coil_n gn vb1 coil l={gate_coil}
xinterstage dp vdd dn sec vb2 transformer lp={interstage_primary} ls={interstage_secondary}
+ k={interstage_coupling} cp={interstage_primary_cap} cs={interstage_secondary_cap}
xstack sec drain vb2 ib_stack vpa vss output_stack
xmatch drain rf_out vpa output_match

* bias
xdac iref code4 code3 code2 code1 code0 vb1 vb1 vcas ib_stack ib_det vdd vpa vss bias_dac

* detector path
xtap rf_out det_in att_tap vdd vss tap_atten
xdetector det_in v_det ib_det det_en band vdd vss envelope_det
xhold v_det hold_a hold_b sample_a sample_b vdd vss sample_hold
xcompare hold_a hold_b latch cmp vdd vss comparator

.ends erdrive
