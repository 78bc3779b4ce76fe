quality factor of every lumped inductor at the band's carrier
.include $ROOT/spice/passives.spice

vcarrier carrier_value 0 {carrier}

* each winding driven alone by a unit current, the other winding open
igate 0 gate dc 0 ac 1
xgate gate 0 coil l={gate_coil}

* The tuning capacitances are left out, so the windings' own Q is read and not that of their tanks.
iprimary 0 primary dc 0 ac 1
xprimary primary primary_tap 0 primary_secondary 0 transformer lp={interstage_primary}
+ ls={interstage_secondary} k={interstage_coupling} cp=0 cs=0
isecondary 0 secondary dc 0 ac 1
xsecondary secondary_primary secondary_tap 0 secondary 0 transformer lp={interstage_primary}
+ ls={interstage_secondary} k={interstage_coupling} cp=0 cs=0

ichoke 0 choke dc 0 ac 1
xchoke choke 0 coil l={match_choke}
iseries 0 series dc 0 ac 1
xseries series 0 coil l={match_series}

.control
set num_threads=1
let f0 = @vcarrier[dc]
ac lin 1 $&f0 $&f0

let q = vector(5)
let q[0] = imag(v(gate))/real(v(gate))
let q[1] = imag(v(primary))/real(v(primary))
let q[2] = imag(v(secondary))/real(v(secondary))
let q[3] = imag(v(choke))/real(v(choke))
let q[4] = imag(v(series))/real(v(series))
let q_gate = q[0]
let q_primary = q[1]
let q_secondary = q[2]
let q_choke = q[3]
let q_series = q[4]
let q_lowest = vecmin(q)
let q_highest = vecmax(q)
let carrier_mhz = f0/1e6
echo "carrier_mhz = $&carrier_mhz"
echo "q_gate_coil = $&q_gate"
echo "q_interstage_primary = $&q_primary"
echo "q_interstage_secondary = $&q_secondary"
echo "q_match_choke = $&q_choke"
echo "q_match_series = $&q_series"
echo "q_lowest = $&q_lowest"
echo "q_highest = $&q_highest"
.endc
.end
