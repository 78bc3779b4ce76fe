.subckt output_stack sec drain vb2 ib_stack vpa vss
* bottom device, 360 um so that +8 dBm needs about 0.37 V of gate swing at typical
xm1 mid g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=18
* about 64 ohm, damps the gate and sets most of the input loss
xrg1 sec g1 vss sky130_fd_pr__res_high_po w=5.73 l=1 m=2

* top device, same size as the bottom so the two Vgs swings match
xm2 drain g2 mid vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=18
* about 128 ohm, damps the top-gate loop
xrg2 g2hold g2 vss sky130_fd_pr__res_high_po w=5.73 l=1

* top gate divider and hold cap
* 0.91 of vpa, puts the mid node near half of vpa
xrtop vpa g2hold vss sky130_fd_pr__res_high_po w=0.69 l=15
* 74 kohm, keeps the divider near 40 uA
xrbot g2hold vss vss sky130_fd_pr__res_high_po w=0.69 l=160
* about 0.42 pF lets the top gate follow the drain through its gate-drain capacitance, so the
* mid node carries about half the drain swing (0.85 pF left the top device 62% at ff_cold)
xc2 g2hold vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* bottom gate bias
* six 1.5 um replica fingers against 360 um set 8.6 to 9.6 mA of idle current from 200 uA, which
* keeps the stack's compression late enough for the driver's expansion to match it
xm3 ib_stack ib_stack vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=6
* 500 ohm keeps RF on vb2 off the replica and settles in about 8 ns with the vb2 cap
xrb ib_stack vb2 vss sky130_fd_pr__res_high_po w=0.69 l=1
* about 5.5 pF, 32 ohm at the carrier, decouples the cold end of the secondary
* a larger cap would take the replica current too long to charge at power-up
xcb vb2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
.ends output_stack
