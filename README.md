# erdrive

erdrive is a self-calibrating 915 MHz transmit driver for an industrial wireless sensor chip, built at transistor level on SKY130. A near-threshold class-AB driver expands its gain as the drive grows, and that expansion cancels the compression of a two-high class-AB stack of g5v0d10v5 devices. The driver's gate bias comes from a 5-bit current DAC, and a successive-approximation search sets it at every start-up so that the gain at the calibration tone equals the gain 6.02 dB below it. The search compares two held detector readings that are equal when the gain is flat, so the detector's law drops out.

The core (driver, bias_dac and output_stack) is drawn, and every row of the specification is simulated with those three blocks extracted from their layouts. The attenuators, detector, holds and comparator are simulated from their schematics. Every figure that is not met yet, and every part that is not built yet (the real-number model, the logic's bench and flow, the datasheet), is listed in `signoff/pending` with its reason.

## Block diagram

```
            input_atten        driver                 interstage      output_stack     output_match
rf_inp/n --[0/6.02 dB pi]--||--[CS pair + cascode]--[transformer]--[M1 + M2 stack]--[L, C]--+-- rf_out (50 ohm)
              att_in     30.9 pF  | vb1  (15 nH coil and 50 ohm to vb1)       vpa   |
                                  |                                                  tap_atten [0/6.02 dB]
iref --[bias_dac: steered 5-bit DAC into a cascoded replica of 1.5 driver halves]         | att_tap
              ^ code[4:0]         vcas, ib_stack (from vpa), ib_det                envelope_det
              |                                                                           |
cal_fsm (SystemVerilog) <-- cmp <-- comparator (StrongARM) <-- hold_a, hold_b <-- sample_hold
   clk, rst_n                latch (through ten kit delay cells)        sample_a, sample_b
```

| block | file | role | view in the sign-off |
|---|---|---|---|
| input_atten | spice/input_atten.spice | differential res_high_po pi of 0 or 6.02 dB referenced to vss, both states through one identical series switch | schematic |
| driver | spice/driver.spice | pseudo-differential nfet_01v8 pair, 100 x 5 um a side, under cascodes of the same size, with 8.4 ohm gate resistors, 30.9 pF MIM coupling and 50 ohm terminations to vb1 | extracted |
| bias_dac | spice/bias_dac.spice | 15 always-on units and five binary weights of about 47 uA, each weight steered to vb1 or vss, into a cascoded replica of one and a half driver halves whose gate is vb1; the cascode bias vcas, the stack bias from vpa and the detector bias | extracted |
| output_stack | spice/output_stack.spice | two 360 um nfet_g5v0d10v5 in series with gate resistors, top gate on a res_high_po divider with a 0.42 pF MIM hold cap, replica bias for the bottom gate | extracted |
| tap_atten | spice/tap_atten.spice | series res_high_po coupling and a compensated 1.4 kohm pi of 0 or 6.02 dB | schematic |
| envelope_det | spice/envelope_det.spice | weak-inversion nfet detector with a cascode, a second pole whose first-pole cap is bootstrapped, a low-threshold follower and an output pole | schematic |
| sample_hold | spice/sample_hold.spice | two matched transmission-gate channels with half-size dummies and MIM hold caps | schematic |
| comparator | spice/comparator.spice | pfet-input StrongARM with an SR latch, its latch input delayed by ten kit delay cells and its tail grounded in reset | schematic |
| erdrive | spice/erdrive.spice | the top level, with the lumped coils, transformer and match of spice/passives.spice (Q = 15) | |
| cal_fsm | rtl/cal_fsm.sv | the calibration search, with rtl/cal_fsm_cosim.sv as its ngspice co-simulation wrapper | |

## Layout

Each drawn block is written by a Magic script in layout/ from the kit's device generators, and has its own configuration in signoff/ with one row that its bench must hold on the extracted block. The figures are from `signoff run` of each block's configuration on 2026-12-20, which passed the kit's KLayout rule deck, Magic's full rules and LVS for all three (SIGNOFF PASS).

LAYOUT_TABLE

| driver | bias_dac | output_stack |
|---|---|---|
| ![driver layout](doc/driver_layout.png) | ![bias_dac layout](doc/bias_dac_layout.png) | ![output_stack layout](doc/output_stack_layout.png) |

Magic's extraction gives every finger its own device. The whole circuit simulates each block's extraction with its parallel transistors merged into one instance with m (python/erdrive_layout/reduce.py), which keeps every parasitic capacitor and reads each block's row within 0.1% of the figure on Magic's own netlist (doc/design_notes.rst, Extracted core with merged fingers).

## Results

RESULTS_TEXT

![calibration at the typical corner](doc/calibration.png)

The plot shows the bias code and the two held readings during the start-up calibration of the typical-corner whole run made by `make demo`.

![compression sweep](doc/sweep.png)

The compression sweep forces each of the 32 codes at each corner and measures the small-signal gain and the gain deviation at +6 and +8 dBm of output, on the schematic (`make sweep` at commit a076a5a, figures in doc/sweep.csv). The flatness that the calibration compares falls through zero between codes 15 and 16 at tt, 14 and 15 at ss_cold, 18 and 19 at ss_hot and 9 and 10 at ff_cold, and the code step there is at most 0.050 dB.

## Use

| command | what it does |
|---|---|
| `make test` | builds the logic and the drawn blocks, extracts them, runs the Python tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make demo` | runs the whole circuit at the typical corner, prints the tone, the chosen code, the calibration time and the flatness, and writes doc/calibration.png |
| `make layout`, `make extracted` | write build/layout/BLOCK.gds for the three drawn blocks, and their extracted and merged netlists in build/extracted/ |
| `make layout-png` | draws doc/BLOCK_layout.png with KLayout |
| `make sweep` | the 32-code compression sweep at the four corners into doc/sweep.csv and doc/sweep.png (about 65 minutes on four cores, not part of make test) |
| `make source-match` | the whole circuit driven from a source of 15 dB return loss on either side of 50 ohm, at tt and ss_hot (not part of make test) |

Each target builds what it needs, including the Python environment in build/venv from python/requirements.txt. `bash .ci/run` is what CI runs on a clean clone: it installs the system packages and then runs `make test`.

## Tools

The project needs `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The other tools are ngspice 45 with its Icarus co-simulation shim (ivlng), Icarus Verilog 13, Magic and netgen (through signoff), KLayout's Python module for the layout pictures, GNU make, Python 3.11 with numpy, matplotlib and pytest, and the SKY130 kit under $PDK_ROOT. The benches use the kit's combined device models, which signoff supplies, and the kit's sky130_fd_sc_hd cells at transistor level.

## CPU time

CPU_TEXT
