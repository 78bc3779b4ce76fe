.subckt bias_dac iref code4 code3 code2 code1 code0 vb1 replica_gate vcas ib_stack ib_det vdd vpa vss

* reference: iref into an nfet diode, copied five times into the pfet diode
xn_ref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_copy pref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_ref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* DAC: units at the reference's density, about 47 uA each at typical, 15 always on and five binary
* weights. The replica takes 0.7 to 2.1 mA, so a driver half idles at 0.5 to 1.5 mA.
xp_offset unit_offset pref vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 m=15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xp_b0 unit0 pref vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 m=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
xp_b1 unit1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 m=2 ad=3.045 as=3.045 pd=21.58 ps=21.58
xp_b2 unit2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 m=4 ad=3.045 as=3.045 pd=21.58 ps=21.58
xp_b3 unit3 pref vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 m=8 ad=3.045 as=3.045 pd=21.58 ps=21.58
xp_b4 unit4 pref vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 m=16 ad=3.045 as=3.045 pd=21.58 ps=21.58

* steering switches
* Each weight's current goes to vb1 or is dumped to vss, so a unit never leaves saturation and a
* code step puts no gate charge on pref. The offset units pass through switches that are always on.
xs_offset unit_offset vss vb1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs0 unit0 off0 vb1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd0 unit0 code0 vss vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1 unit1 off1 vb1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1 unit1 code1 vss vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2 unit2 off2 vb1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 unit2 code2 vss vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3 unit3 off3 vb1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 unit3 code3 vss vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4 unit4 off4 vb1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 unit4 code4 vss vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch drive
xi0p off0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n off0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p off1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n off1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p off2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n off2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p off3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3n off3 code3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4p off4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi4n off4 code4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica of one and a half driver halves under a cascode of the same size. Its gate is joined
* to the cascode's drain (vb1) outside the block, so the DAC current sets vb1 and the replica's gm
* drives the input network. The separate pin lets a bench break that loop.
xr_cascode vb1 vcas replica_drain vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=150 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr replica_drain replica_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=150 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode bias: a diode near the cascodes' density over 2.3 kohm puts the drains below at 0.3 to 0.4 V.
* 140 uA through 2.5 kohm settles the 3.5 pF of cascode gates within about 60 ns of power-up.
xp_cascode vcas pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_cascode vcas vcas cascode_low vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_cascode_low cascode_low vss vss sky130_fd_pr__res_high_po w=0.69 l=4.3
xc_cascode vcas vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* stack bias from vpa: an nfet copy of iref under a thick-oxide cascode, into a thick-oxide mirror
xn_stack stack_sink iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk_stack stack_ref vdd stack_sink vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp_stack_ref stack_ref stack_ref vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 200 uA charges the stack's 5.5 pF gate decoupling within about 100 ns of power-up
xp_stack ib_stack stack_ref vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* 10 uA for the detector
xp_det ib_det pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias_dac
