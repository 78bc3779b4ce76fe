driver transconductance at the carrier, from its pad input to its drain current, at code 16
.include $ROOT/spice/passives.spice
.include $ROOT/spice/bias_dac.spice

vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
vvss vss 0 0
iiref vdd iref 10u

* bias at code 16 through kit buffers
xdac iref code4 code3 code2 code1 code0 vb1 vb1 vcas ib_stack ib_det vdd vpa vss bias_dac
rdet ib_det vss 50k
rstack ib_stack vss 5k
xbuffer_code4 vdd vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuffer_code3 vss vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuffer_code2 vss vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuffer_code1 vss vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuffer_code0 vss vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2

* differential drive from 50 ohm a side, the gate coils, and the drains held at vdd
vsource_p source_p 0 dc 0 ac 0.5
vsource_n source_n 0 dc 0 ac -0.5
rsource_p source_p ap 50
rsource_n source_n an 50
xdriver ap an gp gn dp dn vb1 vcas vss driver
xgate_coil_p gp vb1 coil l={gate_coil}
xgate_coil_n gn vb1 coil l={gate_coil}
vmeter_p vdd dp 0
vmeter_n vdd dn 0

vcarrier carrier_value 0 {carrier}

.control
set num_threads=1
let f0 = @vcarrier[dc]
ac lin 1 $&f0 $&f0
let gm_ms = abs((i(vmeter_p) - i(vmeter_n))/(v(ap) - v(an)))*1000
let pad = v(ap) - v(an)
let rin = real(100*pad/(1 - pad))
echo "gm_ms = $&gm_ms"
echo "input_ohm = $&rin"
.endc
.end
