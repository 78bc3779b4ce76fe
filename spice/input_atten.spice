.subckt input_atten rf_inp rf_inn ap an att_in vdd vss
* control buffering, bypass high selects 0 dB
xmp1 bypass att_in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
xmn1 bypass att_in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2 attenuate bypass vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
xmn2 attenuate bypass vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* positive side
* 0 dB path, 90 um gives about 8.5 ohm at typical
* in series with the driver's termination it centres the input impedance between the slow-hot and fast-cold corners
xpthru rf_inp pgthru ap vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=18
* 20 kohm gate feed floats the gate at the carrier. The channel loses signal through it, and 10 kohm raised the step by 0.012 dB
xpgthru bypass pgthru vss sky130_fd_pr__res_high_po w=0.35 l=20

* pi pad of about 50 ohm at typical, so that its input impedance sits as far from 50 ohm at slow-hot as at fast-cold.
* Each leg is res_high_po units and an nfet in one 4:1 ratio, so the pad keeps its ratio at every corner and follows its load.
* input shunt leg, two 262 ohm units. They sit 0.9% above the series units, which centres the step at the tone level over the corners
xpshin rf_inp pshin vss sky130_fd_pr__res_high_po w=5.73 l=3.34 m=2
* 40 um, a 13% share of the leg. Smaller switches spread the pad's impedance further over the corners
xpswin pshin attenuate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
* series arm switch at a quarter of the shunt switch resistance, so a switch resistance shift only rescales the pad
xppadin rf_inp pgpadin pser vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=32
xpgpadin attenuate pgpadin vss sky130_fd_pr__res_high_po w=0.35 l=20
* series arm, eight 260 ohm units
xpser pser ppadout vss sky130_fd_pr__res_high_po w=5.73 l=3.30 m=8
* output shunt leg, as the input leg
xpshout ppadout pshout vss sky130_fd_pr__res_high_po w=5.73 l=3.34 m=2
xpswout pshout attenuate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
* 6.02 dB path switch, identical to the 0 dB path switch
* it drives the same driver input as the 0 dB switch, so its resistance cancels in the step
xpatt ppadout pgatt ap vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=18
xpgatt attenuate pgatt vss sky130_fd_pr__res_high_po w=0.35 l=20

* negative side
* 0 dB path, 90 um, as the positive side
xnthru rf_inn ngthru an vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=18
* 20 kohm gate feed, as the positive side
xngthru bypass ngthru vss sky130_fd_pr__res_high_po w=0.35 l=20

* pi pad, as the positive side
* input shunt leg, two units
xnshin rf_inn nshin vss sky130_fd_pr__res_high_po w=5.73 l=3.34 m=2
* 40 um, as the positive side
xnswin nshin attenuate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
* series arm switch at a quarter of the shunt switch resistance, so a switch resistance shift only rescales the pad
xnpadin rf_inn ngpadin nser vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=32
xngpadin attenuate ngpadin vss sky130_fd_pr__res_high_po w=0.35 l=20
* series arm, eight units
xnser nser npadout vss sky130_fd_pr__res_high_po w=5.73 l=3.30 m=8
* output shunt leg, as the input leg
xnshout npadout nshout vss sky130_fd_pr__res_high_po w=5.73 l=3.34 m=2
xnswout nshout attenuate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
* 6.02 dB path switch, identical to the 0 dB path switch
* it drives the same driver input as the 0 dB switch, so its resistance cancels in the step
xnatt npadout ngatt an vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=18
xngatt attenuate ngatt vss sky130_fd_pr__res_high_po w=0.35 l=20

* wire load estimate
cw_inp rf_inp vss 10f
* wire load estimate
cw_inn rf_inn vss 10f
* wire load estimate
cw_ap ap vss 10f
* wire load estimate
cw_an an vss 10f
.ends input_atten
