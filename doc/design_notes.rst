Design notes
============

Each entry records a failure met while building erdrive and closing it over the corners, its
cause, and the fix. Figures are from ``signoff sim`` runs of the schematic at the typical corner
unless the entry names another corner. The last section describes the 32-code compression sweep
and its first-cut results.

Transmit path
-------------

Slow start-up of the bias
   The ladder benches showed the output stack and the driver still biasing up 600 ns after the
   supplies had ramped. The pfet reference gate of the bias DAC carried 3.3 pF of cell gates on
   10 uA, and the stack replica charged 18 pF of vb2 decoupling on 10 uA (1.4 us). The reference
   diode now carries 50 uA, the stack replica is fed 100 uA, and the vb2 decoupling is 5.5 pF
   behind 1 kohm, so both settle within about 100 ns of the supply ramp.

Driver expansion too weak at the first DAC range
   With a 20-finger driver and a DAC from 250 uA to 1 mA, the driver expanded by only 0.6 dB
   between the tone and the tone 6.02 dB lower while the stack compressed by 1.5 dB, so every
   trial cleared its bit and the search ended at code 0, where the driver was in class C and the
   gain was 7 dB. The driver was widened to 100 fingers a side and the DAC range moved down to
   75 to 460 uA into a replica of a whole driver half, so the crossing lies inside the range.

Driver expansion weaker than the exponential law
   A driver-alone bench with a linear load showed +0.7 dB of expansion at 50 mV a side of gate
   swing at code 4, where the exponential law gives +1.4 dB. At the current densities needed for
   gain the driver sits at an inversion coefficient of about 0.3, and drain-induced barrier
   lowering makes the driver (1.8 V drain) run about three times denser than its diode replica
   (0.55 V drain). The driver therefore cannot cancel a large stack compression, and the stack's
   idle current was raised instead (see below). A cascoded driver with a cascoded replica would
   match the drain voltages, and is left for the corner work.

Gate coil resonating the wrong capacitance
   The 100 nH gate coils gave an input return loss of 14.7 dB at ss_hot. The gate capacitance is
   small next to the 30.9 pF coupling capacitors and the attenuator's pin capacitance, which the
   coil actually resonates. The coils went to 30 nH, and to 15 nH once the driver was widened to
   100 fingers, with the pad re-trimmed to about 50 ohm. The return loss is then 18.9 to 40 dB
   over the corners, short of the 20 dB budget at ss_hot and ff_cold, because the pad and the
   termination are res_high_po and nfet switches whose spreads add.

Negative input resistance near 5 GHz
   The stability bench gave K = -733 at ff_cold for codes 29 to 31 with the attenuator at 0 dB,
   where the input reflection reached 1.011 at 5.25 GHz. The wide driver's gate-drain capacitance
   with the transformer's leakage inductance at its drain gives a negative input resistance
   there. An 8.4 ohm res_high_po in series with each driver gate damps it, and the lowest K over
   every code, both attenuator states and all corners was 9.6 in the first cut's sign-off run.
   The cascoded driver raised it to 453 on the schematic and 115.5 on the drawn core (ff_cold).

Stack replica ratio
   A narrower stack replica finger gave more idle current than a wider one, because of the
   narrow-width threshold shift. The replica finger is 1.5 um, and the finger count is chosen by
   simulation for the idle current.

Gain curve bending between small signal and the tone
   With the stack idling at 6 mA (five replica fingers), the calibration settled at code 11 at
   the typical corner, where the driver sits deep enough in weak inversion to expand from small
   signal on. The gain rose 1 dB from small signal to 0 dBm and then stayed flat, so the gain
   bench read 0.870 dB at +6 dBm, 1.063 dB at +8 dBm and 0.406 dB of excess over a neighbouring
   code. A stack of 27 + 27 fingers at about 11 mA moved the chosen code to 31, the top of the
   range, with 0.411 dB and 0.520 dB and 43.3 mW. Three replica fingers (9 mA of idle current,
   compression at +8 dBm of 0.80 dB in the stack bench) kept the stack's compression late and
   small, so the calibration settled at code 18, where the driver is closer to moderate
   inversion and expands late. The gain bench then read 17.5 dB small-signal, 0.137 dB at
   +6 dBm, 0.058 dB at +8 dBm, 0.053 dB of excess and 37.1 mW at the typical corner. The stack
   now has six replica fingers fed 200 uA.

Stack gate resistors
   A 1.2 kohm top-gate resistor cut the top gate off from its hold capacitor, so the top gate
   followed the mid node and the stack saturated at +7.8 dBm. It is now 128 ohm, and both stack
   devices were widened to 360 um with the top-gate divider at 0.91 of vpa.

Input attenuator step across corners
   The first attenuator read 6.04 to 6.11 dB across corners because its switches leaked signal
   through their gate feeds and their resistance moved the pad's ratio. The pad's output switch
   now sits where it sees 50 ohm on each side, the series-arm switch is a quarter of the shunt
   switch's resistance, the gate feeds are 20 kohm, and the shunt units sat 0.5% above the
   series units. The step then read 6.013 to 6.029 dB on the driver's real input. The retune for
   the wider driver later set the shunt units 0.9% above the series units.

Slow corners out of code range
   The first cut's search ended at code 31, the top of the range, at ss_cold and ss_hot, and at
   code 12 at ff_cold. An operating point of a driver half with its drain at vdd against a diode
   replica at the same gate voltage, both at 300 uA, showed the driver 2.98 times denser than the
   replica at tt, 2.67 at ss_cold, 2.43 at ss_hot and 3.84 at ff_cold, by drain-induced barrier
   lowering. The DAC current therefore meant a different driver current at every corner. The
   driver and the replica now both sit under cascodes with their drains at 0.3 to 0.4 V. Ladders
   of the whole circuit with the cascoded driver fed from a swept bias current found flat gain
   between +6 dBm and 6.02 dB below it at about 745 uA a half at ff_cold, 790 uA at ss_cold,
   850 uA at tt and 1070 uA at ss_hot, and the DAC range was centred on those currents. The whole
   bench then settles on code 15 at ss_cold and 18 at ss_hot (``signoff sim`` of the whole bench
   at both corners).

Stacked replica out of headroom
   A replica and its cascode stacked as two diodes sat at 1.58 V at ss_cold with 800 uA, and at
   1.47 V with a low-threshold cascode, on a 1.62 V supply, which left the DAC no headroom. The
   replica is now in a low-voltage cascode connection: the DAC feeds the cascode's drain, which
   is the replica's gate and vb1 (0.61 to 0.78 V), and vcas comes from a branch of its own.

Replica too weak at code 0
   A replica of one driver half carrying one half's current gave 8.7 mS at 550 uA at ss_hot in an
   operating point, short of the 10 mS that vb1 needs against the input network. The replica is
   one and a half driver halves and carries one and a half times the driver current, which gives
   10.7 mS at code 0 at ss_hot and 14 to 21 mS at code 0 elsewhere.

DAC switches at the vb1 level
   An nfet switch from a unit into vb1 at 0.78 V passed 2.5 uA of a 36 uA unit at ss_cold,
   because its gate drive above vb1 was below its threshold with body effect. A pfet switch with
   its body at vdd passed 34 uA but pushed the unit near the edge of saturation. Switches in the
   units' sources then lost 15% of the current to their own drop (684 uA from 15 offset units
   where 808 uA was expected at tt), and the review of the changed plan showed that a source
   switch takes its unit out of saturation and kicks the shared gate line by about 10 mV on a
   large code step. The DAC now steers each weight to vb1 or to vss through a pair of pfet
   switches, so every unit stays in saturation.

Slow bias start-up with the cascodes
   The vb1 settling bench at ss_hot showed vcas within 1 mV only 200 ns after the supply ramp and
   vb2 only after 255 ns. vcas was charged by 72 uA through 4.5 kohm into about 5 pF of cascode
   gates and decoupling, and vb2 by 100 uA into 5.5 pF behind 1 kohm. vcas now takes 140 uA
   through 2.3 kohm with less decoupling, and vb2 200 uA behind 500 ohm, so the bias is settled
   127 ns after the ramp at ss_hot and at most 117 ns at the crossed corners.

Top device taking most of the drain swing
   With 0.85 pF on the top gate, the mid node carried 38% of the drain swing at ff_cold, 41% at
   tt and 46% at ss_hot in the stack bench at 0.45 V of drive, so the top device took up to 62%.
   0.42 pF lets the top gate follow more of the drain through its gate-drain capacitance, and the
   mid node then carries 48%, 50% and 55%.

Transformer primary loss
   Each quarter-inductance half of the primary had the loss of Q = 15 for that half, so the whole
   primary, fully coupled, had Q = 30. Each half now carries half the loss of the whole primary
   at Q = 15, which an AC impedance of the primary confirms (Q = 15.0 at 915 MHz).

Input return loss against resistor spread
   The input impedance in both states is set by res_high_po and nfet switches. The kit's resistor
   corners move res_high_po by -14.8% and +14.8%, the head resistance has no temperature
   coefficient and the body about 0.1% a degree, and the switch resistance rises at slow and hot
   corners. S-parameters of the whole circuit at the calibrated codes gave a differential input
   impedance of 87 + j2.6 ohm (ff_cold) to 128.5 + j9.4 ohm (ss_hot) in the 0 dB state, a spread
   of 1.48, while 20 dB of return loss needs no more than 1.49 around 100 ohm with no reactance.
   Centring the spread gives at best about 19.1 dB. Doubling the series switches narrowed the
   0 dB state's spread to 81.7 to 117 ohm, but made the 6.02 dB state more capacitive (122 - j18
   ohm at ss_hot, 18.6 dB), so the switches were left as they were. With the first cut's trim,
   these are three attempts, and the rows stay open with the best figures of the sign-off run.
   On the drawn core that run gives 17.0 and 18.0 dB at ss_hot in the two states and 19.7 dB at
   ff_cold in the 6.02 dB state.

Detector path
-------------

Figures of intermediate versions of a block come from the named bench deck run on that version
with the corner's models, as signoff sim runs it.

Tap step spoiled by poly capacitance
   The tap attenuator read 6.139 dB at the carrier because the capacitance of the wide poly
   units spoiled the 2:1 ratio. A 55 fF MIM capacitor across the series arm makes the divider
   frequency-compensated.

Detector slope
   The first detector sat in moderate inversion and gave 31 mV/dB. A 40 um bias diode with a
   16 um detector puts it in weak inversion, and a 50 kohm load behind a cascode gives 66 mV/dB.

Detector settling and bias drift
   The second pole's 30 kohm resistor was smaller than the 112 kohm load, so the second pole
   loaded the first and the step response had a 15 ns time constant. The load became 50 kohm and
   the second resistor 100 kohm. Later retunes of the slope and the bootstrapped pole set them
   at 61 kohm and 41 kohm. The follower's current-mirror sink let the output swing kick the
   bias (9 mV of slow drift), so the sink is a 6 kohm resistor with an enable switch. The drain
   swing kicked the detector gate through its overlap capacitance, which a cascode removed.

Comparator kickback into an open hold
   The logic raises latch on the clock edge at which sample_b opens. With three delay cells the
   StrongARM fired 1.0 ns after sample_b opened at typical. Ten sky130_fd_sc_hd__dlygate4sd3_1
   cells in the comparator's latch input gave at least 2.36 ns at ff_cold. An RC and two
   inverters later took their place (Comparator delay chain dominating simulation time).

Comparator too slow at ss_cold
   At ss_cold the comparator had not decided 200 ns after evaluation began, so the logic would
   have registered a stale cmp. Its 8/2 um input pair had only 1.07 V of gate drive and carried
   0.064 uA a device. A 46/0.35 um pair of the same area and a 16 um tail decide within 10.5 ns of
   the latch pin at 0.5 mV. The comparator bench had hidden the failure because a StrongARM that
   does not resolve leaves cmp at its last state, so each search step now also checks that the
   two outputs have split.

Detector too slow after a step
   The first cut's detector took 44.8 ns to settle to 0.1% at tt and did not settle within the
   bench's window at ss_cold and ss_hot (detector_slope bench, sign-off run of 2026-12-19).
   Three slow paths added up. The second pole's 100 kohm and 30 fF also loaded the first pole,
   which left a 6 ns tail at tt. The cascode gate, fed from the bias diode through 45 kohm,
   picked up the cascode source's step through its gate capacitance and passed it to the
   detector gate, 0.25 mV that took 8 ns to recover at ss_hot (envelope_det alone with an ideal
   current step). The coupling cap recharged through 10 kohm and the diode in about 5 ns after the
   detector's own gate charge changed with the amplitude, 1.2 mV at tt. The cascode gate now has
   its own divider of vdd with a 250 fF cap, the coupling cap is 250 fF, and the first pole has no
   grounded cap of its own. Settling is 21.9 to 31.7 ns over the corners, worst at ss_hot after
   the step down.

Carrier ripple of a faster filter
   Speeding the poles up raised the carrier ripple at a hold to 1.78 mV at ff_cold (detector_slope
   bench, three plain poles), against 0.5 mV, because ff_cold has twice the slope of ss_hot and
   the least filtering. A grounded RC between the load and the follower brought it to 0.50 mV but
   took the settling at ss_hot to 42.6 ns. The first-pole cap now returns to a small follower's
   output, which filters the carrier like a grounded cap and is bootstrapped at the envelope
   rate. The ripple is then 0.23 mV at ff_cold with the settling above.

Hold acquisition
   The first cut's follower sank current only through its 6 kohm load, so a hold connecting
   270 mV above the reading cut the follower off and discharged through the resistor with a
   6 ns time constant. Neither hold was acquired within 20 ns except at ff_cold, and the recovery
   kicked the filter. A low-threshold follower at 500 uA now drives a 1.5 pF output cap through
   330 ohm, so a connecting hold first shares charge with that cap and the follower restores the
   rest within its linear range. Acquisition is 8.7 to 15.3 ns over the corners.

Detector block bench out of step with the logic
   The first cut's block bench enabled the detector 70 ns before its only step, which was
   upward, and tracked hold_a while hold_b acquired. The logic enables the detector 100 ns before
   the first reading, whose step is downward, and never tracks both holds at once. The bench now
   follows the logic and measures both steps. Its first version connected the holds during the
   step down, which read as 47 ns of settling at every corner.

Holds pulling on each other through the comparator
   With the comparator in reset its tail floated near 1.2 V, where the input pair conducts a
   little. When hold_b acquired a 245 mV step, hold_a moved by 0.6 mV, and both holds drooped by up
   to 0.33 mV a cycle (detector_slope bench, tt and ss_hot, 40 um2 input pair). A 1 pF cap on the
   tail cut the pull to 0.2 mV but let the tail drift, and the droop rose to 0.46 mV. The tail is
   now grounded in reset, which turns the pair off. Droop is then under 0.002 mV and the pedestal
   difference 0.008 to 0.30 mV over the corners.

Comparator offset
   In the first run of the detector bench with the stack as source, the comparator's trip point
   spread by 2.4 mV at tt and 2.95 mV at ss_hot over 30 seeds, and at ss_hot, with 55 mV/dB of
   slope, mean plus 3 sigma of the gain error reached 0.21 dB. Disabling the mismatch of one group
   of devices at a time showed the 16 um2 input pair as the main term. A 40 um2 pair gave 1.15 mV
   over 8 seeds in the comparator bench at tt. Grounding the tail then shortened the pair's
   integration before the latch fired, and the 0.3 um2 latch devices raised the spread to 1.8 mV.
   A weaker tail (4 um) and 1.2 um2 latch devices bring it to 1.41 mV over 8 seeds, and to 1.25
   mV at tt and 1.52 mV at ss_hot over the detector bench's 30 seeds.

Comparator delay chain dominating simulation time
   The ten delay cells in the latch input were 80 of the detector bench's 198 transistors. An RC
   of 30 kohm and 200 fF with two inverters gives the same protection, 2.94 ns from sample_b open
   to evaluation at ff_cold, and cut the CPU time of a detector trial by 35% (8.7 s against 13.2
   s for the level transient and one trial at tt).

Detector bench source
   The first cut's detector bench drove the tap from a pure sine, so both readings had the same
   harmonic content, whereas the real output carries a second harmonic of about -36 dBc at +6 dBm
   and -45 dBc at 0 dBm. Its two levels, 0.631 and 0.316, were also 6.007 dB apart, which added
   0.014 dB to every sample. The bench now drives the output stack and match at the gate through
   25 ohm and measures the output of each trial, so the gain error is exact. The stack alone gives
   -36.3 dBc at +5.8 dBm and -43.9 dBc at +0.2 dBm, against -37.0 and -44.6 dBc from a transient
   of the whole circuit with code 18 forced at tt, at the same phase within 5 degrees. Against a
   pure sine at the same fundamentals, the harmonics move the flip by +0.012 dB at tt, +0.015 at
   ss_hot, +0.020 at ss_cold and +0.009 at ff_cold.

Detector bench time and accuracy
   The first cut's detector bench took 78 s a sample. The gain error measured at rf_out depends
   on the time step: against 20 ps and a relative tolerance of 1e-4, 40 ps moved the flip by
   0.003 dB, 60 ps by 0.016 dB and 80 ps by 0.06 dB, so the trials keep 40 ps, which is now
   written as 0.0366 of the carrier period. The CPU went instead
   into shorter trials (125 ns, with cycles A, B and C from the operating point), a level transient
   of 39 ns, the RC latch delay, and a search that places each trial from the held difference.
   A fixed-stride search needed six trials for 7 of 30 seeds at tt and ran out of trials on one
   seed at ss_hot, whose flip lay at +0.19 dB. Most seeds now need four trials.

Mean gain error at the slow corners
   The first cut's 30 seeds gave a mean gain error of -0.10 dB at ss_hot and -0.12 dB at
   ss_cold. The nominal trial at ss_hot flipped at -0.09 dB. With cycles A and B lengthened from
   50 to 100 ns the same trial flipped at +0.05 dB, while the present comparator in place of the
   first cut's moved it only to -0.11 dB. The shift therefore came from the detector and holds not
   settling within a cycle at the slow corners. At the end of cycle A the reading was still
   falling, and hold_b, acquiring from its start-up level, pulled hold_a down through the floating
   comparator tail. The remaining +0.05 dB is the 0.014 dB of the bench's level ratio and the
   tap step of 6.048 dB. With the present detector and comparator the means over 30 seeds lie
   between +0.019 dB (ff_cold) and +0.046 dB (ss_cold), mostly tap step and harmonics.

CPU time of the detector path benches
   The one-thread CPU time of each bench at tt, from signoff sim runs of the schematic made on
   2026-12-20 while the machine was shared with other runs, is below. The detector bench's
   30 seeds at tt took 786 s in all, and 752 to 836 s at the other corners.

   ============== ============================================================ ==============
   Bench          What it simulates                                            CPU time
   ============== ============================================================ ==============
   detector       an AC point, a 39 ns level transient and four 125 ns trials  26 s a sample
   detector_slope one 516 ns transient                                         53 s
   comparator     a 50 ns level transient and nine transients of 300 to 380 ns 52 s
   ============== ============================================================ ==============

Logic and benches
-----------------

Double clocking through the bridge
   The co-simulated logic stepped through codes 16, 20 and 21 whatever cmp said. An adc_bridge
   reports an unknown level while its input is between its thresholds, and 0 to x to 1 is two
   rising edges in Verilog. The wrapper keeps each input's last known level.

Port order of d_cosim
   d_cosim joins the first node of each list to the most significant bit, so the decks list the
   vectors in reverse.

Second run of a co-simulation
   A second transient in one ngspice session with d_cosim hung. The whole and gain benches are
   therefore commands that start one ngspice process for each simulation.

Logic image in a folder with capitals
   In clean clones made with mktemp, whose folder names hold capitals, the whole and gain runs
   either stopped at time zero with no CPU time spent or ran on with done never rising. ngspice
   lowercases the deck, and with it the path to the Icarus image in sim_args, so Icarus could not
   open the image. The shim then reported no ports ("mismatched XSPICE/co-simulator input counts:
   3/0"), and its two threads sometimes waited on each other forever. Clones whose paths were all
   lower case had passed. The benches now copy the image into each run folder under a lower-case
   name and give that name alone, and a run whose log shows the image unopened or the port
   counts mismatched fails at once.

Icarus time reversal
   ngspice rejects analog steps at clock edges after the logic has advanced, and the Icarus shim
   reports each as a time reversal of a few picoseconds and keeps its own time. The benches list
   that message as known and fail on any other error.

Tone correction landing at another level
   With the stack at 6 mA, the ff_cold whole run set the tone at code 16, calibrated to code 0
   with the output 8 dB low, and after its one correction calibrated to code 16 at +13.6 dBm.
   It still printed a flatness of 0.05 dB, taken at the wrong level. The bench now leaves the
   flatness unmeasured when the output misses +6 dBm by more than 0.5 dB after the correction,
   so such a run fails its row. The 9 mA stack moved ff_cold to code 12 at +5.7 dBm, and ss_hot,
   whose search now ends at code 31, is the corner where the flatness stays unmeasured.

Stack bench bias after the interface change
   After the stack replica went to 100 uA, the stack bench still fed 10 uA and read 0.75 mA of
   idle current. The bench source became 100 uA. The stack bench now takes its bias from the
   bias DAC's ib_stack, 200 uA into six replica fingers.

Calibration plot path
   ``make demo`` passed the data file where the plot script expects the run folder, so the plot
   step failed after a good simulation. The target now passes the folder.

Tone envelope past its last point
   The ladder's last drive point reached 4 V, because a B-source pwl extrapolates past its last
   point. The envelope now holds its last level to 1 s.

Standard cells from a fixed path
   The whole-circuit decks included the kit's standard cells from an absolute path. The path
   now comes from PDK_ROOT, and the include is left out where the signoff header already
   brings the library. The netlist that signoff writes defines the few cells that the blocks
   use, so ngspice still reports those as redefinitions and keeps the netlist's copy.

One tone correction
   The whole and gain benches corrected the tone once, and left the flatness unmeasured when
   the calibrated output still missed +6 dBm by more than 0.5 dB. A working loop could then
   read as a failure, and a run that missed by less took its flatness at another level than
   +6 dBm (+6.45 dBm at the typical corner). Both benches now correct the tone and calibrate
   again until the calibrated output lies within 0.2 dB of +6 dBm, at most three calibrations,
   print the number as ``calibrations``, and fail when the output does not land. At the
   typical corner the first calibration chose code 18 at +6.45 dBm, the corrected tone moved
   the choice to code 19 at +6.23 dBm, and the third calibration gave +6.005 dBm at code 19.
   The gain bench also took three calibrations at tt and at ss_hot. The whole bench's CPU time
   at tt rose from 341 s to 16 minutes. The gain bench, which also runs the bias-only
   transients and the repeated point of the next entry, rose from 15 to 23 minutes.

Small-signal window during the bias start-up
   The gain ladder's small-signal point was its first window, 170 to 230 ns after the supply
   ramp, while vb1 and vb2 may still be settling. The gain bench now repeats the point at the
   end of each ladder and prints the largest difference as ``ss_repeat_db``, which the row
   gain_ladder_settled holds to 0.02 dB. The repeat read 0.011 dB at tt and 0.026 dB at ss_hot,
   where the small-signal gain came out 0.024 dB low, because a bias-only run showed vb1 and
   vb2 within 0.1 mV of their final values only 248 ns (tt) and 327 ns (ss_hot) after the ramp
   began. Each gain ladder now runs that bias-only transient at its code first, and opens its
   first window once both have settled. The repeat then reads 0.0006 dB at tt and 0.0022 dB
   at ss_hot, and the chosen codes' small-signal gains are 17.82 and 13.48 dB.

Parallel runs of one bench
   A second ``signoff sim`` of the sweep bench at another corner was refused because the first
   run held build/signoff/erdrive.sim.sweep. ``make sweep`` therefore runs every corner in one
   ``signoff sim`` with the corners in a list and ``-j 4``.

Slow bias start at low codes
   The first sweep ladder at ss_hot and code 0 read a small-signal gain of -9.6 dB, where an
   AC analysis at the operating point gave +1.2 dB. At code 0 the DAC current charges vb1,
   which carries the input coupling capacitors, so vb1 comes within 0.1 mV of its final value
   only 790 ns after the supply ramp starts. vb2 takes 330 ns at ss_hot, at code 0 and at code
   31 alike. Each code of the sweep now runs a bias-only transient first and starts its ladder
   late enough for the first window to follow the settled bias.

Ladder from the operating point
   Starting the sweep ladder from an operating point with the supplies already up, to avoid
   the wait, failed. At the operating point the comparator's SR latch sat at 0.75 V on both
   outputs and the transient stopped with a time step too small at 2.5 ps. With a .nodeset on
   the latch the transient still advanced only 14 ps in ten minutes. The sweep keeps the
   supply ramp of the other benches.

Bias disturbed by the large drive
   At ss_hot and code 0 the small-signal gain repeated at the end of the sweep ladder was
   0.93 dB below the one at its start, although the bias had settled before the first window.
   The driver then sits below threshold and expands by more than 5 dB at +6 dBm, and 100 ns of
   small signal does not restore the bias that the large drive points displaced. The sweep
   prints the difference for every code and adds a remark to every code where it exceeds
   0.02 dB.


Delay cell as a port buffer
   The flow's port buffering put a clkdlybuf4s15_1 on cmp, and with no setup margin the repair
   left it there, for 0.29 ns of slack at the slow corner. SETUP_SLACK_MARGIN = 0.5 makes the
   repair after the clock tree size it up, and the slack is 0.60 ns.

Clock period given to abc in picoseconds
   The flow passed the SDC's period of 50 to abc, which reads picoseconds, so abc aimed at
   50 ps. flow/config.mk sets ABC_CLOCK_PERIOD_IN_PS = 50000.

Unconstrained ports passing the timing script
   OpenSTA's check_setup returns 0 when it finds unconstrained ports and raises no error, so a
   run could look clean without timing them. flow/timing.tcl fails when check_setup returns 0.

Reset input without an input delay
   A maximum delay on rst_n alone still left check_setup warning that the port had no input
   delay. The SDC gives rst_n an input delay of 0 and keeps its hold path false.

Time unit read as a float
   OpenSTA reports its time unit as 9.9999997e-10, which is not equal to 1e-9. The timing
   script checks that 1e-9 formats as 1.000 in the design's unit.

Real-number model
-----------------

The model bench (benches/model.py) fits model/erdrive_model.sv at each corner from block
simulations of the extracted core and then drives the transistors at the model's calibrated
code. The figures below are from ``signoff sim signoff/erdrive.toml model`` runs at the named
corner.

Primary current counted twice
   The first fit gave 23.2 dB of small-signal gain at tt and code 16, where the transistors
   give about 17 dB. The model fed the difference of the two halves' drain currents into the
   output side, whose bench drives a current through the primary from dp to dn. That loop
   current is half the difference, which is the fundamental of one half alone. With the
   model's primary current halved, the model and the transistors agree within 0.15 dB at tt.

Comparator that never moved
   The first detector deck took one decision, whose sign matched the comparator's state at the
   operating point, so cmp never moved and its delay could not be read. The deck now takes a
   second reading b on the other side of reading a and a second decision, and cmp must take
   opposite levels at the two.

Detector slower than the fit's window
   At ss_cold, ss_hot and ff_cold the detector and hold_a had not come within 0.1% of their
   final values before the end of their 40 ns steps, so the fit stopped. The equivalent time
   constants are now taken at 1%, which the two-pole detector reaches well inside a step.

Kickback read as a pedestal
   At ff_cold the first deck read a pedestal of 33.6 mV on hold_b, because the latch rose on
   the edge at which sample_b opened and the comparator's kickback fell inside the pedestal's
   window. A held step of 20 ns now lies between reading b and the decision. The pedestals
   read -0.27 and -0.15 mV there now.

Hold acquisition mixed with detector settling
   hold_a first tracked a detector that was still settling at reading a's level, so its time
   constant included the detector's. The deck now holds reading a's level for 30 ns before
   sample_a rises.

Driver phase missing from the model
   The first model took its phase from the output side alone and gave 1.05 degrees of AM-PM up
   to +6 dBm at ss_hot, where the transistors' output moved 3.35 degrees between small signal
   and +6 dBm. The quasi-static transfer carries no phase, while the driver's input capacitance
   and cascode pole move with drive. A tone ladder of the driver with its drains held at vdd now
   gives the driver's own phase against its gate swing, at code 16, and the model adds it. The
   model then reads 3.79 degrees at ss_hot and 1.39 at tt, against 3.35 and 1.13 on the
   transistors.

Comparator reading the holds before the pedestal
   The logic bench found three cases in 49 whose final code lay one or two codes below the
   search on the model's settled decisions (tt at -2 dB and -4 mV, ff_cold at -2 dB and -4 mV,
   and tt at -30 dB with no offset). The model's comparator took the holds on the latch edge,
   which is the step in which sample_b falls, one step before hold_b's pedestal lands, so every
   timed decision lacked that pedestal (76.5 uV at tt). The model now reads the holds at the
   end of its decision time, as the StrongARM evaluates them behind its RC latch delay, and the
   logic bench has no failure.

Tone setting of the model at ss_hot
   With the pedestal in the decision, the model's tone setting at ss_hot missed +6 dBm by
   0.201 dB after three calibrations, because its code rose from 19 to 22 as the tone came
   down. The model bench allows six calibrations, and takes four there. The transistor benches
   keep their three for their run time.

433 MHz band
------------

The entries below were met while adding the 433 MHz band. Their figures are from ``signoff sim``
runs of the named bench with ``-D band=433`` (or the 915 MHz band where the entry says so), with
the drawn core extracted.

Passives scaled by reactance
   The first 433 MHz band file scaled every passive to the 915 MHz reactances. At 433 MHz the
   stack's input loss is about 3.5 kohm against 0.76 kohm at 915 MHz, because its gate
   resistor in series with the gate capacitance loses less, and the design review (B2) estimated
   3 to 5 dB more gain from the loaded secondary. The calibration would have cut the driver current to match and moved the code towards
   the bottom of its range. The 433 MHz passives are now designed to the transimpedance from the
   driver's differential current to the stack's bottom gate, which the interstage bench compares
   with the 915 MHz set at every corner (row interstage_band_match).

Output instability with a large secondary
   A secondary of five times the 915 MHz inductance (100 nH, with a 4.4 nH primary) let the
   stack's input loss hold the loaded Q near 9, but it raised the impedance behind the stack's
   gate until the stack's output reflected gain near 400 MHz. The stability bench read abs(S22)
   of 1.21 at 398 MHz and K of -17280 at ff_cold, three corners were unstable, and the same
   oscillation stretched vb1 settling to 399 ns and the bias start-up to 479 ns at ff_cold. The
   secondary is now 42 nH, the 915 MHz reactance, which leaves a loaded Q of about 12, and a
   4.2 nH primary brings the transimpedance back to its 915 MHz value.

Undamped resonance of the drains above 1 GHz
   The driver's drains show negative conductance above about 1.3 GHz. With a small primary
   alone the resonance of its leakage inductance sat near 7 GHz, where nothing damps it, and the
   S-parameters at the pads cannot see it. The 433 MHz band puts 1 pF across the primary, which
   moves that resonance to 3.4 GHz, where the stack's gate resistor damps it. The drain_damping
   bench parts the driver's drains from the primary and reads the net conductance of driver and
   interstage at every resonance from 1 to 12 GHz at codes 0, 16 and 31 (row
   drain_resonance_damping, at least 0 mS).

First trial after full drive
   At ss_hot in the 433 MHz band the whole bench calibrated to code 15 with 0.317 dB of flatness,
   and the gain bench read 0.527 dB of deviation at +6 dBm against 0.5 dB. The first trial at
   code 16 read 2.9 mV of compression where the output showed 0.11 dB of expansion, and the
   four later trials then held their bits. The settle cycles ran both attenuators at 0 dB, so
   cycle A of the first trial followed 100 ns of full drive, while every later cycle A follows a
   cycle C at the same attenuated drive. The output network and the detector had not recovered
   within the cycle. The logic now sets the input attenuator to 6.02 dB through the settle
   cycles. In the 433 MHz sign-off run of commit 41c30d7 ss_hot then chose code 20 with 0.107 dB
   of flatness and 0.228 dB of deviation at +6 dBm, and in the 915 MHz run the codes and
   flatness at the four corners came out as before the change.

Tone correction at 433 MHz
   With the 915 MHz slopes the whole and gain benches at ff_cold in the 433 MHz band took three
   calibrations. The first calibration chose code 12 and missed by +0.93 dB, because the tone
   was set at code 16, and the code then held at 12 while the tone moved by 1.5 and then
   -0.56 dB, so the output followed the tone whole and the 0.62 slope overshot by 0.56 dB. The
   slopes are now kept for each band. At 433 MHz they are the ones that the whole bench
   measured, 1.0 where the code held (tt, ss_cold and ff_cold) and 0.50 at ss_hot, where the code
   rose from 18 to 20.

Windows sized in periods inside timelines in ns
   The detector benches counted their windows in carrier periods inside timelines fixed in ns.
   At 433 MHz the detector_slope settling scan of 44 periods (101.6 ns) crossed the hold
   connections at 150 and 250 ns, its ripple window of 18 periods was half outside the 22 ns of
   tracking, the detector bench's level window opened before time zero, and the stack bench's 50
   periods (115.5 ns) ran past its 80 ns drive steps. Every window is now floor(segment x
   carrier) whole periods inside its segment, and a bench prints no figure, or fails, when a
   window has no whole period or an event falls inside it. A run with a 300 MHz carrier left the
   detector bench's 3 ns windows with no whole period, and every row came out unmeasured.

Floating plates of the detector's band section
   The first band section left its capacitor plates floating behind off switches at 915 MHz. A
   level step pulled each plate below vss, and it leaked back through the switch for tens of ns,
   so detector_settling at 915 MHz read "not settled" at tt, ss_cold and ss_hot. With band low
   each plate is now tied to its top node by a small switch.

Carrier ripple of the detector at 433 MHz
   Without a band section the carrier ripple on the holds grows from 0.229 to 4.40 mV at ff_cold,
   and the hold pedestal difference reaches -7.49 mV. The section switches 5 pF onto the
   follower output and 1.5 pF onto v_det with band high, which takes the ripple to 1.70 mV and
   the pedestal difference to -0.98 mV at ff_cold, a reduction of 2.6 times where the plan asked
   for about 8. Three attempts did not reach 0.5 mV with settling within 40 ns and acquisition
   within 20 ns at ss_hot. Plates of 7 and 2.5 pF gave 1.13 mV at ff_cold but 41.6 ns of
   settling and 20.8 ns of acquisition at ss_hot, and 10 and 3.5 pF with twice the follower
   current gave 0.83 mV with v_det 45 to 50 mV lower. An 80 kohm RC ahead of the follower with
   those plates gave 0.37 mV at ff_cold and over 41 ns of settling at ss_hot. The settling at
   ss_hot is already 39.3 ns without a section, because at 433 MHz more carrier reaches the bias
   diode through the 10 kohm gate resistor, and its rectified shift reaches the gate only through
   the gate network's time constant. Caps of 35 fF to 1 pF on the bias node, an RC in the gate
   bias feed, a smaller gate resistor and a stiffer cascode bias each mended one step direction
   and broke the other, or cut the slope (39.9 mV/dB at ss_hot with a 5 kohm resistor). The
   follower plate is set by the settling and acquisition at ss_hot, where the follower's output
   resistance is highest and each hold's kick takes longest to recover. The ripple rows at
   ff_cold, hold acquisition at tt and ss_cold, and the pedestal difference at ff_cold stay
   pending at 433 MHz. At the corner's 101 mV/dB slope, 1.7 mV of ripple is about 0.017 dB of
   gain.

Ring-down of the output network after the ladder's large drive
   With the first-cut 433 MHz passives the gain bench at tt missed gain_ladder_settled by 0.073
   dB, because after the ladder's 28 dB drop to the repeated small signal the output network
   rang down for about 80 ns, against about 30 ns at 915 MHz, and the window opened after
   40 ns. The repeated small-signal point now lasts two ladder steps, which gave 0.0000 dB in
   both bands.

Tone correction by the bare miss
   The calibrated output follows only about half of a change of the tone, because the code
   moves against the tone. Correcting by the bare miss took three calibrations at ss_hot
   (+6.68, +6.23 and +6.19 dBm at codes 19, 20 and 21). The correction now divides the miss by
   the slope of the calibrated output against the tone. A first set of slopes, fitted to the
   model's records over 2 dB either side of the tone (0.82, 0.62, 0.59 and 0.56 at tt, ss_cold,
   ss_hot and ff_cold), still took three calibrations at ss_cold in both bands (6.350, 5.797
   and 6.001 dBm at 915 MHz), because the code held and the step overshot. Slopes fitted over
   3 dB either side (0.77, 0.67, 0.60 and 0.62) land every corner of both bands within two. One
   code step moves the calibrated output by 0.2 to 0.3 dB, close to the 0.2 dB tolerance, so
   two calibrations are what the runs show and not a bound. From the third calibration on, the
   correction takes the slope that the last two calibrations measured where it lies between 0.2
   and 1.2 dB per dB, and the benches stop at three calibrations.

Bench output held back until the end
   ``make demo`` printed nothing for the whole-circuit run. signoff keeps a command bench's
   output in command.log in its run folder, and Python buffered its writes to that file until
   it exited. The benches now write each progress line at once, and ``make demo`` follows the
   log while the bench runs.

Two bands side by side on half the cores
   ``bash .ci/run`` with the two bands side by side, each run on half the cores, took 6604 s on
   a clean clone. The 433 MHz run has about half the 915 MHz run's CPU time, so its cores sat
   idle for the second half of the 915 MHz run, which alone took about 4600 s on four cores.
   Running both on all cores at once would put two gain benches on each core, against a
   45-minute limit that a gain bench already uses 27 minutes of on that machine. The bands now
   run one after the other, each on all cores. Locally the 915 MHz run then took 2526 s and the
   433 MHz run 891 s.

Vb1 loop bench with the 915 MHz passives written in
   benches/vb1_loop.sp carried the 915 MHz gate coil and transformer values, so it would have
   judged the 915 MHz network in both bands. It now takes the band file's values.

Crossed corners
---------------

Outside the sign-off, each block's shortest bench and the whole bench ran once on the
schematic, on 2026-12-20 before the drawn blocks were merged in, at six crossings of the specification's ranges, listed in benches/crossed_corners.toml
and run with ``signoff sim benches/crossed_corners.toml BENCH --corner ...``. The detector bench
ran its nominal sample only (``--samples 0``). Every row that these benches print was met at
every crossing, so no crossing needed a repair or a row of its own. The tightest figures are the
stack's saturated power at fs_hot_low and vb1 settling at ff_hot_low_rhigh.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Flatness after calibration (dB), code
     - Stack saturation (dBm)
     - vb1 settling 8 to 4 (ns)
     - Bias start-up (ns)
     - Detector error, nominal (dB)
     - Comparator decision (ns)
   * - ss_cold_high
     - ss, 1.98 V, -40 C, high
     - 0.030, 14
     - 15.23
     - 24.6
     - 102.9
     - +0.023
     - 2.04
   * - ff_hot_low
     - ff, 1.62 V, 125 C, low
     - 0.038, 10
     - 11.36
     - 31.4
     - 83.3
     - +0.021
     - 2.19
   * - ff_hot_low_rhigh
     - ff, 1.62 V, 125 C, high
     - 0.053, 12
     - 11.63
     - 39.1
     - 117.1
     - +0.025
     - 2.11
   * - ss_cold_rlow
     - ss, 1.62 V, -40 C, low
     - 0.011, 14
     - 12.97
     - 21.0
     - 77.4
     - +0.025
     - 5.71
   * - sf_cold_high
     - sf, 1.98 V, -40 C, typical
     - 0.026, 12
     - 15.43
     - 22.1
     - 79.2
     - +0.018
     - 2.27
   * - fs_hot_low
     - fs, 1.62 V, 125 C, typical
     - 0.080, 16
     - 10.76
     - 34.3
     - 109.3
     - +0.025
     - 2.21

At the same crossings the stability bench gave K of at least 493 and abs(delta) of at most
0.960, the vb1 loop a phase margin of at least 108 degrees, the detector_slope bench a slope of
at least 50.9 mV/dB and settling within 33.9 ns, and the comparator a latch-to-cmp time of at
most 9.8 ns.


Ground offset between the replica and the driver
------------------------------------------------

The replica that sets vb1 sits in bias_dac and the driver is a block of its own, so a static
offset between their grounds, or a threshold gradient between them, moves the driver's current
at every code. ``make replica-offset`` runs the whole bench with the driver's ground held above
the bias DAC's by a voltage source in the erdrive top level that the bench writes into its run
folder (benches/erdrive_run.py), on the extracted core, at tt and ss_hot. The calibration takes
up the offset by moving the code, about 0.8 code per mV at tt.

.. list-table::
   :header-rows: 1

   * - Driver ground above the bias DAC's
     - tt: code, flatness after calibration
     - ss_hot: code, flatness after calibration
   * - -10 mV
     - 14, 0.026 dB
     - 16, 0.101 dB
   * - 0 (sign-off run)
     - 19, 0.047 dB
     - 21, 0.081 dB
   * - +5 mV
     - 23, 0.035 dB
     - 23, 0.109 dB
   * - +10 mV
     - 27, 0.027 dB
     - not settled: codes 21, 25 and 26 over three calibrations, the last 0.21 dB above +6 dBm

At +10 mV and ss_hot each correction of the tone moved the code by several steps, and the third
calibration still missed the 0.2 dB window of the tone setting, although its code lay inside the
range. The integration must therefore hold the driver's ground within 5 mV of the bias DAC's,
which the datasheet states. The runs were made with ``signoff sim signoff/erdrive.toml
whole_ground -D driver_ground_mv=N`` at commits a8720c4 to a61d155, which left the circuit and
the whole bench unchanged.

Source of 15 dB return loss
---------------------------

``make source-match`` drives the whole circuit from a tone source whose resistance gives 15 dB of
return loss against 50 ohm, on either side of it (71.6 and 34.9 ohm a side), at tt and ss_hot.
It runs the bench whole_source of signoff/erdrive.toml with ``-D source_ohm``, and the
calibration, tone correction and flatness are those of the whole bench. The figures below are
from that target at commit 071519f, with the core extracted. The calibration holds its flatness
from either source, and the chosen code differs from the matched source's by one to four codes.

.. list-table::
   :header-rows: 1

   * - Source, corner
     - Chosen code
     - Flatness after calibration (dB)
     - Output at the tone (dBm)
     - Calibrations
   * - 50 ohm, tt (sign-off run)
     - 19
     - 0.047
     - 6.006
     - 2
   * - 71.6 ohm, tt
     - 23
     - 0.030
     - 6.183
     - 3
   * - 71.6 ohm, ss_hot
     - 23
     - 0.012
     - 6.198
     - 3
   * - 34.9 ohm, tt
     - 17
     - 0.093
     - 5.999
     - 2
   * - 34.9 ohm, ss_hot
     - 20
     - 0.118
     - 6.190
     - 3


Layout
------

Figures here come from Magic's full rule check of the block's GDS, from ``signoff
extract`` of the block's own configuration, and from ``signoff run`` of that configuration.

Output stack: hold cap against the decoupling
   The first build of the output stack failed capm.2a in Magic's check at 12 places. The hold
   cap's MIM layer stood 0.4 um from the vb2 decoupling's, where the rule asks 0.84 um. The hold
   cap and the divider beside it moved 0.5 um to the right, which leaves 0.9 um, and metal3 joins
   the two bottom plates across the gap.

Output stack: via landings near the MIM caps
   The same build failed capm.11 at 16 places and met3.3d at 5. The metal3 landing of the hold
   cap's top plate stood 1.0 um from that cap's MIM layer (capm.11 asks 1.34 um), and the vb2
   landing stood 0.34 um from the decoupling's bottom plate (met3.3d asks 0.4 um beside a plate
   that wide) and 0.54 um from its MIM layer. The hold cap rose 0.5 um, which leaves 1.45 um, and
   the vb2 landing moved to 1.39 um from the decoupling's MIM layer.

Output stack: via enclosure
   The same build failed via.5a at 8 places, via2.4a at 8 and met3.4 at 1, at the vias of the
   guard ring tap and of the replica's source. A contact drawn as a bare box in Magic leaves too
   little metal on one side for these rules. Every via outside the finger rows is now drawn with
   0.05 um of both metals around it.

Output stack: wide metal1 beside rg1
   The same build failed met1.3b at 7 places. The strap that joins the outer heads of the two rg1
   halves stood 0.155 um from their joined middle head, which is 5.7 um wide, and metal1 wider
   than 3 um needs 0.28 um. The strap moved 0.125 um outward.

Output stack: resistors read as generic poly
   The first ``signoff extract`` matched none of the five resistors, which came out of the GDS as
   res_generic_po. The script ran Magic's full rule check before it wrote the GDS, and that check
   loads Magic's DRC CIF style, so the GDS lacked the resistor implant (RPM, 86/20) on every
   resistor cell. The script now writes the GDS first and checks afterwards.

Output stack: bottom plates closer than 1.2 um
   With Magic's check clean, KLayout's deck failed capm.2b at 2 places, at (32.122, 66.334) and
   (32.122, 51.066), the corners of the hold cap. The deck wants metal3 over the whole gap
   between two bottom plates closer than 1.2 um, corners included, and the metal3 between the
   plates ended at the hold cap's ends. It now reaches 1.1 um beyond them.

Output stack: narrower finger metal
   The finger strips carry 65.6 fF of wiring capacitance from drain to mid node in the
   extraction. Finger metal2 of 0.3 um in place of 0.4 um, over a bare via1, failed via.5a at 304
   places in Magic's check and lowered that capacitance only to 58.3 fF. The fingers keep 0.4 um
   of metal2 over a via1 with 0.05 um of added metal on both layers.

The driver is one row of 404 nfet_01v8 fingers along the block's horizontal centre line.
Each unit of the kit's two-finger generator is a pair finger and its cascode finger sharing
the pair_drain diffusion, and two units mirrored about their drain form a group. The 100
groups run p n n p along the row, so both halves have the same centroid, with a dummy unit
tied to vss at each end. The p half's resistors and coupling capacitors lie above the row and
the n half's are their mirror image below it, so the two halves see the same wiring
capacitance to within 1%.

Driver: Gate contacts of neighbouring fingers on one side
   The first row mirrored each group's second unit left to right and turned the p groups
   upside down, so that one side of the row reached every pair gate of one half. Neighbouring
   gates then had their poly contacts on the same side, 0.48 um apart, and the DRC found 151
   poly.2 and 155 li.3 errors in the kit's KLayout deck and 453 poly.2 errors in Magic's
   rules. At l = 0.15 um the generator's contacts must alternate from end to end of the row,
   so the second unit of each group is now turned through 180 degrees. Each side then carries
   the vcas rail and the gate rails of both halves, and metal4 drops take each half's gate
   across the row to its rail on the far side.

Driver: Guard ring corners
   The side bars of the row's guard ring stopped 0.1 um short of its top and bottom bars,
   which gave 4 m1.2 errors in KLayout's deck and 12 met1.2 errors in Magic's rules at the
   four corners. The side bars now run the ring's full height.

Driver: Decoupling capacitor next to the vcas pads
   The metal3 pads that take vcas up to its metal4 bar were 1.0 um from the bottom plate of
   the decoupling capacitor, against 1.2 um in KLayout's capm.2b_a and 1.34 um in Magic's
   capm.11 (2 and 10 errors). The capacitor sits 1 um further out.

Driver: Gates joined to vss
   After the row was reworked, LVS found gate_p and gate_n joined to vss. The layout script
   still drew the first row's guard ring at 5.0 um from the centre line, and its metal1 crossed
   the stubs of the outer gate rails, which now reach 5.11 um. With that ring removed the
   layout matches.

Driver: Gate rails coupled to each other and to the drains
   With metal3 straps over the middle and outer gate rails, the extraction gave 120 fF between
   gate_p and gate_n and 26.7 fF from each drain to its own gate, and driver_gm read 17.82 mS
   at tt. The rails now stay on metal2, and each half's gate comes from a metal4 bus over its
   resistor strip through 16 metal4 drops spread along the row. The coupling is 52 fF between
   the gates and 12.7 fF from each drain to its own gate. A further 9.2 fF from each drain to
   the other half's gate cancels part of that Miller capacitance under differential drive.

Driver: Capacitance of pair_drain
   The generator's metal1 strip over every contact stripe coupled each pair_drain stripe to
   its source and drain neighbours along their whole 5 um, which gave 117 fF from pair_drain
   to vss and 111 fF to the drain of the same half. The units are now generated with
   viasrc 0, so the pair_drain stripe keeps its local interconnect only, and one contact under
   its via joins it to its bus. The figures fell to 75 fF and 67 fF, and driver_gm at tt rose
   from 17.87 to 17.99 mS.

Driver: Gate resistors below Magic's poly resistor width
   Magic extracts a res_high_po's length as its drawn body plus 0.16 um, so the kit's
   generator draws the schematic's l = 0.5 um gate resistors with a body of 0.34 um. Magic's
   P+ poly.1a checks every side of the body against 0.35 um and reported all 24 gate
   resistors, while the kit's KLayout deck passed them. The gate resistors are now l = 0.51 um
   in the schematic and in the layout, a 0.35 um body, which raises each half's 8.35 ohm gate
   resistance by 0.55%. Both rule checks pass, and driver_gm on the extracted block is the same
   to four digits at every corner.

.. list-table:: Driver transconductance, from signoff run signoff/driver.toml and signoff sim --schematic
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - driver_gm on the schematic without wire loads (mS)
     - 18.30
     - 20.14
     - 14.18
     - 22.97
   * - driver_gm on the extracted layout (mS), at least 11
     - 17.99
     - 19.85
     - 14.01
     - 22.52

The block measures 228.5 by 216.2 um (driver.area_um2 = 49402), its extracted wiring
capacitance is 4.43 pF, most of it the 1.43 pF from each pad to its gate node over the
coupling capacitors, and LVS matches with the dummies dropped. The table and these figures are
for 17 coupling units a side. With the 16 units of the current layout (Driver: vb1 settling on
the extracted core), signoff run signoff/driver.toml at commit 254680e gives driver_gm 18.01,
19.88, 14.03 and 22.53 mS at tt, ss_cold, ss_hot and ff_cold, and 4.24 pF of wiring capacitance.

The bias DAC is one block of 11112 um2 (bias_dac.area_um2 in signoff run signoff/bias_dac.toml).
Its 31 current units and the 5/0.5 reference diode form an array of five rows of 19 pfets
with a ring of dummies, where every binary weight is point-symmetric about the bit 0 unit in
the centre. The offset's 15 units are odd in number, so a triangle of three offset units
faces a triangle of three dummies. Each weight has its own steering row beside the array,
whose lane runs straight into the array row of the same net. The replica and its cascode
are one row of 150 fingers each with a shorted dummy at each end, in their own substrate
ring. The reference mirror is one column of 2/1 nfets with the iref diode in the middle and
the pref and stack copies in common centroid about it. The extracted wiring capacitance is
1.55 pF, and dac_dnl on the extracted block reads 0.0085 LSB at its worst corner against
0.5 LSB. The fault check of that run plants one bit 4 unit on the offset's lane of the array plan,
and dac_dnl then fails.

Extracted core with merged fingers
   Magic's extraction gives every finger its own device, 1,051 devices in the three drawn
   blocks against 62 instances in their schematics, and the whole bench at tt on that netlist had
   simulated 378 ns of its 500 ns tone search after six minutes. The whole circuit therefore
   simulates each block's extraction with its parallel fingers merged by
   python/erdrive_layout/reduce.py, where areas and perimeters are averaged so that m times each
   equals the fingers' sum, and every parasitic capacitor stays. The first reduction also merged
   the gate resistors, and driver_gm fell from 17.99 to 15.82 mS at tt. ngspice ignores m on an
   instance of the kit's fixed-width resistor res_high_po_5p73 inside a subcircuit, so twelve
   parallel 8.4 ohm units simulated as one. The reduction now merges transistors only. Each
   block's row then reads the same on the merged and on Magic's own netlist, in ``signoff run
   --only pex,spec`` at commit e668ea9 of each block's configuration and of a copy of it in build/
   that names the merged netlist as its extraction. The driver then still had 17 coupling units.

   .. list-table::
      :header-rows: 1

      * - Row
        - Netlist
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
      * - driver_gm (mS)
        - Magic's, merged
        - 17.9905, 17.9905
        - 19.8512, 19.8512
        - 14.0074, 14.0074
        - 22.5168, 22.5168
      * - dac_dnl (LSB)
        - Magic's, merged
        - 0.008529, 0.008529
        - 0.005111, 0.005105
        - 0.005846, 0.005845
        - 0.001511, 0.001511
      * - stack_alone_saturation (dBm)
        - Magic's, merged
        - 13.5776, 13.5776
        - 13.1690, 13.1690
        - 11.0167, 11.0167
        - 15.2794, 15.2795

Driver: vb1 settling on the extracted core
   The first sign-off run on the drawn core gave vb1_settling_8to4 40.13 ns at ss_hot against
   40 ns, where the schematic had given 38.23 ns. Taking each block's parasitic capacitors out
   of the extracted netlist in turn showed the driver's to cost 1.9 ns and the other blocks'
   under 0.05 ns. The extraction adds 1.43 pF between each pad and its gate node, the plate
   fringe of the 17 coupling units, which the kit's area-only MIM model leaves out, so vb1 had
   4.6% more coupling capacitance to charge. The coupling is now 16 units a side (29.1 pF), one
   fewer in the top row, and the extraction gives 1.35 pF of fringe, 30.4 pF in all.
   vb1_settling_8to4 reads 37.70 ns at ss_hot on the extracted core, and driver_gm 18.01 mS at
   tt. Both rule checks and LVS pass.

Compression sweep
-----------------

``make sweep`` runs the bench sweep of signoff/erdrive.toml in the 915 MHz band at each corner
through one ``signoff sim``, so the device models, supplies and temperature are those of the sign-off
corners. No row reads the bench, so ``signoff run`` leaves it out. For each code from 0 to 31
the bench forces the code through kit buffers and makes three runs. An AC analysis at the band's carrier
estimates the small-signal gain. A bias-only transient gives the time at which vb1 and vb2
have settled to 0.1 mV. A transient ladder of ten drive points, measured over the last 60 ns of
each, then starts late enough for its first window to follow the settled
bias. The drive points are placed to give -18, -6, -3, 0, 3, 5, 7, 9 and 11 dBm of output at
the estimated gain, so the ladder reaches +8 dBm at codes of low gain too. Each of these lasts
100 ns, and the -18 dBm point is repeated at the end for 200 ns, past the output network's
ring-down. The figures are written to doc/sweep.csv, one row for each
corner and code, and plotted in doc/sweep.png.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Meaning
   * - ss_db
     - small-signal gain, from the first drive point (dB)
   * - dev6_db, dev8_db
     - gain at +6 and +8 dBm of output less ss_db, signed, interpolated against output power
   * - step6_db
     - dev6_db of the next code less dev6_db of this code
   * - flat6_db
     - gain at +6 dBm of output less the gain at 6.02 dB less drive, which is what the
       calibration compares. The search keeps a trial bit where it is positive.
   * - ss_repeat_db
     - small-signal gain at the end of the ladder less that at its start
   * - ss_estimate_db, settle_ns, top_dbm
     - the AC estimate, the bias settling time after the start of the supply ramp, and the
       highest output of the ladder
   * - reason
     - why a figure is missing, or a remark where ss_repeat_db exceeds 0.02 dB
   * - run
     - the command, the commit and the run folder that made the row

A code whose runs fail, or whose ladder does not reach +8 dBm, keeps its row with the figures
that it has and the reason. ``make sweep`` then still writes both files, and fails afterwards.
The corners default to all four, and ``make sweep SWEEP_CORNERS="ss_cold ss_hot"`` runs a
subset. Each code takes about 2 minutes of CPU time.

Results
~~~~~~~

The committed doc/sweep.csv and doc/sweep.png were made by ``make sweep`` at commit a076a5a,
which ran ``signoff sim signoff/erdrive.toml sweep --schematic --corner
tt,ss_cold,ss_hot,ff_cold -j 4 -D sweep_codes=0-31`` into
build/signoff/erdrive.sim.sweep/spec/sweep/. The sweep simulates the schematics, and the drawn
blocks' schematics carry no wire loads because their extraction replaces them in the sign-off.
All 128 codes gave every figure, in 64 minutes of wall time on four cores.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ss_db at code 0, at code 31 (dB)
     - 12.42, 21.50
     - 14.57, 23.65
     - 7.28, 17.36
     - 16.14, 24.28
   * - flat6_db at code 0, at code 31 (dB)
     - +0.90, -0.20
     - +0.93, -0.21
     - +1.77, -0.29
     - +0.38, -0.17
   * - flatness crossing, between codes
     - 15 and 16
     - 14 and 15
     - 18 and 19
     - 9 and 10
   * - dev6_db, dev8_db at the lower code of the crossing (dB)
     - +0.015, -0.101
     - +0.087, -0.099
     - +0.133, -0.321
     - +0.022, -0.084
   * - step6_db at the crossing (dB)
     - -0.030
     - -0.034
     - -0.050
     - -0.027
   * - codes whose step6_db exceeds 0.08 dB in size
     - 0 to 5
     - 0 to 6
     - 0 to 12
     - 0 to 1
   * - largest ss_repeat_db in size (dB)
     - 0.0003
     - 0.0004
     - 0.0025
     - 0.0000

The flatness that the calibration compares now falls through zero inside the range at every
corner, between codes 9 and 19, so the search has at least 9 codes of margin to either end. At
the crossing the code step is at most 0.050 dB, inside the 0.08 dB budget, and the deviations
at +6 and +8 dBm lie well inside the specification's 0.5 and 1 dB. The large steps sit at the
low codes, which the search passes only at its first trials. With the bias cascoded and the
stack biased from vpa, the small-signal gain repeated at the end of each ladder agrees with the
first within 0.003 dB at every code.

First-cut results
~~~~~~~~~~~~~~~~~

The first cut's sweep covered ss_cold and ss_hot only. It was made by
``make sweep SWEEP_CORNERS="ss_cold ss_hot"`` at commit fd00a7b, which ran
``signoff sim signoff/erdrive.toml sweep --corner ss_cold,ss_hot -j 4 -D sweep_codes=0-31`` on
the schematic into build/signoff/erdrive.sim.sweep/spec/sweep/ss_cold and ss_hot. The run took
210 minutes of CPU time for the 64 codes, and 112 minutes of wall time.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss_cold
     - ss_hot
   * - flat6_db at code 0, at code 31 (dB)
     - +2.57, +0.36
     - +3.63, +0.14
   * - change of flat6_db from code 30 to 31 (dB)
     - -0.019
     - -0.030
   * - ss_db at code 0, at code 31 (dB)
     - 8.88, 16.96
     - 1.19, 13.48
   * - dev6_db, dev8_db at code 31 (dB)
     - +0.59, +0.61
     - +0.29, +0.05
   * - step6_db from code 30 to 31 (dB)
     - -0.028
     - -0.043
   * - codes whose step6_db exceeds 0.08 dB in size
     - 0 to 11
     - 0 to 20
   * - codes with ss_repeat_db above 0.02 dB
     - 0 to 5
     - 0 to 12

At both slow corners the flatness that the calibration compares stays positive at every code
and falls steadily with code, so every trial keeps its bit and the search ends at code 31, as
the whole bench found. The flatness crossing lies above the code range at both corners. A
straight extrapolation of the last step puts it about 5 codes above code 31 at ss_hot and at
least 19 codes above it at ss_cold, where the steps are still shrinking, so the DAC range must
reach well beyond today's top code at ss_cold. At code 31 the +6 dBm deviation of ss_cold,
+0.59 dB, exceeds the specification's 0.5 dB, while ss_hot is within it. Near the top of the
range the code steps are 0.028 and 0.043 dB, inside the 0.08 dB budget. The steps grow toward
low codes, where the binary DAC's step is large against its current. At the low codes the
driver sits below threshold, and the small-signal gain does not recover within 100 ns after
the large drive points, so those rows carry a remark.
