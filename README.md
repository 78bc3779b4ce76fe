# erdrive

erdrive is a self-calibrating 915 MHz transmit driver for an industrial wireless sensor chip, built at transistor level on SKY130. A near-threshold class-AB driver expands its gain as the drive grows, and that expansion cancels the compression of a two-high class-AB stack of g5v0d10v5 devices. The driver's gate bias comes from a 5-bit current DAC, and a successive-approximation search sets it at every start-up so that the gain at the calibration tone equals the gain 6.02 dB below it. The search compares two held detector readings that are equal when the gain is flat, so the detector's law drops out.

This is the first cut of the whole circuit, shown calibrating itself at the typical corner. Corners, mismatch closure, layout, the real-number model and the logic's flow follow. Every figure that is not met yet is listed in `signoff/pending` with its reason.

## Block diagram

```
            input_atten        driver            interstage      output_stack     output_match
rf_inp/n --[0/6.02 dB pi]--||--[CS pair]--[transformer]--[M1 + M2 stack]--[L, C]--+-- rf_out (50 ohm)
              att_in     30.9 pF  | vb1 (30 nH coil and 50 ohm to vb1)           vpa   |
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
| driver | spice/driver.spice | pseudo-differential nfet_01v8 pair, 100 x 5 um a side, 30.9 pF MIM coupling, 50 ohm terminations to vb1 |
| bias_dac | spice/bias_dac.spice | 5-bit binary pfet DAC of 12.5 uA cells with a 75 uA offset into a diode replica of a whole driver half, which drives vb1, and 100 uA and 10 uA copies for the stack and the detector |
| output_stack | spice/output_stack.spice | two 360 um nfet_g5v0d10v5 in series with gate resistors, top gate on a res_high_po divider with a MIM hold cap, replica bias for the bottom gate |
| tap_atten | spice/tap_atten.spice | series res_high_po coupling and a compensated 1.4 kohm pi of 0 or 6.02 dB |
| envelope_det | spice/envelope_det.spice | weak-inversion nfet detector with a cascode, a two-pole low-pass and a follower |
| sample_hold | spice/sample_hold.spice | two matched transmission-gate channels with half-size dummies and MIM hold caps |
| comparator | spice/comparator.spice | pfet-input StrongARM with an SR latch, its latch input delayed by ten kit delay cells |
| erdrive | spice/erdrive.spice | the top level, with the lumped coils, transformer and match of spice/passives.spice (Q = 15) |
| cal_fsm | rtl/cal_fsm.sv | the calibration search, with rtl/cal_fsm_cosim.sv as its ngspice co-simulation wrapper |

## Results

Every figure below is from the schematic (no layout exists yet) and names the run that made it. The runs were made on 2026-12-19 with `signoff sim signoff/erdrive.toml BENCH --corner CORNER`.

RESULTS_TABLE

## Use

| command | what it does |
|---|---|
| `make test` | builds the logic, runs the Python tests, runs `signoff run` whole on every configuration in signoff/ and prints signoff/pending |
| `make demo` | runs the whole circuit at the typical corner, prints the tone, the chosen code, the calibration time and the flatness, and writes doc/calibration.png |

`bash .ci/run` is what CI runs on a clean clone. It installs the Python packages into build/venv and then runs `make rtl` and `make test`.

## Tools

The project needs `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The other tools are ngspice 45 with its Icarus co-simulation shim (ivlng), Icarus Verilog 13, GNU make, Python 3.11 with numpy, matplotlib and pytest (installed by .ci/run), and the SKY130 kit under $PDK_ROOT. The benches use the kit's combined device models, which signoff supplies, and the kit's sky130_fd_sc_hd cells at transistor level.

## CPU time

CPU_TABLE
