.subckt envelope_det det_in v_det ib_det det_en vdd vss

* enable
xinv_en det_en vss vss vdd vdd det_off sky130_fd_sc_hd__inv_1
* with det_en low the pin current is blocked and the bias line is grounded, so no branch conducts
xen cascode_bias det_off ib_det vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a pfet, because the pin sits 1.1 V up; drops under 20 mV
xoff bias det_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only clamps the idle bias line

* cascode bias, 0.45 V above the detector bias
xrcas cascode_bias bias vss sky130_fd_pr__res_high_po w=0.35 l=44 $ 45 kohm at 10 uA
xccas cascode_bias vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF holds the cascode gate against its drain swing

* bias diode
xdio bias bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 2.5 times the detector width puts the detector in weak inversion

* detector gate bias and coupling
xrb bias gate vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kohm, a 4 ns high-pass with the coupling cap, loads det_in by under 1 dB
xcc det_in gate sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF is 20 times the detector gate capacitance

* detector
* weak inversion makes the mean current grow faster than the square of the amplitude, which
* gives more slope for the same drop across the load
xdet detector_drain gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ a few uA idle at 2.5 times less than the diode's density

* the cascode keeps the drain swing off the detector gate, where it would charge the
* coupling cap through the overlap capacitance and settle only with the gate bias time constant
xcas drain cascode_bias detector_drain vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same width as the detector

* first pole
xrl vdd drain vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm sets 66 mV/dB at tt and 49 mV/dB at ss_hot
xc1 drain vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF plus the node's own 40 fF, a 4 ns pole

* second pole
xr2 drain filtered vss sky130_fd_pr__res_high_po w=0.35 l=98 $ 100 kohm, twice the first pole's load
xc2 filtered vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 15 fF with the follower gate, a 2.5 ns pole

* output follower
xfol vdd filtered v_det vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 1.5 mS at 100 uA drives the hold caps
* a resistor load, because a mirrored sink would carry the v_det swing back onto the bias
xrs v_det follower_low vss sky130_fd_pr__res_high_po w=1.41 l=25 $ 6 kohm, 100 uA at the reading level
xsw follower_low det_en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 ohm against 6 kohm

cw_drain drain vss 5f $ wire load estimate
cw_filtered filtered vss 5f $ wire load estimate
cw_v_det v_det vss 20f $ wire load estimate
.ends envelope_det
