input attenuator block bench
.include $ROOT/spice/passives.spice

vvdd vdd 0 {vdd}

* control: low for the 0 dB window, high for the 6.02 dB window
vctl ctl 0 pwl(0 0 100n 0 100.1n {vdd})
xbuf ctl 0 0 vdd vdd att_in sky130_fd_sc_hd__buf_2

* tone at -10 dBm available per side from a 50 ohm source
vsp srcp 0 sin(0 0.2 915e6)
vsn srcn 0 sin(0 -0.2 915e6)
rsp srcp rf_inp 50
rsn srcn rf_inn 50
xdut rf_inp rf_inn ap an att_in vdd 0 input_atten

* the pad's load is the driver's own input
xdriver ap an gp gn dp dn vb1 0 driver
* 15 nH tunes out the coupling caps and the pad's pin capacitance as well as the gate
xgate_coil_p gp vb1 coil l=15n
xgate_coil_n gn vb1 coil l=15n
* stand-in for the transformer primary
rdp dp vdd 500
rdn dn vdd 500
* stand-in for the bias DAC follower at the calibrated code
vbias bias 0 0.6
rbias bias vb1 30

.control
set num_threads=1
let f0 = 915e6
let w0 = 2*pi*f0
* 160 points a cycle, at 40 the step read 0.01 dB low
let dt = 1/(f0*160)
save srcp srcn rf_inp rf_inn ap an
tran $&dt 200n 0 $&dt
linearize srcp srcn rf_inp rf_inn ap an
let c = cos(w0*time)
let s = sin(w0*time)
let vout = v(ap) - v(an)
let vsrc = v(srcp) - v(srcn)
let vin = v(rf_inp) - v(rf_inn)

* 0 dB window, then 6.02 dB window, 40 whole cycles each
let t0 = vector(2)
let t0[0] = 55n
let t0[1] = 155n
let amp = vector(2)
let rl = vector(2)
let k = 0
while k < 2
  let ts = t0[k]
  let i0 = floor(ts/dt + 0.5)
  let i1 = i0 + 40*160 - 1
  let oc = 2*mean(vout[$&i0,$&i1]*c[$&i0,$&i1])
  let os = 2*mean(vout[$&i0,$&i1]*s[$&i0,$&i1])
  let sc = 2*mean(vsrc[$&i0,$&i1]*c[$&i0,$&i1])
  let ss = 2*mean(vsrc[$&i0,$&i1]*s[$&i0,$&i1])
  let ic = 2*mean(vin[$&i0,$&i1]*c[$&i0,$&i1])
  let is = 2*mean(vin[$&i0,$&i1]*s[$&i0,$&i1])
  let amp[k] = sqrt(oc^2 + os^2)
  * input impedance per side from the source and pin phasors
  let vs = sc - j(ss)
  let vi = ic - j(is)
  let zin = 100*vi/(vs - vi)/2
  let gam = (zin - 50)/(zin + 50)
  let rlk = -20*log10(abs(gam))
  let rl[k] = real(rlk)
  let k = k + 1
end

let step = 20*log10(amp[0]/amp[1])
let loss0 = 20*log10(0.2/amp[0])
let rl0 = rl[0]
let rl6 = rl[1]
echo "step_db = $&step"
echo "loss0_db = $&loss0"
echo "rl0_db = $&rl0"
echo "rl6_db = $&rl6"
.endc
.end
