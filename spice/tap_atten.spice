.subckt tap_atten rf_out det_in att_tap vdd vss

* series coupling, with the 25 ohm source it matches the pi's 1.4 kohm
* and keeps the input at 2.8 kohm, so rf_out loses under 0.1 dB at the low resistor corner
xrc rf_out tap_in vss sky130_fd_pr__res_high_po w=2.85 l=10.83 $ 1.375 kohm

* pi input shunt arm, 4.2 kohm as two 2.1 kohm units in series
xrsh1 tap_in sh_mid vss sky130_fd_pr__res_high_po w=5.73 l=35.9 $ 2.1 kohm unit
xrsh2 sh_mid vss vss sky130_fd_pr__res_high_po w=5.73 l=35.9 $ 2.1 kohm unit

* series arm and termination are equal 1.05 kohm pairs of the same unit, so the 6.02 dB
* ratio rests on unit matching alone. Units are wide and long for 0.01 dB step sigma.
xrs1 tap_in tap_half vss sky130_fd_pr__res_high_po w=5.73 l=35.9
xrs2 tap_in tap_half vss sky130_fd_pr__res_high_po w=5.73 l=35.9
* the series arm's bypass cap matches the poly and switch capacitance at tap_half, so the
* divider holds 6.02 dB at 915 MHz as well as at dc (without it the step reads 0.12 dB high)
xcs tap_in tap_half sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 55 fF, trimmed at tt for 6.02 dB
xrt1 tap_half vss vss sky130_fd_pr__res_high_po w=5.73 l=35.9
xrt2 tap_half vss vss sky130_fd_pr__res_high_po w=5.73 l=35.9

* tap select
* tap_in and tap_half both sit behind 700 ohm and det_in is a light load, so the
* identical series switch of either state drops the same share of the tone
xs0 tap_in select_full det_in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 400 ohm, small off capacitance
xs1 tap_half select_half det_in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ identical to xs0

* equal gate drive for both switches
xinv0 att_tap vss vss vdd vdd select_full sky130_fd_sc_hd__inv_1
xinv1 select_full vss vss vdd vdd select_half sky130_fd_sc_hd__inv_1

cw_tap_in tap_in vss 5f $ wire load estimate
cw_tap_half tap_half vss 5f $ wire load estimate
cw_det_in det_in vss 5f $ wire load estimate
.ends tap_atten
