.subckt comparator hold_a hold_b latch cmp vdd vss

* latch delay
* latch rises on the clock edge at which sample_b opens. The chain holds the StrongARM off
* until hold_b is fully isolated, because its kickback into a half-open hold cap reads as
* several mV of offset.
xdly1 latch vss vss vdd vdd latch_d1 sky130_fd_sc_hd__dlygate4sd3_1
xdly2 latch_d1 vss vss vdd vdd latch_d2 sky130_fd_sc_hd__dlygate4sd3_1
xdly3 latch_d2 vss vss vdd vdd latch_d3 sky130_fd_sc_hd__dlygate4sd3_1
xdly4 latch_d3 vss vss vdd vdd latch_d4 sky130_fd_sc_hd__dlygate4sd3_1
xdly5 latch_d4 vss vss vdd vdd latch_d5 sky130_fd_sc_hd__dlygate4sd3_1
xdly6 latch_d5 vss vss vdd vdd latch_d6 sky130_fd_sc_hd__dlygate4sd3_1
xdly7 latch_d6 vss vss vdd vdd latch_d7 sky130_fd_sc_hd__dlygate4sd3_1
xdly8 latch_d7 vss vss vdd vdd latch_d8 sky130_fd_sc_hd__dlygate4sd3_1
xdly9 latch_d8 vss vss vdd vdd latch_d9 sky130_fd_sc_hd__dlygate4sd3_1
xdly10 latch_d9 vss vss vdd vdd latch_d10 sky130_fd_sc_hd__dlygate4sd3_1
xclk latch_d10 vss vss vdd vdd reset sky130_fd_sc_hd__inv_2

* tail
xtail tail reset vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um, drops little under the wider input pair

* input pair
* pfet inputs because the held readings sit from 0.4 to 1 V
* At ss_cold a 0.55 V reading leaves the inputs about 1.07 V of gate drive, below threshold for
* long devices. The pair is short and wide for current, and keeps 16 um2 each for the offset.
xin_a stage_a hold_a tail vdd sky130_fd_pr__pfet_01v8 w=46 l=0.35 nf=1 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ 16 um2 for under 1.5 mV offset sigma, l=0.35 for about 8 uA at ss_cold
xin_b stage_b hold_b tail vdd sky130_fd_pr__pfet_01v8 w=46 l=0.35 nf=1 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ 16 um2 for under 1.5 mV offset sigma, l=0.35 for about 8 uA at ss_cold

* regenerative pair
xpa out_a out_b stage_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, the inputs set the offset
xpb out_b out_a stage_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, the inputs set the offset
xna out_a out_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet width for equal strength
xnb out_b out_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet width for equal strength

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

cw_tail tail vss 5f $ wire load estimate
cw_out_a out_a vss 3f $ wire load estimate
cw_out_b out_b vss 3f $ wire load estimate
.ends comparator
