.subckt envelope_det det_in v_det ib_det det_en band vdd vss

* enable
xinv_en det_en vss vss vdd vdd det_off sky130_fd_sc_hd__inv_1
* with det_en low the pin current is blocked and the bias line is grounded, so no branch conducts
xen bias det_off ib_det vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a pfet, because the pin sits 0.5 V up; drops under 20 mV
xoff bias det_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only clamps the idle bias line

* bias diode
xdio bias bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 2.5 times the detector width, so the detector idles at 4 uA in weak inversion

* cascode bias
* The cascode gate has its own divider. Fed from the bias diode, it would carry the cascode
* source's step back onto the detector gate, which then recovers over about 10 ns.
xcen cascode_top det_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops under 10 mV at 50 uA
xrct cascode_top cascode_bias vss sky130_fd_pr__res_high_po w=0.35 l=15 $ 16 kohm
xrcb cascode_bias vss vss sky130_fd_pr__res_high_po w=0.35 l=21 $ 22 kohm, 0.58 of vdd leaves the detector 0.2 V of drain voltage at ss_cold
xccas cascode_bias vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 250 fF, 2.3 ns with the divider, so start-up and drain kicks recover fast

* detector gate bias and coupling
xrb bias gate vss sky130_fd_pr__res_high_po w=0.35 l=9 $ 10 kohm, 3.4 ns with the coupling cap and the diode
xcc det_in gate sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 250 fF, 15 times the detector gate

* detector
* weak inversion makes the mean current grow faster than the square of the amplitude, which
* gives more slope for the same drop across the load
xdet detector_drain gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ small, so the tap sees a light load

* the cascode keeps the drain swing off the detector gate, where it would charge the
* coupling cap through the overlap capacitance and settle only with the gate bias time constant
xcas drain cascode_bias detector_drain vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same width as the detector

* cascode source pole
xcsrc detector_drain vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against the cascode's 4 to 12 kohm

* load
xrl vdd drain vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 61 kohm sets 79 mV/dB at tt and 55 mV/dB at ss_hot

* second pole
* xc1 returns to a copy of the follower output rather than to ground. It filters the carrier
* like a grounded cap but is bootstrapped at the envelope rate, so the two poles settle like
* one. Its own small follower keeps the hold kicks on the output follower out of the filter.
xr2 drain filtered vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 41 kohm
xc1 drain bootstrap sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8 $ 100 fF
xboot vdd filtered bootstrap vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA, a small gate on the filtered node
xrboot bootstrap bootstrap_low vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm
xswboot bootstrap_low det_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 300 ohm against 21 kohm

* output follower
* low threshold for headroom, the reading sits 0.3 V above vss at ss_cold
xfol vdd filtered follower vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 5 mS at 500 uA
* a resistor load, because a mirrored sink would carry the v_det swing back onto the bias
xrs follower follower_low vss sky130_fd_pr__res_high_po w=4.23 l=10 $ 870 ohm, 500 uA at the reading level covers a hold's kick both ways
xsw follower_low det_en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 25 ohm against 870 ohm

* output pole
* a hold connecting at the previous reading shares charge with xco first, so the follower
* restores the difference through xro within its linear range
xro follower v_det vss sky130_fd_pr__res_high_po w=5.73 l=4.6 $ 330 ohm
xco v_det vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF, 2 ns with xro and one hold

* 433 MHz section
* With band high the follower output and the output pole take extra MIM capacitance, which
* lowers the carrier at the holds 2.6 times at ff_cold and 3.7 to 5.7 times at the other
* corners. With band low each plate is tied to its top node rather than left floating,
* because a floating plate is pulled below vss by every step of the reading and leaks back
* through the off switch for tens of ns.
xinv_band band vss vss vdd vdd band_low sky130_fd_sc_hd__inv_1
xcfb follower follower_plate sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, 74 ohm at 433 MHz against the follower's output resistance
xsfb follower_plate band vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ 5 ohm, well under the plate's reactance
xtfb follower_plate band_low follower vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only holds the plate at dc
xcob v_det output_plate sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF, doubles xco
xsob output_plate band vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 10 ohm against 245 ohm of plate reactance
xtob output_plate band_low v_det vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only holds the plate at dc

cw_cascode_top cascode_top vss 2f $ wire load estimate
cw_detector_drain detector_drain vss 5f $ wire load estimate
cw_drain drain vss 5f $ wire load estimate
cw_filtered filtered vss 5f $ wire load estimate
cw_bootstrap bootstrap vss 5f $ wire load estimate
cw_bootstrap_low bootstrap_low vss 2f $ wire load estimate
cw_follower follower vss 10f $ wire load estimate
cw_v_det v_det vss 20f $ wire load estimate
cw_follower_plate follower_plate vss 5f $ wire load estimate
cw_output_plate output_plate vss 5f $ wire load estimate
.ends envelope_det
