.subckt sample_hold v_det hold_a hold_b sample_a sample_b vdd vss

* channel a gate drive
* the nfet opens one gate delay after the pfet, and the dummies follow the same two phases
xinv_a1 sample_a vss vss vdd vdd track_a_n sky130_fd_sc_hd__inv_1
xinv_a2 track_a_n vss vss vdd vdd track_a sky130_fd_sc_hd__inv_1

* channel a switch
xna v_det track_a hold_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kohm with the pfet, 1 ns against the hold cap
xpa v_det track_a_n hold_a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for equal conductance
xdna hold_a track_a_n hold_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the switch, takes the hold side charge
xdpa hold_a track_a hold_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the switch, takes the hold side charge
xcha hold_a vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF keeps half a switch charge under 0.3 mV

* channel b gate drive
xinv_b1 sample_b vss vss vdd vdd track_b_n sky130_fd_sc_hd__inv_1
xinv_b2 track_b_n vss vss vdd vdd track_b sky130_fd_sc_hd__inv_1

* channel b switch
xnb v_det track_b hold_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches channel a
xpb v_det track_b_n hold_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches channel a
xdnb hold_b track_b_n hold_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches channel a
xdpb hold_b track_b hold_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches channel a
xchb hold_b vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matches channel a

cw_hold_a hold_a vss 10f $ wire load estimate
cw_hold_b hold_b vss 10f $ wire load estimate
.ends sample_hold
