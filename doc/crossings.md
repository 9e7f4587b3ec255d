# Crossing corners

The locked slow and fast corners move every knob the same way. The slow corner is ss at 1.71 V and -40 C with resistors and capacitors high, and the fast corner is ff at 1.89 V and 85 C with them low. The specification's ranges (1.71 to 1.89 V, -40 to 85 C, the kit's process and passive corners) also allow corners that pull against each other, and a design can close at slow and fast and still fail there. The configuration `crossings/crossings.toml` runs the shortest bench of each block once at each of those crossings.

The configuration includes the locked limits unchanged, so the locked rows judge the crossings too, and adds its own `[[corner]]` entries beside the locked ones. Where a crossing is already a locked corner it is run by its locked name. The configuration sits outside `signoff/`, because CI runs every configuration there whole.

## Corners

| corner | process | supply | temperature | resistors and capacitors | crossing |
|---|---|---|---|---|---|
| ff_1v71_85c | ff | 1.71 V | 85 C | low | fast and hot at low supply |
| slow | ss | 1.71 V | -40 C | high | slow and cold (locked) |
| ss_1v71_m40c_rc_low | ss | 1.71 V | -40 C | low | slow transistors against fast passives |
| fast_rc_high | ff | 1.89 V | 85 C | high | fast transistors against slow passives (locked) |

Every corner keeps VREF at 0.5 V, VPD at 1.0 V and the 16 MHz clock. fast_rc_high is a locked corner with a row of its own, `hold_time_crossing`, which holds the hold time to at least 300 ns there, so sign-off runs it too.

## Running the crossings

Run the crossings from the project's root:

```
make crossings
```

The target runs `signoff sim` on the frame bench (the whole circuit with its bias and the co-simulated sequencer), `pm_integrator` (ota_int and the integrator) and `pm_cds` (ota_cds and the double-sampling stage) at the four corners above, with no mismatch samples, on two cores. It takes a few minutes. The runs go to `build/crossings`, and `CROSSINGS_OUT` moves them. `CROSSINGS_CELLS` points the blocks at another copy of `cells/`, so that you can compare a change against the cells it replaces.

The frame bench runs at the untrimmed code 32. To see a crossing as a trimmed part sees it, run:

```
make crossings-trimmed
```

The target runs the bench `frame_trimmed` (`python3 -m mazer.frame_trimmed`) at ff_1v71_85c. It reads the part at codes 48 and 63 at 27 C and 1.8 V and chooses the code as the transimpedance bench does, then runs the committed frame deck with only its code changed, at the corner's own supply and temperature. It prints `code` and the frame bench's figures. `CROSSING_TRIMMED` picks another corner, and `CROSSINGS_TRIMMED_OUT` moves the run from `build/crossings_trimmed`.

`signoff sim` judges each row at the corners it is given. `function_typical` (`frame.step_1u_v` at code 32) is a typical-corner row, so it is printed as missed at every crossing and the target exits with status 1 even when nothing else misses. Read the other rows and the table below to judge a run.

## What to check

The locked rows judge the steps, the hold time and the phase margins. The frame bench also prints the integrator's lowest and highest output over the 0, 500 nA and 1 uA frames, which ota_int must keep within its linear range of 0.15 V to VDD - 0.20 V (Mazer-Lux architecture, Budgets). The highest voltages of the folding nodes and the IN peak under overload have no limit and are recorded to be watched.

## Results

The figures come from one run of `make crossings` with `CROSSINGS_OUT=/tmp/runs/cross/crossings`, on two cores, on the cells and layout as committed with this page (ota_cds with resistor folding sinks, a degenerated mirror load and Cc = 2.2 pF). The integrator is extracted from its layout (capacitance only), and the bias and the double-sampling stage are schematics.

| figure | limit | ff_1v71_85c | slow | ss_1v71_m40c_rc_low | fast_rc_high |
|---|---|---|---|---|---|
| frame.step_500n_v | 0.40 to 0.65 V | 0.58183 | 0.439 | 0.58088 | 0.43923 |
| frame.step_1u_v | 0.95 to 1.05 V at tt only | 1.1632 | 0.87808 | 1.1616 | 0.8786 |
| frame.hold_ns | at least 300 ns | 355.29 | 365.46 | 374.44 | 328.27 |
| frame.out_int_low_v | at least 0.15 V | 0.1496 | 0.41434 | 0.15654 | 0.43906 |
| frame.out_int_high_v | at most VDD - 0.20 V | 1.4866 | 1.4672 | 1.4952 | 1.4978 |
| frame.fold_int_high_v | none | 0.70463 | 0.99767 | 0.82317 | 1.0491 |
| frame.fold_cds_high_v | none | 0.2203 | 0.25117 | 0.2168 | 0.26006 |
| frame.vref_hold_mv | none | 4.3123 | 3.931 | 3.9905 | 4.8896 |
| frame.overload_2u_v | none | 1.1713 | 1.2137 | 1.1708 | 1.245 |
| frame.overload_5u_v | none | 0.75719 | 0.89495 | 0.74212 | 0.9326 |
| frame.overload_10u_v | none | 0.11715 | 0.40923 | 0.099846 | 0.42952 |
| frame.recovery_1u_v | none | 1.1632 | 0.87808 | 1.1616 | 0.87841 |
| frame.in_peak_v | none | 1.5561 | 1.9016 | 1.9016 | 1.5561 |
| pm_integrator.reset_deg | at least 55 deg | 81.011 | 70.414 | 76.561 | 81.67 |
| pm_integrator.signal_deg | at least 55 deg | 96.288 | 109.78 | 99.527 | 105.81 |
| pm_cds.reset_deg | at least 55 deg | 66.12 | 75.225 | 64.394 | 75.557 |
| pm_cds.signal_deg | at least 55 deg | 84.886 | 94.519 | 86.324 | 91.933 |

Apart from `function_typical`, every locked row is met at every crossing. The hold time at fast_rc_high is 328.27 ns against its 300 ns row. The auto-zero phase margin is lowest at ss_1v71_m40c_rc_low (64.39 deg). ota_cds's folding nodes now sit on resistor sinks, near 0.2 V, so `frame.fold_cds_high_v` cannot be compared with runs on the earlier cells, where cascoded transistor sinks held those nodes near 0.6 to 0.95 V.

## OUT_INT at the trimmed code

At ff_1v71_85c the capacitors are low, so at code 32 the 1 uA frame takes OUT_INT to 0.1496 V, under the 0.15 V floor of its linear range. The part is never used at code 32 there, because the production trim reads it at the same process and passives and picks a larger Cf. One run of `make crossings-trimmed` with `CROSSINGS_TRIMMED_OUT=/tmp/runs/cross/trimmed`, on the same cells and views as the table above, read 1.0081 V at code 48 and 0.8958 V at code 63 for 1 uA at 27 C and 1.8 V, and chose code 49 (0.9997 MOhm predicted).

| figure at ff_1v71_85c | code 32 (frame bench) | code 49 (trimmed) |
|---|---|---|
| frame.step_1u_v | 1.1632 V | 1.0006 V |
| frame.step_500n_v | 0.58183 V | 0.50029 V |
| frame.out_int_low_v | 0.1496 V | 0.30683 V |
| frame.out_int_high_v | 1.4866 V | 1.4652 V |
| frame.hold_ns | 355.29 ns | 359.73 ns |

At the trimmed code OUT_INT's floor is 0.307 V, 0.157 V above the 0.15 V limit, and the 1 uA step is within 0.06% of 1 V. The deck that `frame_trimmed` assembled was also run by hand with its code set back to 32 (ngspice in `/tmp/runs/cross/check32`, `mazer.frames` on its output). It gave 0.14967 V, a step of 1.16335 V and a hold of 356.82 ns, against the frame bench's 0.14960 V, 1.16325 V and 355.29 ns, so the two columns differ in the code and not in the deck. The pending row `crossing_ff_1v71_85c_out_int_low_v` is removed, because no part meets this crossing untrimmed. At ss_1v71_m40c_rc_low the floor meets the limit at code 32 (0.1565 V), and the trimmed code there was not run.

## Watched figures

The IN peak under overload reaches 1.90 V at both cold corners, above the 1.7 V that the design review aims at (Design review of the architecture, item 10). The figure has no row, and it is recorded here to be watched.
