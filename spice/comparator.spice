.subckt comparator hold_a hold_b latch cmp vdd vss

* latch delay
* latch rises on the clock edge at which sample_b opens. The RC holds the StrongARM off until
* hold_b is fully isolated, because its kickback into a half-open hold cap reads as several mV
* of offset.
xrd latch latch_rc vss sky130_fd_pr__res_high_po w=0.35 l=29 $ 30 kohm
xcd latch_rc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, a 6 ns RC gives at least 2 ns of margin at ff_cold
xdly1 latch_rc vss vss vdd vdd latch_slow_n sky130_fd_sc_hd__inv_1
xdly2 latch_slow_n vss vss vdd vdd latch_delayed sky130_fd_sc_hd__inv_1
xclk latch_delayed vss vss vdd vdd reset sky130_fd_sc_hd__inv_2

* tail
xtail tail reset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak, so the pair integrates longer before the latch fires and its offset counts less

* tail clear
* A floating tail settles near 1.2 V in reset, where the input pair conducts a little, so a
* hold that moves pulls the other through the pair (0.6 mV for a 245 mV step) and both droop.
xtail_clear tail reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the tail in reset, so the pair is off and isolates the holds

* input pair
* pfet inputs because the held readings sit from 0.29 V (ss_cold) to 0.57 V (ff_cold)
xin_a stage_a hold_a tail vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 40 um2 for about 1.2 mV offset sigma
xin_b stage_b hold_b tail vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 40 um2 for about 1.2 mV offset sigma

* regenerative pair
xpa out_a out_b stage_a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 um2, so the latch adds little to the offset
xpb out_b out_a stage_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 um2, so the latch adds little to the offset
xna out_a out_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet width for equal strength
xnb out_b out_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet width for equal strength

* reset to vss
xra out_a reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears an output within 1 ns
xrb out_b reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears an output within 1 ns
xrsa stage_a reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the memory of the last decision
xrsb stage_b reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the memory of the last decision

* set-reset latch
* out_a rises when hold_a is the lower reading, which came from the larger amplitude
xset out_a vss vss vdd vdd set_n sky130_fd_sc_hd__inv_1
xclr out_b vss vss vdd vdd clear_n sky130_fd_sc_hd__inv_1
xnq set_n state_n vss vss vdd vdd state sky130_fd_sc_hd__nand2_1
xnqn clear_n state vss vss vdd vdd state_n sky130_fd_sc_hd__nand2_1
xout state vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2

cw_latch_rc latch_rc vss 2f $ wire load estimate
cw_tail tail vss 5f $ wire load estimate
cw_out_a out_a vss 3f $ wire load estimate
cw_out_b out_b vss 3f $ wire load estimate
.ends comparator
