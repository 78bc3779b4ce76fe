vb1 loop gain, broken at the replica gate, at codes 0, 16 and 31
.include $ROOT/spice/passives.spice

vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
vvss vss 0 0
iiref vdd iref 10u
rsource_p rf_inp 0 50
rsource_n rf_inn 0 50
rload rf_out 0 50

* the transmit path and its bias as in erdrive, with the band's passives and the probe between
* vb1 and the replica gate.
* The gate is a high impedance against vb1's 1/gm, so a series voltage probe alone gives the loop gain.
xatt rf_inp rf_inn ap an att_in vdd vss input_atten
xdriver ap an gp gn dp dn vb1 vcas vss driver
xgate_coil_p gp vb1 coil l={gate_coil}
xgate_coil_n gn vb1 coil l={gate_coil}
xinterstage dp vdd dn sec vb2 transformer lp={interstage_primary} ls={interstage_secondary}
+ k={interstage_coupling} cp={interstage_primary_cap} cs={interstage_secondary_cap}
xstack sec drain vb2 ib_stack vpa vss output_stack
xmatch drain rf_out vpa output_match
xdac iref code4 code3 code2 code1 code0 vb1 replica_gate vcas ib_stack ib_det vdd vpa vss bias_dac
vprobe replica_gate vb1 dc 0 ac 1
* the detector's bias input as its load
rdet ib_det vss 50k

* controls through kit buffers
vcode4 code4_b 0 0
vcode3 code3_b 0 0
vcode2 code2_b 0 0
vcode1 code1_b 0 0
vcode0 code0_b 0 0
xbuffer_code4 code4_b vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuffer_code3 code3_b vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuffer_code2 code2_b vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuffer_code1 code1_b vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuffer_code0 code0_b vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuffer_att_in vss vss vss vdd vdd att_in sky130_fd_sc_hd__buf_2

.control
set num_threads=1
let high = @vvdd[dc]
let margin_min = 360
let gain_min = 1e9
foreach code 0 16 31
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
  ac dec 40 100k 20g
  * the probe adds its 1 V to vb1, so the loop returns -T at vb1
  let loop = -v(vb1)/v(replica_gate)
  let magnitude = abs(loop)
  let low_gain = magnitude[0]
  meas ac unity when magnitude=1 fall=1
  let phase = 180*cph(loop)/pi
  meas ac phase_at_unity find phase at=unity
  let margin = 180 + phase_at_unity
  echo "code $code: low-frequency loop gain $&low_gain, unity at $&unity Hz, phase margin $&margin deg"
  if margin < margin_min
    let margin_min = margin
  end
  if low_gain < gain_min
    let gain_min = low_gain
  end
  setplot const
  destroy all
end
echo "phase_margin_deg = $&margin_min"
echo "loop_gain_low = $&gain_min"
.endc
.end
