net conductance at the drains' resonances from 1 to 12 GHz, at codes 0, 16 and 31
.include $ROOT/spice/passives.spice

vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
vvss vss 0 0
iiref vdd iref 10u
rsource_p rf_inp 0 50
rsource_n rf_inn 0 50
rload rf_out 0 50

* The blocks of erdrive with the driver's drains parted from the primary, each side held by its own
* sources, so one run gives the admittance of the driver and that of the interstage it drives.
* The driver shows negative conductance above about 1.3 GHz, which the S-parameters at the pads
* cannot show while the primary's leakage resonance sits inside the loop.
xatt rf_inp rf_inn ap an att_in vdd vss input_atten
xdriver ap an gp gn driver_p driver_n vb1 vcas vss driver
xgate_coil_p gp vb1 coil l={gate_coil}
xgate_coil_n gn vb1 coil l={gate_coil}
vdriver_p driver_p vdd dc 0 ac 0.5
vdriver_n driver_n vdd dc 0 ac -0.5
vprimary_p primary_p vdd dc 0 ac 0.5
vprimary_n primary_n vdd dc 0 ac -0.5
xinterstage primary_p vdd primary_n sec vb2 transformer lp={interstage_primary}
+ ls={interstage_secondary} k={interstage_coupling} cp={interstage_primary_cap}
+ cs={interstage_secondary_cap}
xstack sec drain vb2 ib_stack vpa vss output_stack
xmatch drain rf_out vpa output_match

xdac iref code4 code3 code2 code1 code0 vb1 vb1 vcas ib_stack ib_det vdd vpa vss bias_dac
xtap rf_out det_in att_tap vdd vss tap_atten
xdetector det_in v_det ib_det det_en band vdd vss envelope_det
xhold v_det hold_a hold_b sample_a sample_b vdd vss sample_hold
xcompare hold_a hold_b latch cmp vdd vss comparator

* controls through kit buffers, at the values the logic leaves after done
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
xbuffer_att_tap vss vss vss vdd vdd att_tap sky130_fd_sc_hd__buf_2
xbuffer_sample_a vss vss vss vdd vdd sample_a sky130_fd_sc_hd__buf_2
xbuffer_sample_b vss vss vss vdd vdd sample_b sky130_fd_sc_hd__buf_2
xbuffer_latch vss vss vss vdd vdd latch sky130_fd_sc_hd__buf_2
xbuffer_det_en vss vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2
vband band_source 0 {vdd*band_select}
xbuffer_band band_source vss vss vdd vdd band sky130_fd_sc_hd__buf_2

.control
set num_threads=1
let high = @vvdd[dc]
* the figures pass between the runs' plots as shell variables
set lowest = 1e9
set resonances = 0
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
  ac dec 400 1e9 12e9

  * net admittance of driver and interstage, differential
  let driver = -(i(vdriver_p) - i(vdriver_n))/2
  let load = -(i(vprimary_p) - i(vprimary_n))/2
  let conductance = real(driver + load)*1000
  let susceptance = imag(driver + load)
  let points = length(susceptance)
  let lowest_here = $lowest
  let found = $resonances

  * parallel resonances, where the net susceptance rises through zero
  let k = 1
  while k < points
    if susceptance[k-1] < 0
      if susceptance[k] >= 0
        let share = -susceptance[k-1]/(susceptance[k] - susceptance[k-1])
        let net = conductance[k-1] + share*(conductance[k] - conductance[k-1])
        let at = real(frequency[k-1])/1e9
        echo "code $code: resonance near $&at GHz, net conductance $&net mS"
        let found = found + 1
        if net < lowest_here
          let lowest_here = net
        end
      end
    end
    let k = k + 1
  end
  set lowest = "$&lowest_here"
  set resonances = "$&found"
  setplot const
  destroy all
end

* without a resonance the bench cannot judge the damping, so it prints no figure
if $resonances > 0
  echo "net_conductance_ms = $lowest"
else
  echo "no resonance of the drains between 1 and 12 GHz"
end
.endc
.end
