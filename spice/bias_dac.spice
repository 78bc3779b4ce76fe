.subckt bias_dac iref code4 code3 code2 code1 code0 vb1 ib_stack ib_det vdd vss

* reference: iref into an nfet diode, copied five times into the pfet diode
* 50 uA charges the pfet gates of every cell in about 20 ns at power-up
xn_ref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_copy pref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_ref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 100 uA for the stack replica, enough to charge its gate decoupling quickly
xp_stack ib_stack pref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 10 uA for the detector
xp_det ib_det pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* unit cell 2.5/0.5 gives 12.5 uA, 0.025 uA/um in the replica; six always-on units set the
* offset, so code 0 leaves the driver just below threshold instead of in class C
xp_off vb1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 m=6 ad=0.725 as=0.725 pd=5.58 ps=5.58

* binary-weighted cells, each steered into vb1 by an nfet switch sized with its current
xp_b0 s0 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 m=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp_b1 s1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp_b2 s2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp_b3 s3 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 m=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp_b4 s4 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 m=16 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn_s0 s0 code0 vb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_s1 s1 code1 vb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_s2 s2 code2 vb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_s3 s3 code3 vb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_s4 s4 code4 vb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the replica is a whole driver half, so at equal current density it drives vb1 itself with the gm of that half
xn_replica vb1 vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=100 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire load estimate
cw_pref pref vss 30f
* wire load estimate
cw_vb1 vb1 vss 50f
.ends bias_dac
