erdrive stability over every bias code and both input attenuator states
.include $ROOT/spice/passives.spice
.include $ROOT/spice/erdrive.spice

vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
vvss vss 0 0
iiref vdd iref 10u

* port 1 is 100 ohm differential through an ideal bench balun
vport1 port1 0 dc 0 ac 1 portnum 1 z0 100
ebalun_p balun_p 0 port1 0 0.5
vsense_p balun_p rf_inp 0
ebalun_n balun_n 0 port1 0 -0.5
vsense_n balun_n rf_inn 0
fbalun_p port1 0 vsense_p 0.5
fbalun_n port1 0 vsense_n -0.5
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

xdut rf_inp rf_inn rf_out iref code4 code3 code2 code1 code0 att_in att_tap
+ sample_a sample_b latch det_en band cmp vdd vpa vss erdrive

* controls through kit buffers, at the values the logic leaves after done
vcode4 code4_b 0 0
vcode3 code3_b 0 0
vcode2 code2_b 0 0
vcode1 code1_b 0 0
vcode0 code0_b 0 0
vatt att_in_b 0 0
xbuffer_code4 code4_b vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuffer_code3 code3_b vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuffer_code2 code2_b vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuffer_code1 code1_b vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuffer_code0 code0_b vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuffer_att_in att_in_b vss vss vdd vdd att_in sky130_fd_sc_hd__buf_2
xbuffer_att_tap vss vss vss vdd vdd att_tap sky130_fd_sc_hd__buf_2
xbuffer_sample_a vss vss vss vdd vdd sample_a sky130_fd_sc_hd__buf_2
xbuffer_sample_b vss vss vss vdd vdd sample_b sky130_fd_sc_hd__buf_2
xbuffer_latch vss vss vss vdd vdd latch sky130_fd_sc_hd__buf_2
xbuffer_det_en vss vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2
vband band_source 0 {vdd*band_select}
xbuffer_band band_source vss vss vdd vdd band sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let high = @vvdd[dc]
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let value = $code
  let level4 = high*floor(value/16)
  let level3 = high*(floor(value/8) - 2*floor(value/16))
  let level2 = high*(floor(value/4) - 2*floor(value/8))
  let level1 = high*(floor(value/2) - 2*floor(value/4))
  let level0 = high*(value - 2*floor(value/2))
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  foreach state 0 1
    let level_att = high*$state
    alter vatt dc = $&level_att
    sp dec 25 10e6 6.4e9
    let s11_re = real(S_1_1)
    let s11_im = imag(S_1_1)
    let s12_re = real(S_1_2)
    let s12_im = imag(S_1_2)
    let s21_re = real(S_2_1)
    let s21_im = imag(S_2_1)
    let s22_re = real(S_2_2)
    let s22_im = imag(S_2_2)
    wrdata sparameters-{$code}-{$state}.data s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im
    setplot const
    destroy all
  end
end
.endc
.end
