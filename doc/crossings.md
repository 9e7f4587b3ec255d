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

The target runs `signoff sim` on the frame bench (the whole circuit with its bias and the co-simulated sequencer), `pm_integrator` (ota_int and the integrator) and `pm_cds` (ota_cds and the double-sampling stage) at the four corners above, with no mismatch samples, on two cores. It takes a few minutes. The runs go to `build/crossings`, and `CROSSINGS_OUT` moves them. `CROSSINGS_CELLS` points the blocks at another copy of `cells/`, so that you can compare a change against the cells it replaces.

`signoff sim` judges each row at the corners it is given. `function_typical` (`frame.step_1u_v` at code 32) is a typical-corner row, so it is printed as missed at every crossing and the target exits with status 1 even when nothing else misses. Read the other rows and the table below to judge a run.

## What to check

The locked rows judge the steps, the hold time and the phase margins. The frame bench also prints the integrator's lowest and highest output over the 0, 500 nA and 1 uA frames, which ota_int must keep within its linear range of 0.15 V to VDD - 0.20 V (Mazer-Lux architecture, Budgets). The highest voltages of the folding nodes and the IN peak under overload have no limit and are recorded to be watched.

## Results

All figures are schematic. They come from one run of `make crossings` on the cells as committed with this page, after the amplifier repairs, with the bench photodiode junction in the harness. A figure in bold misses its limit.

| figure | limit | ff_1v71_85c | slow | ss_1v71_m40c_rc_low | ff_1v89_85c_rc_high |
|---|---|---|---|---|---|
| frame.step_500n_v | 0.40 to 0.65 V | 0.58978 | 0.43771 | 0.58894 | 0.43774 |
| frame.step_1u_v | 0.95 to 1.05 V at tt only | 1.1774 | 0.87547 | 1.1771 | 0.87552 |
| frame.hold_ns | at least 300 ns | 330.02 | 314.87 | 343.3 | **278.5** |
| frame.out_int_low_v | at least 0.15 V | **0.081371** | 0.37031 | **0.084797** | 0.39073 |
| frame.out_int_high_v | at most VDD - 0.20 V | 1.436 | 1.4283 | 1.4415 | 1.4635 |
| frame.fold_int_high_v | none | 0.8688 | 1.2065 | 0.93591 | 1.2791 |
| frame.fold_cds_high_v | none | 0.96787 | 0.65336 | 0.82986 | 0.62832 |
| frame.vref_hold_mv | none | 4.0495 | 3.32 | 3.3251 | 4.9325 |
| frame.overload_2u_v | none | 1.1121 | 1.1736 | 1.1104 | 1.2091 |
| frame.overload_5u_v | none | 0.68201 | 0.84772 | 0.6653 | 0.88766 |
| frame.overload_10u_v | none | 0.033467 | 0.34374 | 0.013191 | 0.37682 |
| frame.recovery_1u_v | none | 1.1774 | 0.87543 | 1.177 | 0.87542 |
| frame.in_peak_v | none | 1.556 | 1.9015 | 1.9015 | 1.5561 |
| pm_integrator.reset_deg | at least 55 deg | 85.498 | 79.668 | 81.971 | 90.809 |
| pm_integrator.signal_deg | at least 55 deg | 98.028 | 112.6 | 101.83 | 107.84 |
| pm_cds.reset_deg | at least 55 deg | 59.937 | 75.725 | 58.827 | 76.586 |
| pm_cds.signal_deg | at least 55 deg | 78.362 | 91.84 | 79.717 | 89.725 |

## Misses

At both corners with capacitors low, the 1 uA frame takes OUT_INT below the 0.15 V floor (0.0814 V at ff_1v71_85c, 0.0848 V at ss_1v71_m40c_rc_low). The frame bench runs at code 32, where Cf is well under 1 pF with capacitors low, so OUT_INT falls by about 18% more than at the trimmed code. A trimmed part uses a code near 52 with capacitors low. A copy of the frame deck at code 53, run at the same two corners on the cells as they stood before ota_cds's last change (its Cc and mirror load, which sit after OUT_INT), gave an OUT_INT low of 0.2296 V at ff_1v71_85c and 0.2352 V at ss_1v71_m40c_rc_low, with steps of 0.9959 and 0.9943 V at 1 uA, so the trimmed part keeps its floor there. The frame bench's own figure still misses, so both misses stand in `signoff/pending` as `crossing_ff_1v71_85c_out_int_low_v` and `crossing_ss_1v71_m40c_rc_low_out_int_low_v`, and the design review's item 4 stays open with them.

At ff_1v89_85c_rc_high the hold time is 278.5 ns against the 300 ns row. ota_cds settles slowest there after sample 2, and the smaller Cc that settled it cost the auto-zero phase margin at the locked fast corner (doc/failures.md, Hold time at the fast-transistor, slow-passive crossing). The miss stands in `signoff/pending` as `crossing_ff_1v89_85c_rc_high_hold_ns`.

The IN peak under overload reaches 1.90 V at both cold corners, above the 1.7 V that the design review's item 10 aims at. The figure has no row, and it is recorded here to be watched.
