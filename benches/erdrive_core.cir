* supplies ramp in 20 ns behind their own resistance
* A transient starts from the pwl value at time zero, while .op and .ac take the dc value.
vvdd vdd_source 0 dc {vdd} pwl(0 0 20n {vdd})
rvdd vdd_source vdd 0.1
vvpa vpa_source 0 dc {vpa} pwl(0 0 20n {vpa})
rvpa vpa_source vpa 0.1
vvss vss 0 0
iiref vdd iref 10u

* tone source, 50 ohm a side unless a bench models a mismatched source
rsource_p tone_p rf_inp {source_ohm}
rsource_n tone_n rf_inn {source_ohm}

xdut rf_inp rf_inn rf_out iref code4 code3 code2 code1 code0 att_in att_tap
+ sample_a sample_b latch det_en band cmp vdd vpa vss erdrive
rload rf_out 0 50

* band pin, static, from the band file through a kit buffer
vband band_source 0 {vdd*band_select}
xbuffer_band band_source vss vss vdd vdd band sky130_fd_sc_hd__buf_2
