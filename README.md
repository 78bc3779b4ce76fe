# erdrive

erdrive is a self-calibrating 915 MHz transmit driver for an industrial wireless sensor chip, built at transistor level on SKY130. A near-threshold class-AB driver expands its gain as the drive grows, and that expansion cancels the compression of a two-high class-AB stack of g5v0d10v5 devices. The driver's gate bias comes from a 5-bit current DAC, and a successive-approximation search sets it at every start-up so that the gain at the calibration tone equals the gain 6.02 dB below it. The search compares two held detector readings that are equal when the gain is flat, so the detector's law drops out.

This is the first cut of the whole circuit, shown calibrating itself at the typical corner. Corners, mismatch closure, layout, the real-number model and the logic's flow follow. Every figure that is not met yet is listed in `signoff/pending` with its reason.

## Block diagram

```
            input_atten        driver            interstage      output_stack     output_match
rf_inp/n --[0/6.02 dB pi]--||--[CS pair]--[transformer]--[M1 + M2 stack]--[L, C]--+-- rf_out (50 ohm)
              att_in     30.9 pF  | vb1 (15 nH coil and 50 ohm to vb1)           vpa   |
                                  |                                               tap_atten [0/6.02 dB]
iref --[bias_dac: 5-bit mirror into a driver-half replica]                             | att_tap
              ^ code[4:0]         ib_stack, ib_det                              envelope_det
              |                                                                        |
cal_fsm (SystemVerilog) <-- cmp <-- comparator (StrongARM) <-- hold_a, hold_b <-- sample_hold
   clk, rst_n                latch (through ten kit delay cells)        sample_a, sample_b
```

| block | file | role |
|---|---|---|
| input_atten | spice/input_atten.spice | differential res_high_po pi of 0 or 6.02 dB referenced to vss, both states through one identical series switch |
| driver | spice/driver.spice | pseudo-differential nfet_01v8 pair, 100 x 5 um a side, 13 ohm gate resistors, 30.9 pF MIM coupling, 50 ohm terminations to vb1 |
| bias_dac | spice/bias_dac.spice | 5-bit binary pfet DAC of 12.5 uA cells with a 75 uA offset into a diode replica of a whole driver half, which drives vb1, and 100 uA and 10 uA copies for the stack and the detector |
| output_stack | spice/output_stack.spice | two 360 um nfet_g5v0d10v5 in series with gate resistors, top gate on a res_high_po divider with a MIM hold cap, replica bias for the bottom gate |
| tap_atten | spice/tap_atten.spice | series res_high_po coupling and a compensated 1.4 kohm pi of 0 or 6.02 dB |
| envelope_det | spice/envelope_det.spice | weak-inversion nfet detector with a cascode, a second pole whose first-pole cap is bootstrapped, a low-threshold follower and an output pole |
| sample_hold | spice/sample_hold.spice | two matched transmission-gate channels with half-size dummies and MIM hold caps |
| comparator | spice/comparator.spice | pfet-input StrongARM with an SR latch, its latch input delayed by an RC and its tail grounded in reset |
| erdrive | spice/erdrive.spice | the top level, with the lumped coils, transformer and match of spice/passives.spice (Q = 15) |
| cal_fsm | rtl/cal_fsm.sv | the calibration search, with rtl/cal_fsm_cosim.sv as its ngspice co-simulation wrapper |

## Results

Every figure below is from the schematic, because no block is drawn yet. All come from one run of `signoff run signoff/erdrive.toml` on 2026-12-19 (the run that `make test` makes), whose bench, corner and row each entry names. Rows of the specification come first. Where a figure misses its limit, signoff/pending gives the reason.

| row | bench | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| function_typical, function_corners: gain flatness after calibration (dB) | whole | 0.063 | 0.384 | not measured | 0.011 | at most 0.5 |
| output at the tone after calibration (dBm) | whole | 6.45 | 5.98 | 6.95 | 5.66 | +6 within 0.5 |
| chosen code | whole | 18 | 31 | 31 | 12 | |
| cal_time: reset release to done (ns) | whole | 975.4 | 975.6 | 975.5 | 975.3 | at most 1200 |
| gain_small_signal (dB) | gain | 17.53 | 16.95 | 13.45 | 22.18 | at least 10 |
| gain_flat_6dbm (dB) | gain | 0.137 | 0.616 | 0.292 | 0.034 | at most 0.5 |
| gain_flat_8dbm (dB) | gain | 0.058 | 0.626 | 0.113 | 0.113 | at most 1 |
| cal_choice: excess over a neighbour (dB) | gain | 0.053 | -0.026 | -0.049 | 0.030 | at most 0.1 |
| code step at the chosen code (dB) | gain | 0.060 | 0.026 | 0.049 | 0.054 | budget 0.08 |
| power_total at +8 dBm (mW) | gain | 37.1 | | | | at most 50, tt only |
| cal_error: mean - 3 sigma, mean + 3 sigma of 30 seeds (dB) | detector | -0.097, 0.117 | -0.231, -0.003 | -0.250, 0.041 | -0.075, 0.099 | within 0.3 |
| stability_k: lowest K, 32 codes, both states | stability | 31.6 | 48.9 | 70.2 | 9.6 | above 1 |
| stability_delta: highest abs(delta) | stability | 0.958 | 0.959 | 0.960 | 0.953 | below 1 |

At ss_hot the search ends at the top of the code range, and the one tone correction the procedure allows still leaves the output at +6.95 dBm, so the bench does not report a flatness there. The slow corners need the DAC range extended upward, which is part of the corner work.

The design's own block budgets, from the block benches of the same run:

| budget | bench | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| input attenuator step (dB) | attenuator | 6.009 | 6.003 | 6.017 | 6.027 | 6.02 +- 0.03 |
| input return loss, 0 dB and 6.02 dB states (dB) | attenuator | 40.4, 27.6 | 21.4, 25.0 | 19.8, 19.0 | 19.3, 18.9 | at least 20 |
| tap attenuator step (dB) | detector_slope | 6.034 | 6.042 | 6.048 | 6.022 | 6.02 +- 0.03 |
| detector slope (mV/dB) | detector_slope | 66.3 | 84.4 | 49.1 | 76.3 | at least 40 |
| carrier ripple at a hold (mV) | detector_slope | 0.116 | 0.098 | 0.033 | 0.362 | at most 0.5 |
| detector settling to 0.1% (ns) | detector_slope | 44.8 | not settled | not settled | 33.9 | at most 40 |
| hold pedestal difference (mV) | detector_slope | -0.234 | -0.171 | -0.080 | -0.599 | within 0.5 |
| comparator offset, nominal (mV) | comparator | 0.031 | 0.031 | -0.219 | 0.344 | |
| latch pin to cmp at 0.5 mV (ns) | comparator | 4.54 | 10.47 | 4.40 | 2.98 | at most 20 |
| sample_b open to evaluation (ns) | comparator | 3.65 | 2.58 | 3.17 | 2.36 | at least 2 |
| vb1 settling to 0.1 mV, code 8 to 4 (ns) | vb1_settling | 87.2 | 79.5 | 95.2 | 65.4 | at most 40 |
| stack saturated output (dBm) | stack | 14.08 | 13.71 | 11.71 | 15.64 | at least 10.5 |
| stack compression at +8 dBm (dB) | stack | 0.80 | 0.87 | 1.36 | 0.70 | at most 2.5 |

![calibration at the typical corner](doc/calibration.png)

The plot shows the bias code and the two held readings during the start-up calibration of the typical-corner whole run of the same sign-off run. The search tries codes 16, 24, 20, 18 and 19 and settles on 18, after which the detector is switched off and both holds keep their last readings.

## Use

| command | what it does |
|---|---|
| `make test` | builds the logic, runs the Python tests, runs `signoff run` whole on every configuration in signoff/ and prints signoff/pending |
| `make demo` | runs the whole circuit at the typical corner, prints the tone, the chosen code, the calibration time and the flatness, and writes doc/calibration.png |

`bash .ci/run` is what CI runs on a clean clone. It installs the Python packages into build/venv and then runs `make rtl` and `make test`.

## Tools

The project needs `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The other tools are ngspice 45 with its Icarus co-simulation shim (ivlng), Icarus Verilog 13, GNU make, Python 3.11 with numpy, matplotlib and pytest (installed by .ci/run), and the SKY130 kit under $PDK_ROOT. The benches use the kit's combined device models, which signoff supplies, and the kit's sky130_fd_sc_hd cells at transistor level.

## CPU time

The CPU time of one run of each bench at the typical corner, one thread, taken from the run folders of the same sign-off run (the wall time of each run while the machine's 8 cores were all busy, so an idle machine is faster):

| bench | what it simulates | CPU time |
|---|---|---|
| whole | tone search, one calibration (a second one when the tone misses by more than 0.5 dB) | 341 s |
| gain | tone search, one or two calibrations, three ladders of nine drive points | 894 s |
| detector | one mismatch sample, six-step trim search | 78 s a sample |
| stability | 64 S-parameter sweeps | 18 s |
| attenuator | two transients | 9 s |
| stack | one ladder | 5 s |
| vb1_settling | one transient | 33 s |
| detector_slope | one transient | 72 s |
| comparator | nine transients | 150 s |

The spec check of the whole sign-off run took 37 and 41 minutes of wall time on 8 cores in two runs of the same design, most of it in the 120 detector mismatch samples and the four gain benches.
