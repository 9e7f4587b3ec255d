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

The integrator is extracted from its layout (capacitance only), and the bias and the double-sampling stage are schematics. The figures come from one run of the `signoff sim` command of `make crossings`, on six cores, on the cells and layout as committed with this page. A figure in bold misses its limit.

| figure | limit | ff_1v71_85c | slow | ss_1v71_m40c_rc_low | ff_1v89_85c_rc_high |
|---|---|---|---|---|---|
| frame.step_500n_v | 0.40 to 0.65 V | 0.58196 | 0.43878 | 0.58103 | 0.43881 |
| frame.step_1u_v | 0.95 to 1.05 V at tt only | 1.1635 | 0.87765 | 1.1619 | 0.87769 |
| frame.hold_ns | at least 300 ns | 324.96 | 308.25 | 343.3 | **272** |
| frame.out_int_low_v | at least 0.15 V | **0.14963** | 0.40766 | 0.15659 | 0.43528 |
| frame.out_int_high_v | at most VDD - 0.20 V | 1.4814 | 1.4618 | 1.49 | 1.4922 |
| frame.fold_int_high_v | none | 0.70263 | 0.99316 | 0.82087 | 1.0524 |
| frame.fold_cds_high_v | none | 0.94722 | 0.68229 | 0.82666 | 0.63421 |
| frame.vref_hold_mv | none | 3.2085 | 2.6798 | 2.6846 | 3.8632 |
| frame.overload_2u_v | none | 1.1722 | 1.2152 | 1.1727 | 1.2465 |
| frame.overload_5u_v | none | 0.75952 | 0.89776 | 0.74547 | 0.93225 |
| frame.overload_10u_v | none | 0.12197 | 0.41498 | 0.10394 | 0.43533 |
| frame.recovery_1u_v | none | 1.1635 | 0.87765 | 1.1619 | 0.87759 |
| frame.in_peak_v | none | 1.5561 | 1.9016 | 1.9016 | 1.5561 |
| pm_integrator.reset_deg | at least 55 deg | 81.306 | 70.996 | 76.507 | 83.486 |
| pm_integrator.signal_deg | at least 55 deg | 96.501 | 110.13 | 99.888 | 106.02 |
| pm_cds.reset_deg | at least 55 deg | 59.941 | 75.738 | 58.84 | 76.589 |
| pm_cds.signal_deg | at least 55 deg | 78.36 | 91.863 | 79.715 | 89.724 |

## Misses

At ff_1v71_85c the 1 uA frame takes OUT_INT to 0.1496 V, 0.4 mV under the 0.15 V floor. The frame bench runs at code 32, where Cf is well under 1 pF with capacitors low, so OUT_INT falls by about 18% more than at the trimmed code near 49 to 52 there. On the schematic the same case fell to 0.0814 V, and a copy of the frame deck at code 53, run on the schematic cells as they stood before ota_cds's last change, gave 0.2296 V with a 0.9959 V step at 1 uA, so the trimmed part keeps its floor. On the drawn integrator with its smaller fixed plates the figure first rose to 0.186 V, and the smaller pedestal plate that keeps the offset row at slow (doc/failures.md, Offset at slow on the drawn integrator) lowered OUT_INT's reset level and took it back to 0.1496 V. The offset row is locked and this crossing is not, so the pedestal stays. The miss stands in `signoff/pending` as `crossing_ff_1v71_85c_out_int_low_v`. At ss_1v71_m40c_rc_low the same figure, 0.0848 V on the schematic, is now 0.1566 V and meets the floor.

At ff_1v89_85c_rc_high the hold time is 272 ns against the 300 ns row (278.5 ns on the schematic). ota_cds settles slowest there after sample 2, and the smaller Cc that settled it cost the auto-zero phase margin at the locked fast corner (doc/failures.md, Hold time at the fast-transistor, slow-passive crossing). The miss stands in `signoff/pending` as `crossing_ff_1v89_85c_rc_high_hold_ns`.

The IN peak under overload reaches 1.90 V at both cold corners, above the 1.7 V that the design review's item 10 aims at. The figure has no row, and it is recorded here to be watched.
