# Mazer-Lux

Mazer-Lux is a switched-capacitor transimpedance front end with correlated double sampling, a hard macro on SKY130 for a low-power microcontroller that reads a photodiode for absorbance and fluorescence sensing. It integrates up to 1 uA of photocurrent on a trimmed capacitor for exactly 16 periods of a 16 MHz clock, takes the difference between the integrator's output just after reset and at the end of the window, and holds that difference for the microcontroller's ADC. A full-scale input gives 1.00 V every 2 us (500 kS/s), at 1.00 MOhm after production trim.

```
 IBIAS --> bias ----- vbp vbpc --> integrator, cds
 photodiode --> IN --> integrator -------- OUT_INT --> cds ------------> OUT --> ADC (2 pF)
                       ota_int, Cf array,               ota_cds, Cs, Cfb, Cd
                       switches, dummies, Cj
 TRIM[5:0] ----------> integrator
 CLK, RST_N --> sequencer --- 11 switch phases --------------------------> VALID
```

## Results

The integrator is drawn (layout/, built by `make layout`), and every row that holds it runs on the netlist that Magic extracts from its layout, capacitance only. The bias and the double-sampling stage are schematics. The open items are listed in `signoff/pending`, which CI prints.

| row | figure | limit | tt | slow | fast | fast_rc_high |
|---|---|---|---|---|---|---|
| function_typical | frame.step_1u_v | 0.95 to 1.05 V (tt) | 1.0080 V | 0.8781 V (code 32, not judged) | 1.1629 V (code 32, not judged) | 0.8786 V (code 32, not judged) |
| function_corners | frame.step_500n_v | 0.40 to 0.65 V | 0.5040 V | 0.4390 V | 0.5815 V | 0.4392 V |
| hold_time, hold_time_crossing | frame.hold_ns | at least 300 ns | 358.8 ns | 365.5 ns | 359.8 ns | 328.3 ns |
| transimpedance | transimpedance.rt_mohm | 0.985 to 1.015 MOhm | 0.9978 (code 33) | 0.9921 (code 21) | 1.0000 (code 49) | 1.0046 (code 20) |
| linearity | linearity.nl_pct_fs | at most 0.3% | 0.0025% | 0.0187% | 0.0020% | 0.0022% |
| offset | offset.offset_mv, 20 samples, codes 0, 32 and 63 | -3 to 3 mV | 0.033 to 1.289 mV | 0.076 to 1.061 mV | -0.143 to 1.197 mV | not run there |
| noise | noise.in_rms_na | at most 0.4 nA (stretch 0.3) | 0.4219 at 27 C, 0.4535 at 85 C (missed) | | | |
| pm_integrator_reset | pm_integrator.reset_deg | at least 55 deg | 82.7 | 70.4 | 80.7 | 81.7 |
| pm_integrator_signal | pm_integrator.signal_deg | at least 55 deg | 101.7 | 109.8 | 96.1 | 105.8 |
| pm_cds_reset | pm_cds.reset_deg | at least 55 deg | 71.3 | 75.2 | 66.8 | 75.6 |
| pm_cds_signal | pm_cds.signal_deg | at least 55 deg | 90.1 | 94.5 | 85.2 | 91.9 |
| supply_current | supply.idd_ua | at most 360 uA | 349.6 uA | | | |
| model_agreement | model.rt_agreement_pct | at most 1% | 0.022% | 0.048% | 0.026% | 0.103% |
| trimmed_yield (stretch) | model.yield_pct | at least 99% | 100% | 100% | 100% | 100% |
| sequencer_bench | sequencer_bench.failures | 0 | 0 failures | | | |
| sequencer_reset | sequencer_reset.unknown_outputs | 0 | 0 unknown outputs | | | |
| sequencer_flow | violations, setup and hold slack | 0, no negative slack | 0 violations; setup 0.7075 ns and hold 1.3921 ns at the slow Liberty corner, setup 3.4032 ns and hold 0.3022 ns at the fast one | | | |

Every figure above comes from the `signoff run` that `.ci/run` made on a clean clone of this release, with the integrator extracted from its layout and the bias and the double-sampling stage as schematics (signoff labels such rows "schematic", because two blocks have no layout). That run printed `SIGNOFF PASS integrator` and `SIGNOFF OPEN mazer_lux`, open on the noise row alone. It took 19 min 3 s on 8 cores and 110.7 CPU-minutes (6527 s user and 112 s system time of the whole `.ci/run`, from `/usr/bin/time`), against 30 minutes and 150 CPU-minutes. The three planted circuit and logic faults were caught by pm_cds_reset (48.3 deg at slow), function_typical (1.259 V) and sequencer_bench (58 failures), and the layout fault by LVS. signoff/integrator.toml judges the drawn integrator alone: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of 183 devices and 21 ports, an area of 45,692 um2, and the reset phase margin of its own row on the extracted netlist. Its antenna and density rules are not run. The offset ranges are over 20 mismatch samples at each of tt, slow and fast, and the other figures have no mismatch. The offset bench's 200-sample run at slow is in doc/offset.md. The frame bench's settle_cycle is 2.26, 2.16, 2.25 and 2.75 at tt, slow, fast and fast_rc_high. The overload frames of the tt frame run read 1.212, 0.850 and 0.282 V above dark at 2, 5 and 10 uA, and the 1 uA frame after them reads 1.0079 V, so the circuit recovers in one frame. Every amplifier device keeps at least 57 mV out of triode (doc/operating_points.md, schematic), but the folding sinks do not carry their tail current at the lowest fold voltage of the frame, which stands in signoff/pending. doc/datasheet.md is the user guide, with the electrical table and the plots.

## Pins

| pin | direction | range | function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | analog and logic supply |
| IN | input | 0.5 V | photodiode anode, 0 to 1 uA into the pin |
| VREF | input | 0.5 V | reference, driven through 100 ohm |
| IBIAS | input | 5 uA | bias current into the pin |
| CLK | input | 16 MHz | frame clock, 50% duty |
| RST_N | input | logic | holds the safe state while low |
| TRIM[5:0] | input | logic | integration capacitor code, static |
| OUT | output | 0.40 to 1.40 V | held result, 2 pF ADC load |
| VALID | output | logic | high while OUT is held |

The photodiode's cathode goes to a quiet 1.0 V rail, so the 0.5 V at IN reverse-biases it. OUT rises from a baseline of 0.8 VREF (0.40 V) with the photocurrent and is valid from cycle 2.5 to 7.5 of each 32-cycle frame. An input far above full scale clips the integrator, and the held result then falls as the current rises (0.29 V above dark at 10 uA in the typical frame run, extracted integrator) with VALID high; the next frame is correct again.

## Blocks

| block | file | contents |
|---|---|---|
| bias | cells/bias.spice | wide-swing cascode mirror from IBIAS, vbp and vbpc for both amplifiers (its NMOS reference's vbn and vbnc stay inside the top cell) |
| ota_int | cells/ota_int.spice | PMOS-input folded cascode, common-source second stage, Miller capacitor with nulling resistor, degenerated folding sinks with a reference branch of their own, MOS capacitors holding vbp and the sink reference |
| ota_cds | cells/ota_cds.spice | the same topology with res_high_po folding sinks, a replica branch that sets the cascode gate so that the sinks track the resistor corner, and a mirror load degenerated by resistors |
| integrator | cells/integrator.spice | ota_int, 6-bit Cf array, switches with half-width dummies, pedestal Cj, local drivers whose third inverter turns each dummy on after its switch turns off (the array section is typed out by cells/trim_array.py) |
| cds | cells/cds.spice | ota_cds, Cs, Cfb and Cd from one 0.40 pF cell, switches with dummies, local drivers, and Cfb's far plate fbo, held on VREF through auto-zero and on OUT from cycle 17, so that ota_cds's offset is stored on Cfb and cancels |
| mazer_lux | cells/mazer_lux.spice | the analog top, with the phases as pins |
| sequencer | rtl/sequencer.sv | the eleven switch phases and VALID from CLK and RST_N |

The integrator and the double-sampling stage each bring their summing node out twice (sum and suma, s and sa): once on the switch and capacitor side and once at the amplifier's inverting input. The top cell joins each pair. The phase-margin benches break the loop between the two, so the switches stay inside the loop.

## Using it

You need the SKY130 PDK under `PDK_ROOT` (sky130A), ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD with the kit's stock flow under `FLOW_HOME`, Magic and netgen, KLayout, Python 3.11, and the sign-off command `signoff`. `signoff` is a tool the project needs: it runs every bench at every corner and judges the figures against `signoff/mazer_lux.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first runs the main job, the frame bench at the typical corner, and prints the held outputs. The second runs the tests and the whole sign-off.

```
make frame
make check
```

Both install the Python packages of `requirements.txt`, build the sequencer's co-simulation library and gate-level netlist, and draw the integrator with Magic, all under `build/`. `make check` is the test command that CI runs.

Seven more targets run outside sign-off. `make plots` runs a typical frame and the noise bench and redraws the datasheet's frame, signal-to-noise and layout plots (the layout plot needs the klayout module of `$PYTHON_EXE`). `make records` runs the model at tt, slow and fast and rewrites doc/records.md with its plots. `make crossings` runs the crossing corners of doc/crossings.md, and `make crossings-trimmed` runs the frame bench at one crossing at the code that the production trim chooses there. `make offset-slow` runs the offset bench with 200 mismatch samples at the slow corner (OFFSET_SAMPLES sets another count, OFFSET_JOBS the parallel runs and OFFSET_OUT the run folder). `make powerup` and `make acquisition` run the benches of usage/usage.toml, described under Benches.

## Benches

| bench | what it runs | figures |
|---|---|---|
| frame | whole circuit with the co-simulated sequencer, code 32, frames at 0, 500 nA and 1 uA, then 2, 5 and 10 uA of overload and 1 uA after them | step_1u_v, step_500n_v, hold_ns, settle_cycle, out_int_low_v, out_int_high_v, fold_int_high_v, fold_cds_high_v, fold_int_low_v, fold_cds_low_v, vref_hold_mv, overload_*_v, recovery_1u_v, in_peak_v |
| transimpedance | production trim at the corner's process, 27 C and 1.8 V, then 0 and 1 uA frames at the chosen code at the corner's supply and temperature | rt_mohm, code |
| linearity | the same trim, then frames from 50 nA to 1 uA at the chosen code | nl_pct_fs, code |
| offset | two dark frames at codes 0, 32 and 63, each code in a fresh ngspice process, in each of 20 mismatch samples | offset_mv, settling_mv |
| noise | .noise at the four sampling events, switches in the frame table's states | in_rms_na, its four terms and the gains g |
| pm_integrator, pm_cds | ac loop gain broken at the amplifier's inverting input, code 63 | reset_deg, signal_deg |
| supply | whole frames with the sequencer as synthesised kit cells | idd_ua |
| model | production trim of the transistors, then the Python model at the same code from ac, noise and dc runs of the blocks at the corner, and 1000 model parts trimmed at 27 C and 1.8 V and checked at the supply and temperature ends | rt_agreement_pct, yield_pct, and the model's parameters (cf_pf, a0_db, wu_mrad_s, cs_pf, cfb_pf, ramp_term_pct and others) |
| op_margin | both amplifiers in unity gain at VREF from the bias cell, run by `signoff sim --schematic` only, since no row uses it | margin_<block>_<device>_mv, sink_ratio_int, sink_ratio_cds |
| sequencer_bench | rtl/sequencer.sv in Icarus against a reference model of the frame timing table, with RST_N asserted and released mid-frame | failures |
| sequencer_reset | rtl/sequencer.sv in Icarus with RST_N held low | unknown_outputs |
| sequencer_flow | the kit's stock OpenROAD flow on sky130hd at 16 MHz, routed, slow and fast corners with a 5% derate | violations, setup and hold slacks |

The frame bench's settle_cycle is the cycle, in the frame timing table's count, at which OUT enters the 0.25 mV band of its held value for good after sample 2, the latest of the 0, 500 nA and 1 uA frames. A reading taken one clock period after VALID rises (cycle 3.5) is correct only when settle_cycle is at most 3.5, so the frame bench fails above 3.5 after printing its figures. No [[spec]] row judges the figure itself. It is 2.26 at tt, 2.16 at slow, 2.25 at fast and 2.75 at fast_rc_high (the CI run's frame bench, with no mismatch and the integrator extracted).

The offset bench reads the second window after reset. Each of its runs writes CLK, RST_N, the switch phases and VALID, and the bench fails with no figure when any of them is not at its reset level as RST_N rises, or makes its first edge after release the wrong way or more than 0.05 cycle away from the frame timing table. No run is retried, and no run follows another in the same ngspice session, because the co-simulated sequencer can drop a first edge there.

Benches feed VREF through 100 ohm, IBIAS as a current with 10 Mohm beside it, and CLK through 100 ohm with 2 ns edges, and load OUT with 2 pF. The photodiode is a current, 2 pF, 1 Gohm and a 5 um square sky130_fd_pr__diode_pd2nw_05v5 junction between VPD and IN. The production trim reads OUT at zero and full-scale current at codes 48 and 63, fits 1/Rt as a straight line in the code, and picks the nearest code to 1.00 MOhm (`mazer/trim.py`).

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise figure is an estimate from .noise. Four events set the held output: sample 1 (cds_az opens), the opening of int_in at cycle 32, sample 2 (cds_trk opens) and the hold, where the ADC reads OUT. Each switch event freezes a charge on an island of capacitors, and the bench estimates that charge from the noise current through the opening switch, with every switch in the frame timing table's state just before the event. An ac run gives each island's capacitance and the charge's gain to OUT. Slow noise that two events share is weighted by the time between them, and ota_cds's own noise, whose offset is stored on Cfb, is weighted over sample 1, sample 2 and the hold, where it cancels at low frequency. The bench fails when the last decade of its sweep holds more than 1% of an event's variance. The sum is referred to the input at 1.00 MOhm. doc/noise.md gives the method, the terms and each group's share, and doc/failures.md the attempts on the row.

Two benches outside sign-off check conditions of use that no row states, each at the code that the production trim chooses at its corner. The power-up bench (`make powerup`) ramps VDD from 0 V in 1 us with no initial condition, with IBIAS, VREF and 500 nA of photocurrent present from the start, and releases RST_N 1, 2, 3, 4, 6 and 8 us after the ramp, each delay in a fresh ngspice process with every phase's first edge checked. It prints the error of each of the first four VALID frames against the fifth, and settled_release_us, the shortest delay from which the first frame of every longer delay is within 0.25 mV. It fails when the last two frames differ by more than 0.25 mV. The acquisition bench (`make acquisition`) replaces the static 2 pF on OUT with a 2 pF sampling capacitor behind a 1 kohm switch, which closes one clock period after VALID rises and opens as VALID falls. Between conversions the capacitor is precharged to 0 V and to VDD in turn, and frames at 0, 1 uA and 500 nA meet each level. The bench prints acquisition_ns, the time from the switch closing until OUT and the capacitor both stay within 0.25 mV of the held value, with OUT's kick and the capacitor's error 100 ns and 150 ns after closing, first the worst over the frames and then each frame's. It fails when the switch is more than 0.05 cycle away from VALID's edges.

The crossing corners that the specification's ranges allow (fast and hot at low supply, and transistors against passives) are run by `make crossings` outside sign-off, and doc/crossings.md records them. doc/operating_points.md gives every amplifier device's margin from triode, and each folding sink's current against its tail, at the four locked corners.

## Planted faults

Each planted fault is a patch that sign-off applies to a copy of the project, and each must make the named check fail.

| fault | patch | slip | caught by |
|---|---|---|---|
| fault_circuit | tests/faults/ota_cds_nulling_short.patch | ota_cds's nulling resistor drawn at a tenth of its length | pm_cds_reset: 50.1, 48.3, 50.3 and 53.1 deg at tt, slow, fast and fast_rc_high against 55 (pm_cds runs on a patched copy, schematic stage) |
| fault_circuit_model | tests/faults/cds_feedback_cell_missing.patch | Cfb drawn with four of its five cells | function_typical: 1.259 V at tt against 0.95 to 1.05 V (frame run on a patched copy), and the model's cfb_pf |
| fault_layout | tests/faults/trim_unit_unwired.patch | one trim unit cell drawn without its via to the bit line | LVS of signoff/integrator.toml |
| fault_logic | tests/faults/sequencer_shg_late.patch | cds_shg opens on the clock edge where cds_shr closes | sequencer_bench |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | hand-written ngspice subcircuits, one block a file |
| layout/ | the Magic scripts that draw ota_int, the integrator's switches and capacitor array, and the integrator from both |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | sign-off decks, the shared bench harness in benches/lib/, development decks in benches/dev/ |
| mazer/ | the model of errors and noise, the production trim, measurement code (line fit, noise integration, frame readings, VREF load) and the command benches |
| scripts/ | the Yosys-to-SPICE converter of the gate-level sequencer, and the scripts that draw the datasheet's frame, noise and layout plots |
| crossings/ | the configuration of the crossing corners, run by `make crossings` |
| usage/ | the configuration of the power-up and ADC acquisition benches, run by `make powerup` and `make acquisition` |
| records/ | the configuration of the model records, run by `make records` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| doc/ | the datasheet, the design review table, the design failure log, the crossing corners, the operating points, the noise terms and the model records, with their plots in doc/plots/ |
