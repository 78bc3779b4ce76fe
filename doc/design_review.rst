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
       on 8 cores without the model, flow and faults, over the 30-minute aim.
   * - R10
     - The Q = 15 match loses 0.45 to 0.9 dB, so the stack needs more than its 20 mW line, and
       PAE at P1dB is below the stretch row.
     - The stretch row pae_p1db is likely unmet. The 50 mW row still holds.
     - Stack budget of 26 mW, about 33 mW in all. The first cut spends 37 mW at +8 dBm, most of
       it in the 9 mA stack idle current.
     - gain bench: 37.1 mW at +8 dBm at tt. PAE at P1dB comes from the model, which is not built
       yet.


Summed detector-path error
--------------------------

The plan allots 0.20 dB at 3 sigma to the detector path out of the 0.5 dB flatness limit at
+6 dBm. The detector bench measures the whole path at once. It drives the output stack and its
match, so the direct and attenuated readings carry the output's own harmonics, and it measures
the gain error of each trial at rf_out. Its mismatch statistic is therefore the sum of the
terms below, which the block benches give one by one. The figures are from signoff sim runs of
the schematic made on 2026-12-20, at typical with the worst corner in parentheses. The harmonic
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
     - -0.023 and +0.080 dB
     - 0.080 dB
     - 0.20 dB at 3 sigma
   * - the same at ss_cold, ss_hot and ff_cold (detector)
     - -0.007 to +0.099, -0.046 to +0.134, -0.022 to +0.060 dB
     - 0.134 dB
     - 0.20 dB at 3 sigma

The worst corner, ss_hot, spends 0.134 dB of the 0.20 dB that the plan allots. Its mean of
+0.044 dB is mostly the tap step and the harmonic term, and its sigma of 0.030 dB is mostly the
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

