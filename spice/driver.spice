.subckt driver ap an gp gn dp dn vb1 vcas vss

* pad coupling, about 30.4 pF a side so the pad sees the gate tank and not a series reactance.
* 16 units give 29.1 pF, and the extraction adds about 1.4 pF of plate fringe between the nets.
xcc_p ap gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16
xcc_n an gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16

* 50 ohm terminations to the bias node set the input match
xrt_p gp vb1 vss sky130_fd_pr__res_high_po w=5.73 l=2.3 m=4
xrt_n gn vb1 vss sky130_fd_pr__res_high_po w=5.73 l=2.3 m=4

* 8.4 ohm gate resistors damp the negative input resistance that the gate-drain capacitance
* and the transformer's leakage inductance give near 5 GHz at fast corners. l = 0.51 um is
* the shortest body of 0.35 um that Magic's poly resistor rule accepts.
xrg_p gp gate_p vss sky130_fd_pr__res_high_po w=5.73 l=0.51 m=12
xrg_n gn gate_n vss sky130_fd_pr__res_high_po w=5.73 l=0.51 m=12

* common-source pair, 100 x 5 um a side: near threshold at 1.7 to 2.7 uA/um it expands at about
* 50 mV of gate swing and still has the gm for the gain
xm_p pair_drain_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=100 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm_n pair_drain_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=100 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascodes of the same size hold the pair's drains at 0.3 to 0.4 V, as in the replica, and take the
* primary's swing, which would otherwise reach past the 1.95 V rating of the pair at ff_cold
xk_p dp vcas pair_drain_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=100 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk_n dn vcas pair_drain_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=100 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode gate decoupling beside the gates, kept small so vcas settles quickly at power-up
xcd vcas vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends driver
