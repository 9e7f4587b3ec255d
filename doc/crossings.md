# Crossing corners

The locked corners move every knob the same way. The slow corner is ss at 1.71 V and -40 C with resistors and capacitors high, and the fast corner is ff at 1.89 V and 85 C with them low. The specification's ranges (1.71 to 1.89 V, -40 to 85 C, the kit's process and passive corners) also allow corners that pull against each other, and a design can close at slow and fast and still fail there. The configuration `crossings/crossings.toml` adds those crossings and runs the shortest bench of each block once at each of them.

The configuration includes the locked limits unchanged, so the locked rows judge the crossings too, and adds its own `[[corner]]` entries beside the locked ones. It sits outside `signoff/`, because CI runs every configuration there whole.

## Corners

| corner | process | supply | temperature | resistors and capacitors | crossing |
|---|---|---|---|---|---|
| ff_1v71_85c | ff | 1.71 V | 85 C | low | fast and hot at low supply |
| slow | ss | 1.71 V | -40 C | high | slow and cold (the locked slow corner, run by its name) |
| ss_1v71_m40c_rc_low | ss | 1.71 V | -40 C | low | slow transistors against fast passives |
| ff_1v89_85c_rc_high | ff | 1.89 V | 85 C | high | fast transistors against slow passives |

Every corner keeps VREF at 0.5 V, VPD at 1.0 V and the 16 MHz clock.

## Running the crossings

Run the crossings from the project's root:

```
make crossings
```

The target runs `signoff sim` on the frame bench (the whole circuit with its bias and the co-simulated sequencer), `pm_integrator` (ota_int and the integrator) and `pm_cds` (ota_cds and the double-sampling stage) at the four corners above, with no mismatch samples, on two cores. It takes about three minutes. The runs go to `build/crossings`, and `CROSSINGS_OUT` moves them. `CROSSINGS_CELLS` points the blocks at another copy of `cells/`, so that you can compare a change against the cells it replaces.

`signoff sim` judges each row at the corners it is given. `function_typical` (`frame.step_1u_v` at code 32) is a typical-corner row, so it is printed as missed at every crossing and the target exits with status 1 even when nothing else misses. Read the other rows and the table below to judge a run.

## What to check

The locked rows judge the steps, the hold time and the phase margins. The frame bench also prints the integrator's lowest and highest output over the 0, 500 nA and 1 uA frames, which ota_int must keep within its linear range of 0.15 V to VDD - 0.20 V (Mazer-Lux architecture, Budgets). The highest voltages of the folding nodes and the IN peak under overload have no limit and are recorded to be watched.

## Results

All figures are schematic. They come from one run of the command that `make crossings` runs, with `CROSSINGS_CELLS` set to a copy of `cells/` as committed at 16b27c3, before the amplifier rework, and with the bench photodiode junction in the harness. A figure in bold misses its limit.

| figure | limit | ff_1v71_85c | slow | ss_1v71_m40c_rc_low | ff_1v89_85c_rc_high |
|---|---|---|---|---|---|
| frame.step_500n_v | 0.40 to 0.65 V | 0.5923 | 0.4393 | 0.5907 | 0.4401 |
| frame.step_1u_v | 0.95 to 1.05 V at tt only | 1.1832 | 0.8786 | 1.1807 | 0.8802 |
| frame.hold_ns | at least 300 ns | 343.26 | 326.17 | 343.25 | 308.75 |
| frame.out_int_low_v | at least 0.15 V | **0.1004** | 0.4190 | **0.0994** | 0.4510 |
| frame.out_int_high_v | at most VDD - 0.20 V | 1.4581 | 1.4481 | 1.4764 | 1.4789 |
| frame.fold_int_high_v | none | 1.5408 | 1.6215 | 1.4724 | 1.6151 |
| frame.fold_cds_high_v | none | 1.4686 | 1.4497 | 1.5769 | 1.4156 |
| frame.vref_hold_mv | none | 3.847 | 3.127 | 3.071 | 4.820 |
| frame.overload_2u_v | none | 1.1528 | 1.1922 | 1.1340 | 1.2404 |
| frame.overload_5u_v | none | 0.6147 | 0.6167 | 0.6764 | 0.9902 |
| frame.overload_10u_v | none | 0.1517 | 0.2227 | 0.1338 | 0.5777 |
| frame.recovery_1u_v | none | 1.1428 | 0.8781 | 1.1791 | 0.8680 |
| frame.in_peak_v | none | 1.5557 | 1.9012 | 1.9012 | 1.5557 |
| pm_integrator.reset_deg | at least 55 deg | 73.81 | 89.62 | 76.04 | 88.81 |
| pm_integrator.signal_deg | at least 55 deg | 88.28 | 99.14 | 90.59 | 96.05 |
| pm_cds.reset_deg | at least 55 deg | 63.19 | 78.40 | 64.82 | 79.61 |
| pm_cds.signal_deg | at least 55 deg | 83.98 | 98.75 | 88.49 | 95.53 |

## Misses

At both corners with capacitors low, the 1 uA frame takes OUT_INT below the 0.15 V floor (0.1004 V at ff_1v71_85c, 0.0994 V at ss_1v71_m40c_rc_low). The frame bench runs at code 32, where Cf is well under 1 pF with capacitors low, so OUT_INT falls by about 18% more than at the trimmed code. A trimmed part uses a code near 51 with capacitors low. A copy of the frame deck at code 53, run at the same two corners on the same cells, gave an OUT_INT low of 0.2460 V at ff_1v71_85c and 0.2469 V at ss_1v71_m40c_rc_low, with steps of 0.9996 and 0.9969 V at 1 uA, so the trimmed part keeps its floor there. The frame bench's own figure still misses, so both misses stand in `signoff/pending` as `crossing_ff_1v71_85c_out_int_low_v` and `crossing_ss_1v71_m40c_rc_low_out_int_low_v`, and the design review's item 4 stays open with them.

## Cases to watch

- The hold time at ff_1v89_85c_rc_high is 308.75 ns, the least of all corners and 8.75 ns above the row.
- ota_int's folding nodes reach 1.62 V at slow and ff_1v89_85c_rc_high, 0.09 V under the 1.71 V supply at slow. That pushes the input pair towards triode (Design review of the architecture, Review of the first cut, item 14).
- With 10 uA of overload, the bench photodiode junction holds IN at 1.56 V at 85 C and 1.90 V at -40 C, where its forward drop is largest.
- The 1 uA frame after the overload frames reads 3.4% below the first 1 uA frame at ff_1v71_85c (1.1428 against 1.1832 V) and 1.4% below at ff_1v89_85c_rc_high, so the circuit has not fully recovered in one frame at those corners. At slow and ss_1v71_m40c_rc_low the two agree within 0.2%. A frame run at ff_1v71_85c with the junction taken out of a copy of the harness read 1.1374 V after the overload and took IN to 5.35 V, so the junction does not cause the shortfall. At code 53 the frame at ff_1v71_85c reads 0.9976 V after the overload against 0.9996 V, so the shortfall there comes with the deep OUT_INT swing of code 32. The shortfall at ff_1v89_85c_rc_high has not been run at another code.
- The 10 uA overload frame reads 0.58 V above dark at ff_1v89_85c_rc_high, not near the dark baseline.
