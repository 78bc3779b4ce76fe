Design review
=============

The plan of erdrive was reviewed before design work by reviewers who had no part in it and who
worked concrete failing cases through it by hand. The table keeps each finding with its
severity, the fix that the design carries or the reason for none, the test or run that covers
it, and the figure that run gave on the first cut. Every figure is from the schematic, from the
sign-off run named in the last column, made on 2026-12-19. A finding whose covering part is not
built yet says so.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and what it gave
   * - R1
     - vb1 carried the input coupling caps and was driven only by a diode replica, so at ss_hot the
       bias was still moving when a reading was held.
     - Blocks cal_choice and the function rows.
     - The pad is referenced to vss with the coupling caps between pad and gates. vb1 is driven by
       a diode replica of a whole driver half, which has the gm of that half and no feedback loop,
       so no stability bench applies. The next trial code is applied at the falling edge of
       cycle C, 75 ns before the next reading. The replica's gm in weak inversion against 62 pF of
       pad coupling still misses the 40 ns budget, so this stays open.
     - vb1_settling bench, 0.1 mV (about 0.01 dB of gain) after code steps 8 to 4 and 1 to 0:
       87 and 91 ns at tt, 95 and 96 ns at ss_hot, 65 and 77 ns at ff_cold. Pending.
   * - R2
     - A tone fixed from typical calibrates at +3 dBm at ss_hot and +9 dBm at ff_cold.
     - Blocks cal_error and the gain_flat rows.
     - The whole and gain benches set the tone at each corner from the output with reset held
       (code 16, 0 dB), and correct it once when the calibrated output misses +6 dBm by more than
       0.5 dB. The detector bench drives the corner's +6 dBm and 0 dBm tap levels.
     - Output at the tone after calibration: +6.45 dBm at tt, +5.98 at ss_cold, +5.66 at ff_cold.
       At ss_hot the search ends at code 31 and the output stays at +6.95 dBm after the
       correction, so flatness is left unmeasured there. Pending under function_corners.
   * - R3
     - A binary DAC into a near-threshold replica gives code steps that shrink with code, and the
       search keeps the lower code of a crossing.
     - Blocks cal_choice at low-code corners.
     - A 12.5 uA step over a 75 uA offset into a 500 um replica, so the steps stay small where
       the calibrated codes lie. No degeneration was needed at the first cut.
     - gain bench, step at the chosen code: 0.060 dB at tt, 0.026 at ss_cold, 0.049 at ss_hot,
       0.054 at ff_cold. The 32-code sweep over all corners is not built yet (pending).
   * - R4
     - A single detector pole fast enough to settle leaves carrier ripple on the live reading,
       and the comparator strobes the instantaneous value.
     - Blocks cal_error.
     - Two-pole low-pass with a follower, two matched hold channels so the comparator sees two
       held values, and detector bias from ib_det.
     - detector_slope bench: carrier ripple 0.033 to 0.362 mV and second-harmonic ripple 0.020 to
       0.047 mV over the corners. Settling is 44.8 ns at tt and longer at the slow corners
       (pending). detector bench with 30 seeds at every corner: within -0.250 and +0.117 dB.
   * - R5
     - Pad switches at vb1 have an overdrive that spreads with corner, so the input step and the
       tap step move apart.
     - Degrades margin on the function and gain_flat_6dbm rows.
     - Both pads referenced to vss, and each state of each pad through one identical series
       switch.
     - attenuator bench: 6.003 to 6.027 dB. detector_slope bench: tap step 6.022 to 6.048 dB.
       Input step minus tap step: -0.024 dB at tt, -0.039 at ss_cold, -0.031 at ss_hot,
       +0.005 at ff_cold, inside the 0.05 dB budget.
   * - R6
     - The pad's load reflects because of gate and pin capacitance, and a real source then moves
       the step by tenths of a dB.
     - Degrades margin, blocks flatness with a real source.
     - Nothing sits between the pins and the pad, 30.9 pF coupling caps, and 15 nH gate coils that
       cancel the coupling caps and the pad's pin capacitance. The res_high_po termination and pad
       spread together with the switches, so 20 dB is not reached at every corner.
     - attenuator bench, return loss in the 0 dB and 6.02 dB states: 40.4 and 27.6 dB at tt,
       19.3 and 18.9 dB at ff_cold (pending). The whole-circuit case with a 15 dB return-loss
       source is not built yet (pending).
   * - R7
     - Every bias copies a constant current, so gain at the calibrated code falls to about 7.6 dB
       at ss_hot.
     - Blocks gain_small_signal.
     - The stack idles at 9 mA, which lets the calibrated codes sit higher, and the gain at the
       typical corner is 17.5 dB.
     - gain bench, small-signal gain: 17.53 dB at tt, 16.95 at ss_cold, 13.45 at ss_hot, 22.18 at
       ff_cold. stability bench at ff_cold: lowest K 9.6, highest abs(delta) 0.953.
   * - R8
     - The +6 dBm error terms summed above the limit, and the detector sum left out ripple and
       the pedestal.
     - Degrades margin, risks cal_error and gain_flat_6dbm.
     - The budget of the plan (detector 0.20 dB, code step 0.08, pads 0.05, shape 0.10) with the
       block budgets it implies.
     - The measured terms are summed below. The detector row gives the whole path's error with
       mismatch directly.
   * - R9
     - The gain bench and the detector search exceed the CPU budget, so four corners, logic, flow
       and faults overrun 30 minutes on 8 cores.
     - Degrades margin on CI time.
     - Drive ladders in one transient, 100 ns a point, a detector search of six steps, and the
       CPU time of every bench written down.
     - The CPU time of each bench at tt is in the README. The sign-off run took 37 to 41 minutes
       on 8 cores without the model, flow and faults, over the 30-minute aim, on the first cut.
       ``bash .ci/run`` on a clean clone at commit 28c4caa, with the model, logic, flow and
       faults, took 37.5 minutes, over the 30-minute aim and within 45.
   * - R10
     - The Q = 15 match loses 0.45 to 0.9 dB, so the stack needs more than its 20 mW line, and
       PAE at P1dB is below the stretch row.
     - The stretch row pae_p1db is likely unmet. The 50 mW row still holds.
     - Stack budget of 26 mW, about 33 mW in all. The first cut spends 37 mW at +8 dBm, most of
       it in the 9 mA stack idle current.
     - gain bench: 37.1 mW at +8 dBm at tt on the first cut, 44.3 mW on the drawn core. Model
       bench (sign-off run at 923bc98): PAE at P1dB of 26.7% at tt, where the stretch row holds,
       27.5% at ss_cold, 18.7% at ss_hot and 32.4% at ff_cold.


Findings R1 to R4, R6 and R9 were still open on the first cut. The repairs of the first cut's
review closed them: R1 through F9, R2 through F13, R3 through F1 and F2, R4's settling through
the detector's changes (detector_settling is met at every corner), R6 through the whole-circuit
case of F3 and ``make source-match``, which keeps the flatness after calibration within 0.118 dB
from sources of 71.6 and 34.9 ohm at tt and ss_hot (design notes, Source of 15 dB return loss),
and R9's CPU time is given in the README. R6's return loss of 20 dB stays pending at ss_hot and
ff_cold (F3).

Summed detector-path error
--------------------------

The plan allots 0.20 dB at 3 sigma to the detector path out of the 0.5 dB flatness limit at
+6 dBm. The detector bench measures the whole path at once. It drives the output stack and its
match, so the direct and attenuated readings carry the output's own harmonics, and it measures
the gain error of each trial at rf_out. Its mismatch statistic is therefore the sum of the
terms below, which the block benches give one by one. The block figures are from signoff sim runs
of the schematic made on 2026-12-20, and the last two rows from the sign-off run on the drawn core
named in the review of the first cut, at typical with the worst corner in parentheses. The harmonic
term is the difference between the detector bench's nominal flip with the stack as source and
with a pure sine of the same fundamentals.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term (bench, typical unless stated)
     - Measured
     - In dB at the slope
     - Budget
   * - detector slope at the +6 dBm tap level (detector_slope)
     - 78.5 mV/dB (54.8 at ss_hot)
     -
     - at least 40 mV/dB
   * - comparator offset, nominal (comparator)
     - 0.28 mV (0.34 at ff_cold)
     - 0.004 dB
     - sigma 1.5 mV
   * - comparator trip point, sigma of 30 seeds (detector)
     - 1.25 mV (1.52 at ss_hot)
     - 0.016 dB (0.028)
     - 1.5 mV
   * - hold pedestal difference (detector_slope)
     - 0.08 mV (0.30 at ff_cold)
     - 0.001 dB (0.003)
     - 0.5 mV
   * - hold droop, a and b (detector_slope)
     - under 0.002 mV
     - 0.000 dB
     - 0.5 mV
   * - carrier and second-harmonic ripple at a hold (detector_slope)
     - 0.058 and 0.038 mV (0.23 mV carrier at ff_cold)
     - 0.001 dB (0.002)
     - 0.5 mV
   * - tap step error (detector_slope)
     - +0.013 dB (+0.027 at ss_hot)
     - 0.013 dB (0.027)
     - 0.03 dB
   * - harmonic content of the two readings (detector, stack against pure sine)
     - +0.012 dB (+0.020 at ss_cold)
     - 0.012 dB (0.020)
     - 0.05 dB
   * - whole path with 30-seed mismatch, mean - 3 sigma and mean + 3 sigma (detector)
     - -0.037 and +0.098 dB
     - 0.098 dB
     - 0.20 dB at 3 sigma
   * - the same at ss_cold, ss_hot and ff_cold (detector)
     - -0.019 to +0.112, -0.059 to +0.157, -0.032 to +0.073 dB
     - 0.157 dB
     - 0.20 dB at 3 sigma

The worst corner, ss_hot, spends 0.157 dB of the 0.20 dB that the plan allots. Its mean of
+0.049 dB is mostly the tap step and the harmonic term, and its sigma of 0.036 dB is mostly the
comparator's trip point at the corner's lower slope. The means at every corner are positive,
because the attenuated tap reads a little low and the direct output carries more second
harmonic.


Second review of the plan
-------------------------

A second reading of the plan raised one case, which held.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and what it gave
   * - S1
     - The logic raises latch on the clock edge at which sample_b opens. The StrongARM decides
       within a fraction of a nanosecond while hold_b is still partly connected, and its kickback
       into the hold cap reads as several mV of offset in every decision.
     - Blocks cal_error.
     - Ten sky130_fd_sc_hd__dlygate4sd3_1 cells delay the comparator's latch input. The detector
       and comparator benches drive sample_b and latch from one clock edge through kit buffers,
       as the logic does. At ss_cold the slower delay chain pushed the decision past the falling
       clock edge where the logic registers cmp, which a wider, shorter input pair fixed.
     - comparator bench, time from sample_b fully open to evaluation: 3.65 ns at tt, 2.58 at
       ss_cold, 3.17 at ss_hot, 2.36 at ff_cold (row latch_after_hold, at least 2 ns). Latch pin
       to cmp at 0.5 mV: 10.47 ns at ss_cold (row comparator_in_time, at most 20 ns).



Review of the first cut
-----------------------

The first cut was reviewed on its schematic sign-off run, with the same method. Its findings
are numbered F1 to F15. Each row names the fix and the run that shows it. Unless the row says
otherwise, figures are from ``signoff run signoff/erdrive.toml`` of 2026-12-20 at commit 254680e,
with driver, bias_dac and output_stack extracted from their layouts and the other blocks from
their schematics, given as tt, ss_cold, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and what it gave
   * - F1
     - The search ended at code 31 at ss_cold and ss_hot, where ss_hot still gave +6.95 dBm after
       its tone correction and ss_cold gave 0.616 dB at +6 dBm. The diode replica ran at a third
       of the driver's current density, and by a different share at each corner.
     - Blocks function_corners and gain_flat_6dbm.
     - The driver and its replica are cascoded, so both drains sit at 0.3 to 0.4 V and the
       replica sets the driver's current at every corner. The DAC range was centred on the
       currents that the corners need, measured with the compression sweep's ladders. The row
       calibrated_code holds the chosen code within 3 to 28.
     - whole bench, chosen code: 19, 18, 21 and 16, with function_corners 0.047, 0.069,
       0.081 and 0.011 dB. gain bench, step at the chosen code: 0.029, 0.033, 0.063 and
       0.018 dB. The compression sweep puts the flatness crossing between codes 15 and 16,
       14 and 15, 18 and 19, and 9 and 10 on the schematic.
   * - F2
     - The 32-code compression sweep over all corners did not exist, so the code range could not
       be sized from measurements.
     - Blocks the design of F1.
     - ``make sweep`` writes doc/sweep.csv and doc/sweep.png through signoff's corners. It is not
       part of CI.
     - The first-cut sweep at ss_cold and ss_hot showed no flatness crossing below code 31.
       ``make sweep`` at commit a076a5a measured all 128 codes of the four corners on the
       schematic, with the crossing between codes 9 and 19 (design notes, Compression sweep).
   * - F3
     - The attenuator bench loaded the driver with stand-ins, so its step and return loss were
       not the circuit's.
     - Degrades the step and return-loss figures that the budget relies on.
     - The gain bench measures the input step at the driver's input and the return loss at
       rf_inp on the whole circuit at the calibrated code and the tone, and the stand-in bench
       is gone. The return loss is bounded by the resistor corners (design notes, Input return
       loss against resistor spread), and after three attempts it stays pending with its best
       figure.
     - gain bench: step 6.017, 6.009, 5.997 and 6.045 dB, return loss 26.4, 21.5, 17.0 and
       23.4 dB in the 0 dB state and 25.8, 22.4, 18.0 and 19.7 dB in the 6.02 dB state,
       pending at ss_hot and ff_cold.
   * - F4
     - The detector bench drove a pure sine, while the readings come from outputs of different
       harmonic content.
     - Degrades cal_error.
     - The detector bench drives the output stack and its match from the stack's gate, so both
       readings carry the output's own harmonics at 0 dBm and +6 dBm. The harmonic term, the
       bench's flip with the stack as source against a pure sine of the same fundamentals, is
       a line of the summed detector-path error below.
     - detector bench: harmonic term +0.009 to +0.020 dB over the corners, under the 0.05 dB
       above which it was to be reduced.
   * - F5
     - The detector bench's two levels were 6.007 dB apart, which put +0.014 dB into every
       cal_error sample.
     - Degrades cal_error.
     - The bench measures each trial's gain error at rf_out from the two output amplitudes,
       so zero error means exactly 6.02 dB between the outputs, whatever the drive levels.
     - detector bench: the level ratio no longer enters cal_error. The tap step error is its
       own term of the summed error below.
   * - F6
     - The stack replica was fed from a 1.8 V pfet with 0.39 V across it at ss_cold, so the stack
       idled at 7.8 mA there, and the stack bench fed an ideal 100 uA.
     - Degrades the stack's compression and gain at the slow corners.
     - ib_stack comes from vpa through a g5v0d10v5 mirror with more than 1.5 V across its output.
       The stack bench takes its bias from bias_dac, and the gain bench prints the stack's idle
       current from the whole circuit.
     - gain bench, stack_idle_ma: 9.18, 8.63, 8.74 and 9.63 mA.
   * - F7
     - The comparator bench cleared its flag when the offset search hit a rail, but no row read
       it, and it ran at 0.55 V at every corner.
     - A failed search passed unnoticed.
     - An offset search that ends at a rail prints no offset figure, so its rows fail, and the
       detector bench's trim search prints no figure when it ends without a 0.02 dB bracket.
       The comparator bench first runs the detector at the tone through the tap's 6.02 dB
       state and takes that corner's reading level.
     - comparator bench at every corner: decision at 0.5 mV 2.23, 4.44, 2.84 and 1.78 ns,
       latch pin to cmp 6.62, 10.83, 9.17 and 4.85 ns, every offset search inside its
       range.
   * - F8
     - Each quarter of the transformer primary had Q = 15, so the whole primary had Q = 30.
     - Overstated the gain and understated the loss.
     - Each half now carries half the loss of the whole primary at Q = 15.
     - An AC impedance of the primary alone gives Q = 15.0 at 915 MHz. Every run of the whole
       circuit uses the corrected model.
   * - F9
     - vb1 settled in 65 to 96 ns against the 40 ns budget, driven by a diode replica of 3.4 mS
       against 62 pF, and the bench took its final value too early and at too loose a tolerance.
     - Blocks the settling budget and risks cal_choice.
     - The replica is one and a half driver halves at one and a half times the driver current and
       drives vb1 from its gate with at least 10.7 mS at code 0. The bench takes each final value
       400 ns after its step and holds 0.05 mV. The replica's loop through its cascode is shown
       stable by the vb1_loop bench, and the power-up of the bias by the row bias_startup.
     - vb1_settling bench: 26.4, 26.0, 37.7 and 19.0 ns after code 8 to 4, and 24.8, 23.8,
       36.0 and 17.6 ns after code 1 to 0, both at 0.05 mV. vb1_loop bench: phase margin at
       least 112.2, 115.7, 108.9 and 115.9 degrees over codes 0, 16 and 31.
   * - F10
     - Device voltages were not checked. At ff_cold a driver drain reached 2.07 V on a 1.98 V
       supply, and the stack's mid node carried 38% of the drain swing.
     - Risks the devices' ratings.
     - The cascode takes the primary's swing, the top gate's hold cap went from 0.85 to 0.42 pF,
       and the gain bench prints every device's peak drain-source and drain-gate voltage and the
       mid node's share at the ladder's top drive, each with a row at the kit's operating limits.
     - gain bench: driver pair at most 0.52 V drain-source and 0.51 V drain-gate, cascodes
       at most 1.71 and 1.08 V, stack devices at most 2.62 V drain-source and 1.87 V drain-
       gate, mid node share 0.51, 0.44, 0.56 and 0.49.
   * - F11
     - The gain ladder's small-signal point came 170 ns after the supply ramp, before the bias had
       settled.
     - Could misstate gain_small_signal and every deviation.
     - Each ladder waits for a bias-only run to settle, and repeats its small-signal point at the
       end. The row gain_ladder_settled holds the difference to 0.02 dB.
     - gain bench, ss_repeat_db: 0.0001, 0.0001, 0.0007 and 0.0000 dB.
   * - F12
     - Seven files included the standard cells from a fixed path to the kit.
     - A clone failed where the kit lives elsewhere.
     - The configuration includes the cells from $PDK_ROOT, and the command benches find them
       there.
     - Every run of CI.
   * - F13
     - The whole and gain benches corrected the tone once, so a working loop could read as a
       failure and the flatness could be taken away from +6 dBm.
     - Could fail function_corners falsely, or pass it at another level.
     - The benches correct the tone and calibrate again until the output lies within 0.2 dB of
       +6 dBm, at most three calibrations, print how many it took, and fail otherwise.
     - whole bench, calibrations: 2, 2, 3 and 1 calibrations, each ending within 0.2 dB of +6 dBm.
   * - F14
     - Comments and documents disagreed with the netlist and the runs (the gate resistor's value,
       the lowest K).
     - Misleads a user of the IP.
     - The driver's comment gives 8.4 ohm, the design notes give the first cut's K as 9.6, and the
       comments of the changed blocks were checked against their operating points.
     - Read against the netlists and the runs named here.
   * - F15
     - ``make demo`` and ``make test`` failed on a fresh machine because only .ci/run installed
       the Python packages.
     - A user could not run the README's commands.
     - The Makefile builds build/venv from python/requirements.txt and runs every script with it,
       and .ci/run calls ``make test``.
     - ``make test`` on a clean clone in CI.


Review of the changed bias plan
-------------------------------

The fixes of F1, F6, F9 and F10 changed the bias scheme, so the changed plan was reviewed
before it was built by a reviewer who had no part in the change and got only the specification
and the plan. Its findings are numbered V1 to V8.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and what it gave
   * - V1
     - The replica's cascode has 0.2 to 0.4 V across it and the driver's cascodes 1.2 to 1.7 V,
       so by the cascodes' own drain-induced barrier lowering the driver runs up to 12.6% above
       its share at ff_cold, which moves the needed codes down to 4.5 there.
     - Breaks the code window at ff_cold.
     - The needed codes were measured through the real replica and DAC, and the always-on units
       went from 22 to 15 to centre them. Each code is about 0.6 of a unit per mV of offset
       between replica and driver, so the 7 codes of margin at ff_cold cover several sigma.
     - whole bench, chosen code: 19, 18, 21 and 16, with function_corners 0.047, 0.069,
       0.081 and 0.011 dB.
   * - V2
     - A series switch that opens takes its unit from saturation to no voltage, and the charge
       kicks the shared gate line, so the DAC current drifts between the two readings of a
       trial.
     - Blocks gain_flat_6dbm.
     - Each weight is steered to vb1 or dumped to vss through a pair of pfet switches, so no
       unit leaves saturation.
     - whole and gain benches at every corner (function and cal_choice rows).
   * - V3
     - The vb1 budget left out the pad resistance behind the coupling caps, which makes the time
       constant 6 to 7 ns at ss_hot rather than 5 ns.
     - Low. The bench as planned would misjudge the margin.
     - The budget is taken as 0.01 dB within 40 ns, and the vb1_settling bench drives the whole
       circuit from 50 ohm sources, so the pad resistance is in the measurement.
     - vb1_settling bench: 26.4, 26.0, 37.7 and 19.0 ns after code 8 to 4, and 24.8, 23.8,
       36.0 and 17.6 ns after code 1 to 0, both at 0.05 mV.
   * - V4
     - The cascode costs up to 0.9 dB of gain, which the gain budget did not carry.
     - Margin on gain_small_signal.
     - None needed. The small-signal gain is measured with the cascodes.
     - gain bench, small-signal gain: 17.73, 19.69, 14.17 and 19.83 dB.
   * - V5
     - The replica sits in bias_dac and the driver in its own block, so a ground offset or a
       gradient between the two blocks moves the driver current, and no bench sees the path
       between them.
     - Margin on the code window and gain_flat_6dbm.
     - No fix in the circuit, because the specification puts the replica in the bias DAC. The
       code window keeps at least 6 codes of margin, and each block's layout brings its vss out
       on wide metal so that the level above can join them at one point. The calibration takes
       up a static offset by moving the code, and the datasheet asks the integration to hold
       the driver's ground within 5 mV of the bias DAC's.
     - ``make replica-offset``, whole bench with the driver's ground offset, extracted core:
       codes 14 to 27 and flatness at most 0.109 dB from -10 to +10 mV at tt and from -10 to
       +5 mV at ss_hot. At +10 mV and ss_hot the tone setting did not settle in three
       calibrations (design notes, Ground offset between the replica and the driver).
   * - V6
     - The low-voltage cascode connection is a feedback loop (replica gate, cascode, vb1), which
       the plan said did not exist, and no bench showed its stability.
     - Coverage of the rule that each feedback loop is shown stable.
     - bias_dac brings the replica's gate out on its own pin, joined to vb1 in erdrive, so a bench
       can break the loop there. The vb1_loop bench gives its phase margin at codes 0, 16 and 31.
     - vb1_loop bench: phase margin at least 112.2, 115.7, 108.9 and 115.9 degrees over
       codes 0, 16 and 31.
   * - V7
     - vcas and the DAC's gate line were charged by small currents, with no stated time from
       power-up to the first reading.
     - Low.
     - vcas takes 140 uA and the stack bias 200 uA, and the row bias_startup holds the bias
       settled within 150 ns of the supply ramp, ahead of the first reading 350 ns after it.
     - vb1_settling bench, startup: 96.5, 113.0, 133.1 and 70.2 ns.
   * - V8
     - The cascode's pole adds AM-PM, estimated at 1.1 degrees at tt and 2.7 at ss_hot up to
       +6 dBm.
     - Low. Uses most of the 3 degree stretch row.
     - The real-number model carries the driver's own phase against its gate swing and the
       output side's phase against its drive, each from a block simulation at the corner.
     - Model bench: AM-PM up to +6 dBm of 1.39 degrees at tt and 3.79 at ss_hot from the model,
       1.13 and 3.19 degrees between small signal and +6 dBm on the transistors. The stretch
       row am_pm holds at tt only.

Review of the 433 MHz band plan
-------------------------------

The plan for the 433 MHz band was reviewed before its design with the same method. Its findings
are numbered B1 to B5. Unless a row says otherwise, figures are from the sign-off runs of
commit 41c30d7 in both bands, ``signoff run signoff/erdrive.toml`` and ``signoff run
signoff/erdrive.toml -D band=433``, with driver, bias_dac and output_stack extracted from their
layouts, given as tt, ss_cold, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and what it gave
   * - B1
     - At 433 MHz and ff_cold the carrier reaches the holds through four sections past their
       corners, so the ripple grows about 16 times from its 915 MHz value.
     - Blocks ripple_carrier_a and _b at 433 MHz.
     - The detector has a section that the band input switches in, 5 pF on the follower output
       and 1.5 pF on the output pole, with each plate tied to its node when the band input is
       low. It takes out 2.6 times more carrier at ff_cold, not the 8 times asked, and three
       recorded attempts at more (design notes, Carrier ripple of the detector at 433 MHz)
       pushed detector settling or hold acquisition at ss_hot past their budgets. The ripple
       rows at ff_cold, hold acquisition and the pedestal difference stay pending at 433 MHz.
     - detector_slope bench at 433 MHz: carrier ripple on hold_a 0.31, 0.15, 0.042 and 1.70 mV,
       detector settling 32.3, 34.6, 39.3 and 25.4 ns, hold acquisition of hold_a and hold_b
       16.2 and 25.4, 25.4 and 20.8, 16.2 and 18.5, 11.5 and 11.5 ns, pedestal difference
       -0.98 mV at ff_cold. The detector's 30 seeds at 433 MHz: -0.032 and +0.080 dB at tt,
       within -0.062 and +0.111 dB at the other corners. The planted fault (the follower plate
       on the filter node) fails detector_slope in the 433 MHz run.
   * - B2
     - 433 MHz passives scaled to the 915 MHz reactances give 3 to 5 dB more gain, and the
       search would move the code towards the bottom of its range.
     - Blocks code_step at ss_hot and calibrated_code at ff_cold.
     - The 433 MHz passives are designed to the transimpedance from the driver's differential
       current to the stack's bottom gate (README, Bands). The interstage bench runs both bands'
       passives into the extracted stack at code 16.
     - interstage bench, 433 MHz against 915 MHz: -0.07, +0.05, -0.37 and +0.30 dB (row
       interstage_band_match, within 1 dB). Gain bench at 433 MHz: codes 17, 15, 20 and 12, code
       steps 0.038, 0.040, 0.050 and 0.027 dB. ``make sweep`` runs the 915 MHz band only.
   * - B3
     - The loss resistors of spice/passives.spice were written at 915 MHz, which leaves every
       coil at Q = 7.1 at 433 MHz.
     - Blocks stack_saturation at ss_hot at 433 MHz.
     - Every loss resistor takes {carrier}.
     - inductor_q bench, lowest and highest Q of the gate coils, interstage windings, rf choke
       and match series coil: 14.99 and 15.00 in both bands. stack bench at 433 MHz:
       stack_saturation 11.24 dBm at ss_hot.
   * - B4
     - The benches counted windows in carrier periods inside timelines in ns, so at 433 MHz
       several windows crossed the next event or opened before time zero.
     - Blocks detector_settling, the stack rows and cal_error at 433 MHz.
     - Every window holds floor(segment x carrier) whole periods inside its segment, and a bench
       prints no figure or fails when a window would cross an event
       (python/erdrive_measure/windows.py, and the same rule inside each deck).
     - tests/test_windows.py. Every row prints a figure in both bands. At 915 MHz, against the
       run of commit 923bc98, figures moved for the causes that README.md lists (Results,
       915 MHz band), among them the whole-period windows of the detector_slope and
       comparator benches. No run changed the windows alone.
   * - B5
     - Two bands at the cost of one band's steps would take CI past its time.
     - CI time.
     - Every transient caps its largest step at 0.0366 of the carrier period (0.0183 where a
       deck used 20 ps), which is the 40 ps of the 915 MHz runs and 84.5 ps at 433 MHz. The
       bands run one after the other on all cores, and the 433 MHz fault runs the
       detector_slope bench only.
     - detector bench at tt, 433 MHz, nominal sample: the flip moved 0.0016 dB between 40 and
       84.5 ps. Locally the 915 MHz run took 2527 s and the 433 MHz run 891 s on 8 cores.
       ``bash .ci/run`` on a clean clone of commit a3fa965: exit 0 in 3802 s, 2555 s of it in
       the 915 MHz run and 1011 s in the 433 MHz run, against the 3600 s asked (README.md,
       CPU time).

Review of the 915 MHz landing
-----------------------------

The signed-off 915 MHz design was reviewed again before the 433 MHz band was added. Its
findings continue the numbering at F16. Runs are named in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and what it gave
   * - F16
     - README.md and the design notes said that ten kit delay cells delay the comparator's latch
       input, where spice/comparator.spice has a 30 kohm and 200 fF RC behind two inverters.
     - Documents.
     - README.md, the datasheet and the design notes now describe the RC. The rest of them was
       read against spice/, benches/, rtl/, model/, the Makefile and signoff/erdrive.toml for
       the same kind of drift, and 26 more places were brought in line. Among them the
       datasheet stated the comparator's decision the wrong way round, described one band only,
       and named report paths and make targets as they were before the files moved.
     - Read of README.md, doc/datasheet.rst and doc/design_notes.rst against the sources at
       commit 41c30d7.
   * - F17
     - code_at_limit stayed inside the co-simulation wrapper, so no transistor run could show
       it, and no run showed a calibration with no tone.
     - Coverage of the calibration status.
     - rtl/cal_fsm_cosim.sv carries code_at_limit out as bit 12 of its output vector, and the
       benches take it through a kit buffer. The whole and gain benches print it in both bands.
       ``make no-tone`` calibrates the whole circuit with no tone at tt in both bands, and the
       datasheet (Calibration status) says what the part does then.
     - tests/test_cal_fsm_cosim.py. Sign-off runs of commit 41c30d7: code_at_limit 0 at every
       corner in both bands. ``make no-tone`` at commit 1f0484f, tt: code 0 with code_at_limit
       high and done 975.4 ns after the release in both bands.
   * - F18
     - benches/ held the datasheet's tables and plots, the results table, the sweep report, the
       calibration plot and the model's records beside the benches.
     - Layout of the project.
     - The report and plot generators are in doc/ beside the documents they write, and the
       model's records (model_records.py and model_records.sv) are in model/. Every make target
       keeps its name.
     - ``make model-records`` at commit 41c30d7 (773 s) gave the same records as before with
       only their commit changed. ``make datasheet-tables`` and ``make datasheet-plots`` at
       commit 41c30d7, and ``make demo``, ``make no-tone`` and ``make flow-png`` at commit
       1f0484f, ran from the new paths.
   * - F19
     - Five test benches wired cal_fsm to the model or its stand-in port by port.
     - Duplicated code.
     - model/calibration_harness.sv joins cal_fsm to the model, with a parameter that leaves the
       model out and takes cmp from the bench. The model bench, the model's records, the logic
       bench, its reset test and tests/cases/cal_fsm_tb.sv all use it.
     - Logic bench in both sign-off runs of commit 41c30d7: 0 failures and 0 unknown outputs
       (rows logic_bench and logic_reset). ``duplicates`` no longer lists those pairs.
   * - F20
     - ``make demo`` printed nothing during the 17 minutes of the whole-circuit run.
     - Usability.
     - The benches write each progress line at once (the tone found, each calibration's code,
       code_at_limit and output, and each tone correction), and ``make demo`` follows the
       bench's log while it runs.
     - ``make demo`` at commit 1f0484f printed the tone search at 77 s, the first calibration
       and its tone correction at 312 s and the second calibration at 526 s, as they came, and
       then code 20, 0.027 dB of flatness and 975.4 ns in two calibrations.
   * - F21
     - doc/calibration.png showed an older run than the one the README named, titled as the
       schematic.
     - Documents.
     - doc/plot_calibration.py titles each plot with its corner, band, view and run, and
       ``make demo`` passes them.
     - doc/calibration.png redrawn from that ``make demo`` run, titled with tt, the 915 MHz
       band and the view (driver, bias_dac and output_stack extracted, other blocks schematic),
       and named by its run.
   * - F22
     - Each tone correction recovered only about half the miss, so the benches needed all three
       calibrations at ss_hot and passed the 0.2 dB tolerance by 0.01 dB.
     - Run time and margin of the whole and gain benches.
     - Each correction divides the miss by the slope of the calibrated output against the tone,
       recorded for each band and corner, and from the third calibration on by the slope that
       the last two calibrations measured. Three calibrations stay the cap, and the benches
       print the count. The datasheet (Normal operation) states the procedure.
     - Sign-off runs of commit 41c30d7, calibrations at tt, ss_cold, ss_hot and ff_cold in the
       whole and gain benches alike: 2, 2, 2 and 1 at 915 MHz, and 1, 2, 2 and 2 at 433 MHz.
