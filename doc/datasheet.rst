erdrive datasheet
=================

erdrive is a self-calibrating transmit driver for an industrial wireless sensor chip on SKY130,
for the 915 MHz band and, on the same die with its own lumped passives, the 433 MHz band. It
delivers +8 dBm into 50 ohm within 1 dB of its small-signal gain from -40 to 125 C.
A near-threshold class-AB driver expands its gain as the drive grows, and that expansion cancels
the compression of a two-high class-AB stack of g5v0d10v5 devices. The driver's gate bias comes
from a 5-bit current DAC. At every start-up the calibration logic searches the DAC code so that
the gain at the calibration tone equals the gain 6.02 dB below it. The search compares two held
detector readings that are equal when the gain is flat, so the detector's law drops out of the
result.

The IP is delivered as hand-written SPICE subcircuits for ngspice (spice/), the calibration
logic in SystemVerilog (rtl/cal_fsm.sv) with its OpenROAD flow on sky130hd (flow/), Magic
scripts of the drawn core (layout/), and a timed real-number model of the transmit path and the
calibration loop (model/erdrive_model.sv).

The figures in this datasheet are those of the 915 MHz band. The results of the 433 MHz band at
every corner, and the passives of each band, are in the README (Bands, Results).

Block diagram
-------------

.. code-block:: text

                input_atten        driver                interstage     output_stack    output_match
   rf_inp/n --[0/6.02 dB pi]--||--[CS pair + cascode]--[transformer]--[M1 + M2 stack]--[L, C]--+-- rf_out
                  att_in     30.4 pF  | vb1                             vpa                   |
                                      |                                           tap_atten [0/6.02 dB]
   iref --[bias_dac: steered 5-bit DAC into a cascoded replica]                           | att_tap
                  ^ code[4:0]                                                       envelope_det <-- band
                  |                                                                        |
   cal_fsm <-- cmp <-- comparator (StrongARM) <-- hold_a, hold_b <-- sample_hold <---------+
     clk, rst_n, done, code_at_limit

The driver, bias_dac and output_stack form the drawn core. The attenuators, the envelope
detector, the sample-and-hold and the comparator are delivered as schematics. The driver's gate
coils, the interstage transformer, the stack's RF choke and the output match are lumped models
with a Q of 15 at the band's carrier (spice/passives.spice). They belong to the package and board,
and each band has its own set (spice/band_915.spice, spice/band_433.spice).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rf_inp, rf_inn
     - input
     - Differential RF input, 50 ohm a side to vss through the input attenuator. The pins have a
       resistive path to vss, so a source with a DC level must be coupled through a capacitor
       or a balun.
   * - rf_out
     - output
     - RF output into a 50 ohm load, DC blocked in the match.
   * - iref
     - input
     - Reference current of 10 uA into the pin.
   * - vdd
     - supply
     - 1.8 V supply of the driver, bias, detector path and logic.
   * - vpa
     - supply
     - 3.3 V supply of the output stack, through the RF choke.
   * - vss
     - ground
     - Common ground.
   * - clk
     - input
     - 20 MHz calibration clock.
   * - rst_n
     - input
     - Asynchronous active-low reset. Its release starts a calibration.
   * - done
     - output
     - High when the calibration has finished and the chosen code is applied.
   * - code_at_limit
     - output
     - High with done when the search ended at code 0 or 31 (see Calibration status).
   * - band
     - input
     - Static band select at vdd levels, low for the 915 MHz band and high for the 433 MHz band.
       High switches the detector's 433 MHz section in. It must match the fitted passives and
       is not changed while a calibration runs.

The pins between cal_fsm and the analog blocks (code[4:0], att_in, att_tap, sample_a,
sample_b, latch, det_en and cmp) are internal to the IP. Every analog control runs at vdd, so
no level shifter is needed.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - vpa
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Carrier frequency, band low
     -
     - 915
     -
     - MHz
   * - Carrier frequency, band high
     -
     - 433
     -
     - MHz
   * - clk frequency
     -
     - 20
     -
     - MHz
   * - iref
     -
     - 10
     -
     - uA
   * - RF source and load impedance
     -
     - 50
     -
     - ohm

The four sign-off corners are tt (1.8 V, 3.3 V, 27 C), ss_cold (1.62 V, 3.0 V, -40 C),
ss_hot (1.62 V, 3.0 V, 125 C) and ff_cold (1.98 V, 3.6 V, -40 C), with the kit's high resistor
and capacitor values at the slow corners and its low values at the fast corner.

Calibration
-----------

Normal operation
~~~~~~~~~~~~~~~~

The calibration runs at every start-up, from the release of rst_n, with the calibration tone
applied at rf_inp and rf_inn. The tone is the carrier at the level that gives +6 dBm at rf_out.
A system sets it as the transistor benches do. It measures the output at two drive levels with rst_n held
low (code 16, both attenuators at 0 dB) and sets the tone from the slope between them. It then
releases rst_n, and after done it reads the output at the tone. While that output misses +6 dBm
by more than 0.2 dB it moves the tone by the miss divided by the slope of the calibrated output
against the tone, and calibrates again, three calibrations at most. The calibrated output moves
less than the tone, because the chosen code rises as the tone falls, so the first correction
takes a slope recorded for the band and corner, 0.60 to 0.77 dB per dB at 915 MHz from the
model's records and 0.50 to 1.0 at 433 MHz from earlier transistor runs, and later ones take the
slope that the last two calibrations measured when it lies between 0.2 and 1.2 dB per dB. The
whole and gain benches print each calibration's tone, code and output and the number of
calibrations, which is one or two at the four corners in both bands.

The search runs from the most significant bit down. Each trial code takes three clock cycles:

.. list-table::
   :header-rows: 1

   * - Cycle (50 ns)
     - att_in
     - att_tap
     - sample_a
     - sample_b
     - latch
     - Action
   * - A
     - 6.02 dB
     - 0 dB
     - tracks
     - holds
     - low
     - The bias settles at the trial code and hold_a takes the attenuated drive through the
       direct tap.
   * - B
     - 0 dB
     - 6.02 dB
     - holds
     - tracks
     - low
     - hold_b takes the direct drive through the attenuated tap.
   * - C
     - 6.02 dB
     - 0 dB
     - holds
     - holds
     - high
     - The comparator decides. The detector's reading falls as its input grows. At the falling
       edge in the middle of the cycle the trial bit is cleared if hold_b lies above hold_a
       (gain compresses at the tone), and the next trial bit is set.

The sequence is two cycles of reset synchroniser, two cycles for the bias and the detector to
settle, five trials of three cycles, and one cycle that applies the chosen code with both
attenuators at 0 dB and raises done. det_en rises and the input attenuator goes to 6.02 dB at
the first settle cycle, so the first trial's reading follows the same drive as every later one.
done rises 20 clock edges after the reset release, which the whole-circuit bench measures at
975 ns. det_en falls with done, which turns the envelope detector off, and the code stays until
the next reset.

Calibration status
~~~~~~~~~~~~~~~~~~

code_at_limit rises with done when the search ended at code 0 or at code 31. That happens only
when all five decisions went the same way. With the tone within 2 dB of its level and a
comparator offset of up to 4 mV no calibration of the model ends there, and the transistors
calibrate to codes 16 to 21 at the four corners (calibrated_code in the results). With
code_at_limit high the part is not calibrated. The usual
causes are a missing tone or a tone far from its level, and the system should correct the tone
and calibrate again. Without a tone both holds take the detector's rest level, so the
comparator's offset and the holds' pedestal difference decide every trial the same way. The
search then ends at code 0 or 31 with code_at_limit high, which the logic bench checks at every
corner on the model. On the transistors at tt (``make no-tone``) the search ends at code 0
with code_at_limit high and done at 975.4 ns in both bands.

The model's calibration over tones from 3 dB below to 3 dB above the nominal level and
comparator offsets of -4 to +4 mV is in `Calibration over tone and offset`_.

Reset
~~~~~

Asserting rst_n at any time, including in the middle of a search, returns every output of the
logic to its reset value at once: code 16, both attenuators at 0 dB, sample_a, sample_b, latch
and det_en low, done and code_at_limit low. Its release passes through a two-stage synchroniser.

Performance
-----------

Every figure below names the run that made it and says whether it comes from the transistor
circuit with the core extracted from its layout (E), from a bench that also holds blocks
simulated from their schematics (S), or from the real-number model (M).

The summary below takes each figure at the typical corner and at the corner where it is worst.
The transistor figures and the model rows come from ``signoff run signoff/erdrive.toml -D
band=915`` at commit 41c30d7 on 2026-12-21, the records from ``make model-records`` at commit
41c30d7 (doc/model_records.rst).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Worst corner
     - Limit
     - Source
   * - Small-signal gain at the calibrated code
     - 17.95 dB
     - 14.17 dB (ss_hot)
     - at least 10 dB
     - S
   * - Gain at +8 dBm less small-signal gain, after calibration
     - 0.031 dB
     - 0.183 dB (ss_hot)
     - at most 1 dB
     - S
   * - Gain at +6 dBm less small-signal gain, after calibration
     - 0.046 dB
     - 0.235 dB (ss_hot)
     - at most 0.5 dB
     - S
   * - Gain at the tone less gain 6.02 dB below, after calibration
     - 0.027 dB
     - 0.102 dB (ss_hot)
     - at most 0.5 dB
     - S
   * - Reset release to done
     - 975.4 ns
     - 975.6 ns (ss_cold)
     - at most 1200 ns
     - S
   * - Calibration error from detector-path mismatch, mean -3 and +3 sigma
     - -0.029, +0.090 dB
     - -0.045, +0.134 dB (ss_hot)
     - within 0.3 dB
     - S
   * - Rollett K, 10 MHz to 6 GHz, every code
     - 264.3
     - 115.5 (ff_cold)
     - above 1
     - S
   * - Total power at +8 dBm out
     - 44.37 mW
     -
     - at most 50 mW (tt)
     - S
   * - Output at 1 dB compression, calibrated code
     - 11.95 dBm
     - 9.26 dBm (ss_hot)
     -
     - M
   * - Saturated output
     - 14.30 dBm
     - 11.93 dBm (ss_hot)
     -
     - M
   * - Power-added efficiency at P1dB
     - 26.7 %
     - 18.7 % (ss_hot)
     - at least 25 % at tt (stretch)
     - M
   * - AM-PM up to +6 dBm
     - 1.39 deg
     - 3.79 deg (ss_hot)
     - at most 3 deg at tt (stretch)
     - M
   * - Input return loss, 0 and 6.02 dB states
     - 26.4, 25.8 dB
     - 17.0, 18.0 dB (ss_hot)
     - at least 20 dB
     - S

The output at 1 dB compression lies above +8 dBm at every corner, as the rows gain_flat_8dbm
show on the transistors. The input return loss misses 20 dB at ss_hot in both states and at
ff_cold in the 6.02 dB state (19.7 dB). Three recorded attempts showed that the spread of the kit's
res_high_po and switches across the corners cannot be held within 20 dB, and the rows stay open
(design notes, Input return loss against resistor spread).

Gain flatness at mid code and after calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the gain less the small-signal gain at four output levels, at code 16 and at
the code that the calibration chose, together with the output at 1 dB compression, the
saturated output, the power-added efficiency at P1dB and the AM-PM up to +6 dBm. All of it comes
from the model, whose parameters ``make model-parameters`` fitted at each corner from block
simulations of the extracted core, as recorded by ``make model-records``
(doc/model_records.rst). The model agrees with the transistors in output power within the
figures of the row model_agreement below.

.. include:: datasheet_flatness.rst

.. image:: flatness.png
   :alt: gain flatness against output power at code 16 and at the calibrated code, each corner

At code 16 the driver's expansion is set for no corner in particular. The calibration moves it to
the code whose gain is equal at the tone and 6.02 dB below it, which flattens the curve up to
+6 dBm and keeps the gain at +8 dBm within a few tenths of a dB of small signal.

Compression curves
~~~~~~~~~~~~~~~~~~

.. image:: compression.png
   :alt: gain against output power for all 32 codes at each corner, from the model

The model's compression curves of all 32 codes at each corner. Low codes bias the driver
further below threshold and expand more.

.. image:: sweep.png
   :alt: compression sweep of the 32 codes on the transistor schematic

The 32-code compression sweep on transistors (``make sweep`` at commit a076a5a, on the
schematic, doc/sweep.csv) gives the small-signal gain and the gain deviation at +6 and +8 dBm
for every code at every corner.

AM-PM
~~~~~

.. image:: ampm.png
   :alt: AM-PM against output power at the calibrated code, each corner

AM-PM at the calibrated code from the model. The model adds the driver's own phase against its
gate swing and the output side's phase against its drive, each taken from a block simulation at
the corner. Up to +6 dBm the model bench reads 1.39 degrees at tt, 2.04 at ss_cold, 3.79 at
ss_hot and 0.82 at ff_cold, while the transistors' output phase moves 1.13, 1.80, 3.19 and 0.75
degrees between small signal and +6 dBm (``signoff run signoff/erdrive.toml -D band=915`` at
commit 41c30d7 on 2026-12-21). The model reads up to 0.6 degrees high. Its driver table is taken at code 16
with the drains held at vdd, and the transistors' figure comes from two drive points only. The
stretch row am_pm (3 degrees) is judged at tt only, and ss_hot exceeds it.

Calibration over tone and offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: calibration_sweep.png
   :alt: flatness after calibration against tone offset and comparator offset, each corner

``make model-records`` calibrates the model once at each tone from 3 dB below to 3 dB above the
level that gives +6 dBm, with comparator offsets of -4 to +4 mV (the comparator's offset sigma
is about 1.2 mV), 140 cases at the four corners. Within 2 dB of the tone's level every case
calibrates to within 0.21 dB of flatness at the tone, and none ends at a limit. At 3 dB below
the level a +4 mV offset drives the search to code 31 at ss_cold, ss_hot and ff_cold, and at 3
dB above it at ss_cold the search also ends at code 31, with -0.92 dB of flatness. There the
detector's input reaches the level at which its output meets its floor (0.18 V at ss_cold in the
model's fitted law), so the offset decides every trial. code_at_limit flags each of these four
cases. The tone should therefore be set within 2 dB of its level, which the tone setting
described in `Normal operation`_ does to within 0.2 dB.

Results at every corner
~~~~~~~~~~~~~~~~~~~~~~~

The tables below give every row of the specification and every budget of the design at every
corner in the 915 MHz band, from ``signoff run signoff/erdrive.toml -D band=915`` at commit
41c30d7 on 2026-12-21, with driver, bias_dac and output_stack extracted from their layouts and the other blocks from their
schematics. A figure is marked E where every block of its bench was extracted, S where its bench
also holds a block simulated from its schematic, and M where it comes from the model
(model_agreement compares the model with the transistors). The rows of the logic run once with
no corner. The two rows of mismatch give the bounds at three sigma below and above the mean of
30 fixed-seed samples.

.. include:: datasheet_results.rst

Layout
------

The core is drawn by Magic scripts from the kit's device generators and passes the kit's
KLayout rule deck, Magic's full rules and LVS, as ``signoff run`` of signoff/driver.toml,
signoff/bias_dac.toml and signoff/output_stack.toml checks them in ``make test``.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
   * - driver
     - 228.5 x 216.2
     - 49402
   * - bias_dac
     - 151.8 x 73.2
     - 11112
   * - output_stack
     - 58.0 x 94.8
     - 5499

.. image:: driver_layout.png
   :alt: driver layout

.. image:: bias_dac_layout.png
   :alt: bias_dac layout

.. image:: output_stack_layout.png
   :alt: output_stack layout

Calibration logic
-----------------

cal_fsm (rtl/cal_fsm.sv) goes through the stock OpenROAD flow on sky130hd with the configuration
in flow/, started by ``bash flow/run.sh``, which then times the routed block with OpenSTA at
ss_n40C_1v60 and at ff_n40C_1v95, each alone, with the flow's parasitics and a 5% derate. In
``signoff run signoff/erdrive.toml -D band=915`` at commit 41c30d7 on 2026-12-21 the block was
routed with no violation, its worst setup slack was 0.597 ns at the slow corner and its worst
hold slack 0.159 ns at the fast corner. It has 120 cells, taps and fillers aside, in a core of
3128 um2.

The logic's self-checking bench (benches/logic_check.sv) runs cal_fsm against the model at the
four corners' parameters over 49 cases of tone level and comparator offset
(tests/cases/logic_cases.csv). It checks the controls cycle by cycle, done within 1.2 us, the
final code against a search on the model's settled decisions, and code_at_limit at both ends of
the range, and found no failure. The reset test (benches/logic_reset.sv) asserts rst_n before
the clock starts and in the middle of searches, and found no unknown output.

.. image:: cal_fsm_routed.png
   :alt: routed cal_fsm on sky130hd

Real-number model
-----------------

model/erdrive_model.sv is a timed SystemVerilog model of the transmit path and the calibration
loop, with one function for each mechanism: the tone source, the bias DAC's code law, the
driver's transfer and its own phase against drive, the input network, the interstage, stack and
match against the primary current, the tap attenuator, the detector's law and time constant,
the holds with their pedestals and droop, and the comparator with its offset, sense and
decision time. It reads every parameter from one file, named by the plusarg
``+parameters=PATH``, and ``+comparator_offset=V`` sets the comparator's input-referred offset.
model/parameters/ holds the parameters of the four corners in the 915 MHz band, written by
``make model-parameters`` from block simulations of the extracted core. The model bench of each
band's sign-off run fits its own parameters at that band's carrier.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - tone_dbm
     - real input
     - Available power of the tone, in dBm. -200 stands for no tone.
   * - code[4:0], att_in, att_tap, sample_a, sample_b, latch, det_en
     - logic inputs
     - The analog controls, as cal_fsm drives them.
   * - cmp
     - logic output
     - The comparator's decision, held until the next one.
   * - pout_dbm, phase_deg, supply_mw
     - real outputs
     - Output power into 50 ohm, output phase against the tone, and power from both rails.

The model advances its bias, detector and holds every STEP_NS (a parameter, 0.25 ns by default)
and also offers steady-state functions (steady_output_dbm, steady_phase_deg,
steady_supply_mw, steady_decision) for analyses. model/calibration_harness.sv joins cal_fsm to
the model pin for pin. The model bench (benches/model_tb.sv), the logic's bench, its reset test
and the model's records all use that harness, and the reset test leaves the model out and drives
cmp itself.

Limitations
-----------

The input return loss at 915 MHz is 17.0 dB at ss_hot in the 0 dB state and 18.0 dB in the
6.02 dB state, and 19.7 dB at ff_cold in the 6.02 dB state, below the 20 dB that the design
targets. At 433 MHz it is 18.8 dB at ss_hot in the 0 dB state and 19.6 dB at ff_cold in the
6.02 dB state. From a
source of 15 dB return loss on either side of 50 ohm (71.6 and 34.9 ohm a side) the flatness
after calibration stays within 0.118 dB at tt and ss_hot (``make source-match`` at commit
071519f).

The calibration takes up a static offset between the bias DAC's ground and the driver's by
moving the code. With the driver's ground 10 mV above the bias DAC's, the tone setting at ss_hot
did not settle in three calibrations (``make replica-offset``, design notes). The integration
must hold the two grounds within 5 mV of each other, and connect them at one point.

The power-added efficiency at P1dB reaches 25% at tt, ss_cold and ff_cold, and 18.7% at ss_hot.
The AM-PM up to +6 dBm exceeds 3 degrees at ss_hot. Both are stretch rows judged at tt.

The model's output side is tabulated up to 14 mA of primary current, where the output lies
within about 0.2 dB of saturation. Beyond it the model holds the last value, so its saturated
output reads up to 0.2 dB low.

In the 433 MHz band the detector leaves 1.70 mV of carrier ripple on the holds at ff_cold
against a budget of 0.5 mV, about 0.017 dB of gain at that corner's slope. Hold acquisition takes
25.4 ns at tt and ss_cold against 20 ns, and the holds' pedestal difference is -0.98 mV at
ff_cold against 0.5 mV. The calibration still chooses codes 12 to 20 with at most 0.107 dB of
flatness at the four corners (``signoff run signoff/erdrive.toml -D band=433`` at commit
41c30d7). The model's records, the compression sweep and this datasheet's figures cover the
915 MHz band only.
