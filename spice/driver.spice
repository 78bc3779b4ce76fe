.subckt driver ap an gp gn dp dn vb1 vss

* pad coupling, 30.9 pF a side so the pad sees the gate tank and not a series reactance
xcc_p ap gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17
xcc_n an gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17

* 50 ohm terminations to the bias node set the input match
xrt_p gp vb1 vss sky130_fd_pr__res_high_po w=5.73 l=2.3 m=4
xrt_n gn vb1 vss sky130_fd_pr__res_high_po w=5.73 l=2.3 m=4

* 13 ohm gate resistors damp the negative input resistance that the gate-drain capacitance
* and the transformer's leakage inductance give near 5 GHz at fast corners
xrg_p gp gate_p vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=12
xrg_n gn gate_n vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=12

* common-source pair, 100 x 5 um a side: weak inversion below 2 uA/um gives the expansion
* at about 50 mV of gate swing and enough gm for the gain
xm_p dp gate_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=100 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm_n dn gate_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=100 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire load estimates
cw_gp gp vss 20f
cw_gn gn vss 20f
cw_dp dp vss 30f
cw_dn dn vss 30f
.ends driver
