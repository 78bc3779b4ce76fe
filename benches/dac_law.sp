bias DAC law: driver current at every code, its steps and their nonlinearity
.include $ROOT/spice/driver.spice

vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
vvss vss 0 0
iiref vdd iref 10u

* the DAC with its replica gate joined to vb1, as in erdrive
xdac iref code4 code3 code2 code1 code0 vb1 vb1 vcas ib_stack ib_det vdd vpa vss bias_dac
* the detector and stack bias inputs as plain loads
rdet ib_det vss 50k
rstack ib_stack vss 5k

* the driver it biases, with its inputs at vb1 through the gate terminations and each half's
* drain current read at vdd
xdriver ap an gp gn dp dn vb1 vcas vss driver
rap ap vss 50
ran an vss 50
vmeter_p vdd dp 0
vmeter_n vdd dn 0

* code pins through kit buffers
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

.control
set num_threads=1
let high = @vvdd[dc]
let current = vector(32)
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
  op
  * both halves together, in uA
  let const.current[value] = (i(vmeter_p) + i(vmeter_n))*1e6
  destroy all
end
setplot const

* steps against the mean step, in LSB
let lsb = (current[31] - current[0])/31
let worst = 0
let smallest = 1e9
let k = 1
while k < 32
  let step = (current[k] - current[k-1])/lsb
  if abs(step - 1) > worst
    let worst = abs(step - 1)
  end
  if step < smallest
    let smallest = step
  end
  let k = k + 1
end
let zero = current[0]
let full = current[31]
echo "current_code0_ua = $&zero"
echo "current_code31_ua = $&full"
echo "lsb_ua = $&lsb"
echo "smallest_step_lsb = $&smallest"
echo "dnl_lsb = $&worst"
.endc
.end
