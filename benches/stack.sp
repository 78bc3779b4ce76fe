output stack block bench with the lumped output match
.include $ROOT/spice/passives.spice
.include $ROOT/spice/bias_dac.spice

* supplies and bias
* The match's choke has a supply source of its own, so that its current is the stack's alone.
vvpa vpa 0 {vpa}
vvpa_choke vpa_choke 0 {vpa}
vvdd vdd 0 {vdd}
iiref vdd iref 10u
xbias iref 0 0 0 0 0 vb1 vb1 vcas ib ib_det vdd vpa 0 bias_dac
* the detector bias into a plain load
rdet ib_det 0 50k

* stack and match into 50 ohm
xdut sec drain vb2 ib vpa 0 output_stack
xmatch drain out vpa_choke output_match
rload out 0 50

* drive ladder from vb2 through 25 ohm, 80 ns a step, the first 60 ns undriven
vamp amp 0 pwl(0 0 60n 0 64n 0.02 140n 0.02 144n 0.1 220n 0.1 224n 0.2 300n 0.2 304n 0.3 380n 0.3 384n 0.4 460n 0.4 464n 0.5 540n 0.5 544n 0.6 620n 0.6 624n 0.7 700n 0.7 704n 0.8 780n 0.8 784n 0.9 860n 0.9 864n 1.0 940n 1.0 944n 1.2 1020n 1.2 1024n 1.4 1100n 1.4 1104n 1.7 1180n 1.7 1184n 2.0 1260n 2.0)
bdrive src vb2 v = v(amp)*sin(6.283185307*carrier*time)
vsmall src2 src dc 0 ac 1
rsource src2 sec 25

* match alone, for the drain load
xprobe dprobe oprobe vpa_choke output_match
rprobe oprobe 0 50
iprobe 0 dprobe dc 0 ac 1

vcarrier carrier_value 0 {carrier}

.control
set num_threads=1
let f0 = @vcarrier[dc]
let w0 = 2*pi*f0

* small signal at the carrier
save sec src2 dprobe
ac lin 1 $&f0 $&f0
let yin = (v(src2)-v(sec))/25/v(sec)
let cin = imag(yin)/w0
let rin = 1/real(yin)
let rl = 1/real(1/v(dprobe))
let cinf = real(cin)*1e15
let rlo = real(rl)
let rino = real(rin)
echo "cin_ff = $&cinf"
echo "rin_ohm = $&rino"
echo "rl_ohm = $&rlo"
destroy all

* Each window holds the whole periods that fit between its start and the next drive step, and
* the bench prints no figure if one would cross that step.
let dt = 1/(f0*40)
let tstop = 1260n
save out sec vpa vvpa_choke#branch
tran $&dt $&tstop 0 $&dt
linearize out sec vpa vvpa_choke#branch
let c = cos(w0*time)
let s = sin(w0*time)
let vo = v(out)
let vg = v(sec)
let ip = -vvpa_choke#branch
let crossed = 0

* idle from the undriven window
let ts = 20n
let te = 60n
let periods = floor((te - ts)*f0)
let i0 = floor(ts/dt + 0.5)
let i1 = i0 + periods*40 - 1
if time[$&i0] + periods/f0 > te
  let crossed = 1
end
let idle = mean(ip[$&i0,$&i1])*1e3

let nstep = 15
let pout = vector(nstep)
let gdb = vector(nstep)
let vgm = vector(nstep)
let pdc = vector(nstep)
let k = 0
while k < nstep
  let ts = 60n + k*80n + 20n
  let te = 140n + k*80n
  if k = nstep - 1
    let te = tstop
  end
  let periods = floor((te - ts)*f0)
  let i0 = floor(ts/dt + 0.5)
  let i1 = i0 + periods*40 - 1
  if time[$&i0] + periods/f0 > te
    let crossed = 1
  end
  let ao = 2*mean(vo[$&i0,$&i1]*c[$&i0,$&i1])
  let bo = 2*mean(vo[$&i0,$&i1]*s[$&i0,$&i1])
  let ag = 2*mean(vg[$&i0,$&i1]*c[$&i0,$&i1])
  let bg = 2*mean(vg[$&i0,$&i1]*s[$&i0,$&i1])
  let vout = sqrt(ao^2+bo^2)
  let vgate = sqrt(ag^2+bg^2)
  let po = 10*log10(vout^2/100/1e-3)
  let gd = 20*log10(vout/vgate)
  let vm = vgate*1e3
  let pd = mean(v(vpa))*mean(ip[$&i0,$&i1])*1e3
  let pout[k] = po
  let gdb[k] = gd
  let vgm[k] = vm
  let pdc[k] = pd
  echo "step $&k: vgate_mv $&vm pout_dbm $&po gain_db $&gd pdc_mw $&pd"
  let k = k + 1
end

* small signal, saturation and the +8 dBm point by interpolation
let ssg = gdb[0]
let psat = vecmax(pout)
let found = 0
let k = 1
while k < nstep
  if found = 0
    if pout[k] >= 8
      let x = (8 - pout[k-1])/(pout[k] - pout[k-1])
      let g8 = gdb[k-1] + x*(gdb[k] - gdb[k-1])
      let vdb8 = 20*log10(vgm[k-1]) + x*(20*log10(vgm[k]) - 20*log10(vgm[k-1]))
      let v8 = 10^(vdb8/20)
      let p8 = pdc[k-1] + x*(pdc[k] - pdc[k-1])
      let comp8 = ssg - g8
      let found = 1
    end
  end
  let k = k + 1
end
if crossed = 1
  echo "a measurement window crosses a drive step, so no figure is printed"
else
  echo "idle_ma = $&idle"
  echo "ss_gain_db = $&ssg"
  echo "psat_dbm = $&psat"
  if found = 1
    echo "comp8_db = $&comp8"
    echo "vgate8_mv = $&v8"
    echo "power8_mw = $&p8"
  else
    echo "the ladder never reached +8 dBm"
  end
end
.endc
.end
