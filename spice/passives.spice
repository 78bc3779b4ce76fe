* lumped passives outside the drawn core, each inductor with Q = 15 at the band's carrier,
* valued by the band file

.subckt coil a b l=10n
lcoil a mid {l}
* series loss gives Q = 15 at the carrier and rises with frequency above it
rloss mid b {6.2832*carrier*l/15}
.ends coil

.subckt transformer p1 ct p2 s1 s2 lp=10n ls=20n k=0.75 cp=0.3p cs=0.9p
* primary as two coupled halves around the centre tap
* The halves are fully coupled, so the whole primary is lp while each half is only lp/4.
* Each half carries half of the whole primary's loss, which gives the whole primary Q = 15.
lp1 p1 m1 {lp/4}
rp1 m1 ct {6.2832*carrier*lp/2/15}
lp2 ct m2 {lp/4}
rp2 m2 p2 {6.2832*carrier*lp/2/15}
ls1 s1 m3 {ls}
rs1 m3 s2 {6.2832*carrier*ls/15}
* the two halves are close to fully coupled, which makes lp the whole primary
kpp lp1 lp2 0.999
kps1 lp1 ls1 {k}
kps2 lp2 ls1 {k}
* winding and tuning capacitance of the lumped model, plain elements because it is never drawn
cpri p1 p2 {cp}
csec s1 s2 {cs}
.ends transformer

.subckt output_match drain rf_out vpa
* capacitors are plain C elements because this network is never drawn
* rf choke
xchoke vpa drain coil l={match_choke}

* low-pass L section, 50 ohm to about 120 ohm at the drain
* the shunt arm also resonates the choke and about 0.29 pF of stack output capacitance
* the subcircuit has no ground pin, so the shunt arm returns to global node 0
cshunt drain 0 {match_shunt}
xseries drain series coil l={match_series}
cblock series rf_out {match_block}
.ends output_match
