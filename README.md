# erdrive

erdrive is a self-calibrating transmit driver for an industrial wireless sensor chip, built at transistor level on SKY130 for the 915 MHz band and, on the same die with its own lumped passives, the 433 MHz band. A near-threshold class-AB driver expands its gain as the drive grows, and that expansion cancels the compression of a two-high class-AB stack of g5v0d10v5 devices. The driver's gate bias comes from a 5-bit current DAC, and a successive-approximation search sets it at every start-up so that the gain at the calibration tone equals the gain 6.02 dB below it. The search compares two held detector readings that are equal when the gain is flat, so the detector's law drops out.

The core (driver, bias_dac and output_stack) is drawn, and every row of the specification is simulated with those three blocks extracted from their layouts. The attenuators, detector, holds and comparator are simulated from their schematics. A timed real-number model of the transmit path and the calibration loop (model/erdrive_model.sv) is fitted at each corner from block simulations of the extracted core and held to the transistors. The calibration logic has a self-checking bench around the model, a reset test and the stock OpenROAD flow. Every row runs in both bands at the four corners, and the sign-off verdict of each band is SIGNOFF OPEN. The datasheet, doc/datasheet.rst, is the integrator's reference, with the figures of the 915 MHz band. The figures that are not met are listed in `signoff/pending` with the three attempts behind them: the input return loss at ss_hot and ff_cold in both bands, and at 433 MHz the detector's carrier ripple and the holds' pedestal difference at ff_cold and their acquisition at tt and ss_cold.

## Block diagram

```
            input_atten        driver                 interstage      output_stack     output_match
rf_inp/n --[0/6.02 dB pi]--||--[CS pair + cascode]--[transformer]--[M1 + M2 stack]--[L, C]--+-- rf_out (50 ohm)
              att_in     30.4 pF  | vb1  (gate coil and 50 ohm to vb1)        vpa   |
                                  |                                                  tap_atten [0/6.02 dB]
iref --[bias_dac: steered 5-bit DAC into a cascoded replica of 1.5 driver halves]         | att_tap
              ^ code[4:0]         vcas, ib_stack (from vpa), ib_det                envelope_det <-- band
              |                                                                           |
cal_fsm (SystemVerilog) <-- cmp <-- comparator (StrongARM) <-- hold_a, hold_b <-- sample_hold
   clk, rst_n                latch (through an RC and two inverters)    sample_a, sample_b
```

| block | file | role | view in the sign-off |
|---|---|---|---|
| input_atten | spice/input_atten.spice | differential res_high_po pi of 0 or 6.02 dB referenced to vss, both states through one identical series switch | schematic |
| driver | spice/driver.spice | pseudo-differential nfet_01v8 pair, 100 x 5 um a side, under cascodes of the same size, with 8.4 ohm gate resistors, 29.1 pF MIM coupling (30.4 pF with the plate fringe that the extraction adds) and 50 ohm terminations to vb1 | extracted |
| bias_dac | spice/bias_dac.spice | 15 always-on units and five binary weights of about 47 uA, each weight steered to vb1 or vss, into a cascoded replica of one and a half driver halves whose gate is vb1; the cascode bias vcas, the stack bias from vpa and the detector bias | extracted |
| output_stack | spice/output_stack.spice | two 360 um nfet_g5v0d10v5 in series with gate resistors, top gate on a res_high_po divider with a 0.42 pF MIM hold cap, replica bias for the bottom gate | extracted |
| tap_atten | spice/tap_atten.spice | series res_high_po coupling and a compensated 1.4 kohm pi of 0 or 6.02 dB | schematic |
| envelope_det | spice/envelope_det.spice | weak-inversion nfet detector with a cascode, a second pole whose first-pole cap is bootstrapped, a low-threshold follower and an output pole, and a 433 MHz section that the band pin switches in (5 pF on the follower output, 1.5 pF on the output pole) | schematic |
| sample_hold | spice/sample_hold.spice | two matched transmission-gate channels with half-size dummies and MIM hold caps | schematic |
| comparator | spice/comparator.spice | pfet-input StrongARM with an SR latch, its latch input delayed by a 30 kohm and 200 fF RC behind two kit inverters, and its tail grounded in reset | schematic |
| erdrive | spice/erdrive.spice | the top level with its static band input, and the lumped coils, transformer and match of spice/passives.spice (Q = 15 at the carrier), valued by spice/band_915.spice or spice/band_433.spice | |
| cal_fsm | rtl/cal_fsm.sv | the calibration search, with code_at_limit raised when it ends at code 0 or 31, and rtl/cal_fsm_cosim.sv as its ngspice co-simulation wrapper | RTL in Icarus, routed on sky130hd |
| model | model/erdrive_model.sv | timed real-number model of gain against drive and code with AM-PM, the attenuators, detector, holds and comparator, with its parameters of the four corners in the 915 MHz band in model/parameters/, and model/calibration_harness.sv, which joins it to cal_fsm | model |

## Bands

One die serves both bands. The static input band selects the detector's 433 MHz section, and the lumped passives outside the die are fitted for the band in use. The transistors, their layout and the calibration logic are the same in both bands.

| band | band input | carrier | passives | detector section |
|---|---|---|---|---|
| 915 MHz | low | 915 MHz | spice/band_915.spice | off, its plates tied to their nodes |
| 433 MHz | high | 433 MHz | spice/band_433.spice | 5 pF on the follower output and 1.5 pF on the output pole |

The band file sets the carrier, the level of the band input and the value of every passive part. Each inductor is a series loss element with Q = 15 at its band's carrier (spice/passives.spice), and the capacitors are ideal. The 433 MHz passives are designed to the gain of the 915 MHz set rather than to its reactances: the transimpedance from the driver's differential current to the stack's bottom gate stays within 1 dB of its 915 MHz value at every corner (row interstage_band_match).

| part | 915 MHz | 433 MHz | series loss at the carrier, 915 / 433 MHz |
|---|---|---|---|
| gate coil, one a side, from each driver gate to vb1 | 15 nH | 30 nH | 5.75 / 5.44 ohm |
| interstage primary, whole, centre-tapped to vdd | 10 nH | 4.2 nH | 3.83 / 0.76 ohm |
| interstage secondary, into the stack's bottom gate | 20 nH | 42 nH | 7.67 / 7.62 ohm |
| interstage coupling factor | 0.75 | 0.75 | |
| capacitance across the primary | 10 fF | 1 pF | |
| capacitance across the secondary | 0.9 pF | 2.45 pF | |
| rf choke from vpa to the stack's drain | 22 nH | 46.5 nH | 8.43 / 8.43 ohm |
| match shunt capacitor at the drain | 2.65 pF | 5.92 pF | |
| match series inductor | 12.5 nH | 26.4 nH | 4.79 / 4.79 ohm |
| match DC block to rf_out | 20 pF | 42.3 pF | |

The 433 MHz gate coils are smaller than the coils that would resonate the input, so the gate node keeps an inductive part that cancels the reactance of the 30.4 pF coupling caps. The 433 MHz secondary keeps the reactance of the 915 MHz one, because a larger secondary lets the stack's output reflect gain near 400 MHz, and its small primary brings the transimpedance back to the 915 MHz value. The 1 pF across the 433 MHz primary places the resonance of its leakage inductance at 3.4 GHz, where the stack's gate resistor damps it (row drain_resonance_damping).

`signoff run signoff/erdrive.toml` signs off the 915 MHz band and `signoff run signoff/erdrive.toml -D band=433` the 433 MHz band. `signoff sim` takes the same `-D band=433`.

## Layout

Each drawn block is written by a Magic script in layout/ from the kit's device generators, and has its own configuration in signoff/ with one row that its bench must hold on the extracted block. The figures are from `signoff run` of each block's configuration on 2026-12-20 at commit 254680e, which passed the kit's KLayout rule deck, Magic's full rules and LVS for all three (SIGNOFF PASS).

| block | size (um) | area (um2) | extracted wiring capacitance (fF) | row of its own configuration | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|---|
| driver | 228.5 x 216.2 | 49402 | 4236 | driver_gm, at least 11 mS | 18.01 | 19.88 | 14.03 | 22.53 |
| bias_dac | 151.8 x 73.2 | 11112 | 1545 | dac_dnl, at most 0.5 LSB | 0.0085 | 0.0051 | 0.0058 | 0.0015 |
| output_stack | 58.0 x 94.8 | 5499 | 504 | stack_alone_saturation, at least 10.5 dBm | 13.58 | 13.17 | 11.02 | 15.28 |

The driver is one row of 404 nfet_01v8 fingers, four of them dummies, with the pair and cascode of each unit sharing a diffusion, in groups that run p n n p so both halves share a centroid, and its coupling capacitors and resistors mirrored about the row. The bias DAC's units sit in a point-symmetric array with a ring of dummies, beside one row of the replica and its cascode. The output stack's two devices are each one row of 18 fingers, the bottom one under the top one with the mid node between them, beside the vb2 decoupling and under the top gate's divider and hold cap. The bias DAC's configuration also plants a layout fault, one bit 4 unit drawn on the offset's lane, which its row catches.

| driver | bias_dac | output_stack |
|---|---|---|
| ![driver layout](doc/driver_layout.png) | ![bias_dac layout](doc/bias_dac_layout.png) | ![output_stack layout](doc/output_stack_layout.png) |

The calibration logic goes through the stock OpenROAD flow on sky130hd (OpenROAD-flow-scripts under $FLOW_HOME) with the configuration in flow/. `bash flow/run.sh` runs it from rtl/cal_fsm.sv to a routed block in build/flow/, times that block with OpenSTA at ss_n40C_1v60 and at ff_n40C_1v95, each Liberty alone, with the flow's parasitics and a 5% derate, and prints the figures that the bench flow of signoff/erdrive.toml judges. In the 915 MHz sign-off run of commit 41c30d7 the routed block (doc/cal_fsm_routed.png, drawn by `make flow-png` at the same commit) has 120 cells, taps and fillers aside, in a core of 3128 um2.

Magic's extraction gives every finger its own device. The whole circuit simulates each block's extraction with its parallel transistors merged into one instance with m (python/erdrive_layout/reduce.py), which keeps every parasitic capacitor and reads each block's row within 0.1% of the figure on Magic's own netlist (doc/design_notes.rst, Extracted core with merged fingers).

## Results

The figures below come from the two sign-off runs of commit 41c30d7 on 2026-12-21, `signoff run signoff/erdrive.toml -D band=915` and `signoff run signoff/erdrive.toml -D band=433`, the runs that `make test` makes, with driver, bias_dac and output_stack extracted from their layouts (merged netlists in build/extracted/) and the other blocks from their schematics. Each table is written by doc/results_table.py from its run's spec/values.csv. A figure is marked E where every block of its bench was extracted and S where its bench also holds a block simulated from its schematic, as signoff reports it, M where it comes from the real-number model, and L for the logic's bench and flow, which run once with no corner. The first rows are the specification's, from function_typical to flow_hold_slack. The rows after them are the design's own budgets, and the two rows of mismatch (cal_error and cal_error_corners) give the bounds at three sigma below and above the mean of 30 fixed-seed samples. The row interstage_band_match runs the passives of both bands in either run, so it reads the same in both.

### 915 MHz band

| row | unit | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| function_typical | dB | 0.027 S |  |  |  | at most 0.5 |
| function_corners | dB | 0.027 S | 0.074 S | 0.102 S | 0.011 S | at most 0.5 |
| cal_time | ns | 975.4 S | 975.6 S | 975.5 S | 975.2 S | at most 1200 |
| gain_small_signal | dB | 17.95 S | 19.69 S | 14.17 S | 19.83 S | at least 10 |
| gain_flat_8dbm | dB | 0.031 S | 0.001 S | 0.183 S | 0.1 S | at most 1 |
| gain_flat_6dbm | dB | 0.046 S | 0.139 S | 0.235 S | 0.002 S | at most 0.5 |
| cal_choice | dB | 0.027 S | 0.028 S | 0.05 S | -0.014 S | at most 0.1 |
| cal_error | dB | -0.029, 0.0902 S |  |  |  | at least -0.3, at most 0.3 |
| stability_k |  | 264.3 S | 224.5 S | 619.7 S | 115.5 S | at least 1 |
| stability_delta |  | 0.9578 S | 0.9598 S | 0.9603 S | 0.9529 S | at most 1 |
| power_total | mW | 44.37 S |  |  |  | at most 50 |
| model_agreement | dB | 0.148 M | 0.14 M | 0.256 M | 0.071 M | at most 0.5 |
| pae_p1db | % | 26.74 M |  |  |  | at least 25 |
| am_pm | deg | 1.387 M |  |  |  | at most 3 |
| logic_bench |  | 0 L |  |  |  | at most 0 |
| logic_reset |  | 0 L |  |  |  | at most 0 |
| flow_violations |  | 0 L |  |  |  | at most 0 |
| flow_setup_slack | ns | 0.5966 L |  |  |  | at least 0 |
| flow_hold_slack | ns | 0.1588 L |  |  |  | at least 0 |
| calibrated_code |  | 20 S | 18 S | 21 S | 16 S | at least 3, at most 28 |
| code_step | dB | 0.027 S | 0.032 S | 0.05 S | 0.018 S | at most 0.08 |
| gain_ladder_settled | dB | 0 S | 0 S | 0.0005 S | 0 S | at most 0.02 |
| attenuator_step | dB | 6.017 S | 6.009 S | 5.997 S | 6.045 S | at least 5.99, at most 6.05 |
| attenuator_return_loss_0db | dB | 26.36 S | 21.5 S | 16.97 S | 23.44 S | at least 20 |
| attenuator_return_loss_6db | dB | 25.79 S | 22.42 S | 18 S | 19.71 S | at least 20 |
| driver_drain_source | V | 0.4429 S | 0.4271 S | 0.5134 S | 0.386 S | at most 1.95 |
| driver_drain_gate | V | 0.4596 S | 0.5099 S | 0.4822 S | 0.4382 S | at most 1.95 |
| cascode_drain_source | V | 1.517 S | 1.331 S | 1.362 S | 1.706 S | at most 1.95 |
| cascode_drain_gate | V | 0.8766 S | 0.5924 S | 0.7222 S | 1.081 S | at most 1.95 |
| stack_bottom_drain_source | V | 2.364 S | 1.929 S | 2.137 S | 2.624 S | at most 11 |
| stack_bottom_drain_gate | V | 1.683 S | 1.148 S | 1.638 S | 1.868 S | at most 5.5 |
| stack_top_drain_source | V | 2.504 S | 2.584 S | 2.329 S | 2.528 S | at most 11 |
| stack_top_drain_gate | V | 1.339 S | 1.347 S | 1.218 S | 1.338 S | at most 5.5 |
| stack_mid_share |  | 0.508 S | 0.4385 S | 0.5583 S | 0.4876 S | at least 0.4, at most 0.6 |
| tap_step | dB | 6.033 S | 6.042 S | 6.048 S | 6.021 S | at least 5.99, at most 6.05 |
| tap_loading | dB | -0.08644 S | -0.082 S | -0.07696 S | -0.09923 S | at least -0.1 |
| stack_saturation | dBm | 13.58 E | 13.17 E | 11.02 E | 15.28 E | at least 10.5 |
| stack_compression | dB | 0.8673 E | 1.017 E | 1.829 E | 0.6559 E | at most 2.5 |
| inductor_q_lowest |  | 14.99 E | 14.99 E | 14.99 E | 14.99 E | at least 14.9, at most 15.1 |
| inductor_q_highest |  | 15 E | 15 E | 15 E | 15 E | at least 14.9, at most 15.1 |
| interstage_band_match | dB | -0.07388 S | 0.04927 S | -0.3702 S | 0.2987 S | at least -1, at most 1 |
| drain_resonance_damping | mS | 0.2264 S | 0.2384 S | 0.268 S | 0.1414 S | at least 0 |
| vb1_settling_8to4 | ns | 26.41 S | 26.03 S | 37.7 S | 18.95 S | at most 40 |
| vb1_settling_1to0 | ns | 24.84 S | 23.81 S | 36 S | 17.56 S | at most 40 |
| bias_startup | ns | 96.53 S | 113 S | 133.1 S | 70.24 S | at most 150 |
| vb1_loop_phase_margin | deg | 112.2 S | 115.7 S | 108.9 S | 115.9 S | at least 60 |
| detector_slope | mV/dB | 78.53 S | 84.47 S | 54.79 S | 106.3 S | at least 40 |
| ripple_carrier_a | mV | 0.05662 S | 0.03667 S | 0.01625 S | 0.2287 S | at most 0.5 |
| ripple_carrier_b | mV | 0.05624 S | 0.03131 S | 0.01353 S | 0.2259 S | at most 0.5 |
| ripple_harmonic_a | mV | 0.02319 S | 0.02331 S | 0.01642 S | 0.03432 S | at most 0.5 |
| ripple_harmonic_b | mV | 0.03764 S | 0.02157 S | 0.0306 S | 0.01943 S | at most 0.5 |
| detector_settling | ns | 24.04 S | 22.95 S | 31.69 S | 21.86 S | at most 40 |
| hold_acquisition_a | ns | 14.21 S | 15.3 S | 13.11 S | 9.836 S | at most 20 |
| hold_acquisition_b | ns | 14.21 S | 13.11 S | 13.11 S | 8.743 S | at most 20 |
| hold_pedestal | mV | 0.0783 S | 0.2091 S | 0.0073 S | 0.2927 S | at least -0.5, at most 0.5 |
| hold_droop_a | mV | 0.0004 S | 0.0005 S | 0.0015 S | 0.0003 S | at least -0.5, at most 0.5 |
| hold_droop_b | mV | 0.0001 S | 0.0001 S | 0.001 S | 0.0001 S | at least -0.5, at most 0.5 |
| comparator_decision | ns | 2.25 S | 4.441 S | 2.838 S | 1.776 S | at most 10 |
| latch_after_hold | ns | 4.228 S | 6.119 S | 6.129 S | 2.939 S | at least 2 |
| model_calibrated_code |  | 21 M | 20 M | 22 M | 17 M | at least 3, at most 28 |
| model_flatness | dB | 0.012 M | 0.03 M | 0.072 M | 0.013 M | at most 0.5 |
| cal_error_corners | dB |  | -0.01387, 0.0975 S | -0.04515, 0.1342 S | -0.02844, 0.06432 S | at least -0.3, at most 0.3 |
| comparator_in_time | ns | 6.634 S | 10.83 S | 9.168 S | 4.848 S | at most 20 |

The run's verdict is SIGNOFF OPEN. Every row is met except the input return loss at ss_hot in both attenuator states and at ff_cold in the 6.02 dB state, which stay pending after three recorded attempts (doc/design_notes.rst, Input return loss against resistor spread). The stretch rows pae_p1db and am_pm are met at tt. The chosen code lies between 16 and 21 at the four corners, and at six crossed corners of process, supply, temperature and passives the whole circuit calibrated to within 0.080 dB in an earlier run of the schematic (doc/design_notes.rst, Crossed corners). From a source of 15 dB return loss on either side of 50 ohm the flatness after calibration stayed within 0.118 dB at tt and ss_hot (`make source-match` at commit 071519f), and with the driver's ground up to 10 mV below or 5 mV above the bias DAC's it stayed within 0.109 dB (`make replica-offset`, doc/design_notes.rst, Ground offset between the replica and the driver).

Against the README's previous run (commit 923bc98) the figures moved for known causes. The tone correction now divides the miss by a recorded slope, so the whole and gain benches calibrate at slightly different tones, and tt chose code 20 where it chose 19. The repeated small signal of each gain ladder lasts two steps. The detector_slope bench now reads over whole carrier periods, and the detector carries the switched-off plates and switches of its 433 MHz section. Together these lower the carrier ripple by about 3% and lengthen hold_a's acquisition at ss_hot by one carrier period. The added band-pin buffer and band section also change the fixed-seed mismatch draws of the detector's 30 samples (cal_error and cal_error_corners). The comparator's reading level is now averaged over whole carrier periods, and the logic's settle cycles now drive at cycle A's level, which moves the flow's slack by about 1 ps.

### 433 MHz band

The 433 MHz band runs the same die with its own passives and the band input high.

| row | unit | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| function_typical | dB | 0.067 S |  |  |  | at most 0.5 |
| function_corners | dB | 0.067 S | 0.086 S | 0.107 S | 0.027 S | at most 0.5 |
| cal_time | ns | 975.4 S | 975.5 S | 975.5 S | 975.3 S | at most 1200 |
| gain_small_signal | dB | 17.47 S | 19.29 S | 14.02 S | 19.25 S | at least 10 |
| gain_flat_8dbm | dB | 0.052 S | 0.044 S | 0.148 S | 0.024 S | at most 1 |
| gain_flat_6dbm | dB | 0.111 S | 0.162 S | 0.228 S | 0.052 S | at most 0.5 |
| cal_choice | dB | 0.032 S | 0.04 S | 0.048 S | 0.026 S | at most 0.1 |
| cal_error | dB | -0.03168, 0.07999 S |  |  |  | at least -0.3, at most 0.3 |
| stability_k |  | 1895 S | 1641 S | 2902 S | 1653 S | at least 1 |
| stability_delta |  | 0.9513 S | 0.9533 S | 0.9538 S | 0.9465 S | at most 1 |
| power_total | mW | 43.99 S |  |  |  | at most 50 |
| model_agreement | dB | 0.035 M | 0.059 M | 0.061 M | 0.006 M | at most 0.5 |
| pae_p1db | % | 25.88 M |  |  |  | at least 25 |
| am_pm | deg | 1.048 M |  |  |  | at most 3 |
| logic_bench |  | 0 L |  |  |  | at most 0 |
| logic_reset |  | 0 L |  |  |  | at most 0 |
| flow_violations |  | 0 L |  |  |  | at most 0 |
| flow_setup_slack | ns | 0.5966 L |  |  |  | at least 0 |
| flow_hold_slack | ns | 0.1588 L |  |  |  | at least 0 |
| calibrated_code |  | 17 S | 15 S | 20 S | 12 S | at least 3, at most 28 |
| code_step | dB | 0.038 S | 0.04 S | 0.05 S | 0.027 S | at most 0.08 |
| gain_ladder_settled | dB | 0 S | 0 S | 0.0005 S | 0 S | at most 0.02 |
| attenuator_step | dB | 6.012 S | 6.016 S | 6.02 S | 6.018 S | at least 5.99, at most 6.05 |
| attenuator_return_loss_0db | dB | 30.74 S | 22.89 S | 18.82 S | 20.42 S | at least 20 |
| attenuator_return_loss_6db | dB | 36.96 S | 27.78 S | 20.09 S | 19.57 S | at least 20 |
| driver_drain_source | V | 0.4505 S | 0.4334 S | 0.5182 S | 0.3935 S | at most 1.95 |
| driver_drain_gate | V | 0.4577 S | 0.5082 S | 0.478 S | 0.4324 S | at most 1.95 |
| cascode_drain_source | V | 1.426 S | 1.253 S | 1.221 S | 1.639 S | at most 1.95 |
| cascode_drain_gate | V | 0.7855 S | 0.5139 S | 0.5875 S | 1.02 S | at most 1.95 |
| stack_bottom_drain_source | V | 2.388 S | 1.942 S | 2.149 S | 2.636 S | at most 11 |
| stack_bottom_drain_gate | V | 1.701 S | 1.148 S | 1.606 S | 1.875 S | at most 5.5 |
| stack_top_drain_source | V | 2.502 S | 2.595 S | 2.303 S | 2.523 S | at most 11 |
| stack_top_drain_gate | V | 1.357 S | 1.371 S | 1.223 S | 1.346 S | at most 5.5 |
| stack_mid_share |  | 0.508 S | 0.4354 S | 0.5576 S | 0.4868 S | at least 0.4, at most 0.6 |
| tap_step | dB | 6.026 S | 6.029 S | 6.032 S | 6.022 S | at least 5.99, at most 6.05 |
| tap_loading | dB | -0.08053 S | -0.07407 S | -0.0686 S | -0.09536 S | at least -0.1 |
| stack_saturation | dBm | 13.7 E | 13.31 E | 11.24 E | 15.36 E | at least 10.5 |
| stack_compression | dB | 0.8124 E | 1.002 E | 1.653 E | 0.6315 E | at most 2.5 |
| inductor_q_lowest |  | 14.99 E | 14.99 E | 14.99 E | 14.99 E | at least 14.9, at most 15.1 |
| inductor_q_highest |  | 15 E | 15 E | 15 E | 15 E | at least 14.9, at most 15.1 |
| interstage_band_match | dB | -0.07388 S | 0.04927 S | -0.3702 S | 0.2987 S | at least -1, at most 1 |
| drain_resonance_damping | mS | 0.7463 S | 0.7442 S | 0.7655 S | 0.6868 S | at least 0 |
| vb1_settling_8to4 | ns | 26.17 S | 25.73 S | 37.44 S | 18.72 S | at most 40 |
| vb1_settling_1to0 | ns | 24.73 S | 23.64 S | 35.88 S | 17.45 S | at most 40 |
| bias_startup | ns | 96.53 S | 113 S | 133.1 S | 70.24 S | at most 150 |
| vb1_loop_phase_margin | deg | 112.3 S | 115.9 S | 108.9 S | 116.2 S | at least 60 |
| detector_slope | mV/dB | 81.62 S | 94.37 S | 63.96 S | 101.1 S | at least 40 |
| ripple_carrier_a | mV | 0.3108 S | 0.1528 S | 0.04166 S | 1.7 S | at most 0.5 |
| ripple_carrier_b | mV | 0.315 S | 0.1559 S | 0.0457 S | 1.704 S | at most 0.5 |
| ripple_harmonic_a | mV | 0.03901 S | 0.02274 S | 0.01978 S | 0.08688 S | at most 0.5 |
| ripple_harmonic_b | mV | 0.05381 S | 0.02072 S | 0.01125 S | 0.02965 S | at most 0.5 |
| detector_settling | ns | 32.33 S | 34.64 S | 39.26 S | 25.4 S | at most 40 |
| hold_acquisition_a | ns | 16.17 S | 25.4 S | 16.17 S | 11.55 S | at most 20 |
| hold_acquisition_b | ns | 25.4 S | 20.79 S | 18.48 S | 11.55 S | at most 20 |
| hold_pedestal | mV | 0.1471 S | 0.1572 S | 0.0716 S | -0.9793 S | at least -0.5, at most 0.5 |
| hold_droop_a | mV | 0.0003 S | 0.0004 S | 0.0015 S | 0.0002 S | at least -0.5, at most 0.5 |
| hold_droop_b | mV | 0.0002 S | 0.0001 S | 0.001 S | 0.0001 S | at least -0.5, at most 0.5 |
| comparator_decision | ns | 2.198 S | 4.267 S | 2.83 S | 1.782 S | at most 10 |
| latch_after_hold | ns | 4.227 S | 6.117 S | 6.128 S | 2.939 S | at least 2 |
| model_calibrated_code |  | 19 M | 18 M | 22 M | 13 M | at least 3, at most 28 |
| model_flatness | dB | 0.035 M | 0.026 M | 0.027 M | 0.018 M | at most 0.5 |
| cal_error_corners | dB |  | -0.02366, 0.07661 S | -0.06156, 0.111 S | -0.009929, 0.07967 S | at least -0.3, at most 0.3 |
| comparator_in_time | ns | 6.582 S | 10.66 S | 9.16 S | 4.854 S | at most 20 |

The run's verdict is SIGNOFF OPEN. The input return loss misses 20 dB at ss_hot in the 0 dB state (18.8 dB) and at ff_cold in the 6.02 dB state (19.6 dB), for the same cause as at 915 MHz. The detector's 433 MHz section leaves 1.70 mV of carrier ripple on the holds at ff_cold, about 0.017 dB of gain at that corner's slope, where the budget allows 0.5 mV. Hold acquisition takes 25.4 ns at tt and ss_cold against 20 ns, and the holds' pedestal difference is -0.98 mV at ff_cold against 0.5 mV. These rows stay pending after three recorded attempts (doc/design_notes.rst, Carrier ripple of the detector at 433 MHz). Every other row is met, including the stretch rows pae_p1db and am_pm at tt, and the calibration chooses codes 12 to 20 with at most 0.107 dB of flatness. The model's records, the compression sweep and the datasheet cover the 915 MHz band only.
The model bench fits the model from block simulations at each corner at the carrier of the band it runs in, runs its calibration in Icarus with cal_fsm, and drives the transistors at the model's code. The model's output power lies within 0.256 dB of the transistors' at small signal, +6 and +8 dBm at every corner at 915 MHz and within 0.061 dB at 433 MHz, and its supply power at +8 dBm within 0.7% in both bands. The model's records (`make model-records`, doc/model_records.rst) give the compression curves of all 32 codes, the output at 1 dB compression (11.95 dBm at tt, 9.26 dBm at ss_hot at the calibrated code) and the calibration over tone level and comparator offset.

![calibration at the typical corner](doc/calibration.png)

The plot shows the bias code and the two held readings during the start-up calibration of the typical-corner whole run in the 915 MHz band, made by `make demo` at commit 1f0484f, which chose code 20 with 0.027 dB of flatness in two calibrations.

![compression sweep](doc/sweep.png)

The compression sweep forces each of the 32 codes at each corner of the 915 MHz band and measures the small-signal gain and the gain deviation at +6 and +8 dBm of output, on the schematic (`make sweep` at commit a076a5a, figures in doc/sweep.csv). The flatness that the calibration compares falls through zero between codes 15 and 16 at tt, 14 and 15 at ss_cold, 18 and 19 at ss_hot and 9 and 10 at ff_cold, and the code step there is at most 0.050 dB.

## Use

| command | what it does |
|---|---|
| `make test` | builds the logic and the drawn blocks, extracts them, runs the Python tests, runs `signoff run` on each drawn block's configuration and then on signoff/erdrive.toml once for each band, prints each band's verdict and then signoff/pending |
| `make demo` | runs the whole circuit at the typical corner in the 915 MHz band and follows its progress (the tone found, each calibration's code and output), prints the tone, the output at the tone, the chosen code, code_at_limit, the calibration time, the flatness and the number of calibrations, and writes doc/calibration.png |
| `make layout`, `make extracted` | write build/layout/BLOCK.gds for the three drawn blocks, and their extracted and merged netlists in build/extracted/ |
| `make layout-png` | draws doc/BLOCK_layout.png with KLayout |
| `make logic` | runs cal_fsm around the real-number model at the four corners' parameters, and its reset test, in Icarus as the logic bench of the sign-off runs them (cases in tests/cases/logic_cases.csv, logs in build/logic) |
| `make flow`, `make flow-png` | run cal_fsm through the OpenROAD flow and time it at the slow and fast corners (flow/run.sh), and draw doc/cal_fsm_routed.png |
| `make sweep` | the 32-code compression sweep at the four corners in the 915 MHz band into doc/sweep.csv and doc/sweep.png (about 65 minutes on four cores, not part of make test) |
| `make source-match` | the whole circuit in the 915 MHz band driven from a source of 15 dB return loss on either side of 50 ohm, at tt and ss_hot (not part of make test) |
| `make model-records` | runs the real-number model with cal_fsm in Icarus at the four corners: the compression curves of all 32 codes, the figures at code 16 and at the calibrated code, and calibrations over tone and comparator offset, into doc/model_*.csv and doc/model_records.rst (two simulations at a time, not part of make test) |
| `make model-parameters` | runs the model bench at the four corners in the 915 MHz band and writes the fitted parameters into model/parameters/, for the logic bench and the records |
| `make replica-offset` | the whole circuit in the 915 MHz band with the driver's ground 10 mV above and below the bias DAC's, at tt and ss_hot (not part of make test) |
| `make no-tone` | calibrates the whole circuit once with no tone at the input, as at bring-up, at the typical corner in each band, and prints the chosen code, code_at_limit, the calibration time and the carrier left at rf_out (not part of make test) |
| `make datasheet-tables` | writes doc/datasheet_results.rst from the 915 MHz sign-off run left in build/signoff/erdrive-915 and doc/datasheet_flatness.rst from the model's records |
| `make datasheet-plots` | draws doc/flatness.png, doc/compression.png, doc/ampm.png and doc/calibration_sweep.png from the CSV files of `make model-records` |

Each target builds the Python environment in build/venv from python/requirements.txt when it needs it. `bash .ci/run` is what CI runs on a clean clone. It checks that the tools, OpenROAD-flow-scripts under $FLOW_HOME and ngspice's Icarus shim are present, and then runs `make test`.

## Tools

The project needs `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The other tools are ngspice 45 with its Icarus co-simulation shim (ivlng), Icarus Verilog 13, Magic and netgen (through signoff), KLayout's Python module for the layout pictures, GNU make, Python 3.11 with numpy, matplotlib, Pillow and pytest, and the SKY130 kit under $PDK_ROOT. The benches use the kit's combined device models, which signoff supplies, and the kit's sky130_fd_sc_hd cells at transistor level.

## CPU time

The wall time of one run of each bench at each corner, taken from the run folders of the two sign-off runs of commit 41c30d7, each with eight runs sharing the machine's 8 cores. Each run is one ngspice thread. Each cell gives the 915 MHz figure and then the 433 MHz one.

| bench | what it simulates | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| whole | tone search, one or two calibrations | 792 / 155 s | 789 / 305 s | 803 / 300 s | 489 / 314 s |
| gain | tone search, one or two calibrations, ladders at the chosen code and both neighbours | 1262 / 371 s | 1232 / 502 s | 1279 / 512 s | 924 / 518 s |
| detector | one mismatch sample, search for the gain error at which the comparator flips | 25 to 53 s a sample at 915 MHz (36 s on average) and 8 to 23 s at 433 MHz (14 s), over the 120 samples of the four corners | | | |
| stability | 64 S-parameter sweeps | 15 / 15 s | 16 / 13 s | 13 / 11 s | 34 / 29 s |
| stack | one ladder | 32 / 15 s | 30 / 17 s | 26 / 16 s | 31 / 16 s |
| vb1_settling | one transient | 74 / 36 s | 75 / 38 s | 76 / 36 s | 73 / 36 s |
| vb1_loop, drain_damping, interstage, inductor_q | AC runs | 7 s or less | | | |
| detector_slope | one transient | 79 / 36 s | 77 / 35 s | 72 / 34 s | 69 / 35 s |
| comparator | offset search and timing transients | 86 / 81 s | 88 / 77 s | 90 / 70 s | 94 / 68 s |
| model | block simulations for the fit, the model's calibration in Icarus, one transistor ladder | 398 / 207 s | 386 / 203 s | 411 / 210 s | 495 / 284 s |
| logic | 49 cases of cal_fsm around the model and the reset test, two Icarus runs at a time | 119 / 116 s | | | |
| flow | the OpenROAD flow of cal_fsm on two cores, and its timing at two corners | 214 / 205 s | | | |

The 915 MHz run took 2527 s of wall time on 8 cores (`-j 8`), 1937 s in the spec check and 588 s in its three planted faults, and the 433 MHz run 891 s, 855 s in the spec check and 34 s in its one fault. The 433 MHz benches take about half the time of the 915 MHz ones, since their largest step is a fixed fraction of a period twice as long. The four gain benches take the largest share of the spec check's CPU time in both bands (4697 s and 1903 s), then the detector's 120 samples (4355 s and 1686 s) and the four whole benches (2873 s and 1074 s). `bash .ci/run` on a clean clone of commit a3fa965 with an empty HOME took 3802 s in all on the 8 cores (63 min 22 s), against the 60 minutes aimed at: about 240 s to build the logic, the Python environment and the drawn blocks and to run the tests and the three block configurations, 2555 s in the 915 MHz run (1769 s of spec check and 786 s of faults) and 1011 s in the 433 MHz run (969 s and 42 s). It gave the same figures as the runs above, and both bands ended SIGNOFF OPEN with only the rows of signoff/pending failing.
