# Operating points

Every device of the bias and both amplifiers must stay at least 50 mV out of triode at every corner, and each folding sink must carry 1.2 to 1.5 times its tail current, so that a fully steered input pair never turns off a cascode (Mazer-Lux architecture, Budgets).

The bench `benches/op_margin.sp` checks both rules. It biases the two amplifiers from the bias cell, closes each in unity gain at VREF as in reset and auto-zero, and prints |VDS| - VDSAT of every device as `margin_<block>_<device>_mv` and each sink current over its tail current as `sink_ratio_int` and `sink_ratio_cds`. It has no row of its own, so `signoff run` leaves it out, and you run it at the four locked corners with

```
signoff sim signoff/mazer_lux.toml op_margin --corner tt,slow,fast,fast_rc_high --samples 0 --schematic
```

Its figures are judged by reading them against the two rules. `--schematic` is needed because ota_int is drawn, and its extracted netlist numbers the devices afresh, so the bench could not find them by name.

## Margins

The figures below come from the schematic, in one `signoff sim` run of the op_margin bench at each corner with no mismatch, on the cells as committed with this table. Margins are in mV. ota_cds's folding sinks and load degeneration are resistors and have no margin of their own.

| block | device | role | tt | slow | fast | fast_rc_high |
|---|---|---|---|---|---|---|
| bias | XM1 | NMOS reference | 125 | 160 | 88 | 157 |
| bias | XM2 | NMOS reference cascode | 341 | 395 | 302 | 232 |
| bias | XM3 | NMOS copy into vbpc | 296 | 71 | 523 | 414 |
| bias | XM4 | PMOS reference | 193 | 234 | 148 | 238 |
| bias | XM5 | PMOS reference cascode | 607 | 735 | 506 | 415 |
| ota_int | XM1 | input pair | 986 | 1154 | 860 | 768 |
| ota_int | XM2 | input pair | 987 | 1150 | 863 | 772 |
| ota_int | XM3 | tail | 334 | 100 | 549 | 551 |
| ota_int | XM4 | folding sink | 115 | 133 | 88 | 148 |
| ota_int | XM5 | folding sink | 114 | 136 | 85 | 144 |
| ota_int | XM6 | NMOS cascode | 254 | 72 | 444 | 360 |
| ota_int | XM7 | NMOS cascode | 221 | 292 | 178 | 86 |
| ota_int | XM8 | PMOS cascode | 737 | 832 | 665 | 569 |
| ota_int | XM9 | PMOS cascode | 770 | 611 | 931 | 844 |
| ota_int | XM10 | mirror load | 151 | 199 | 98 | 194 |
| ota_int | XM11 | mirror load | 152 | 198 | 100 | 195 |
| ota_int | XM12 | output driver | 425 | 442 | 411 | 412 |
| ota_int | XM13 | output source | 1221 | 1143 | 1301 | 1302 |
| ota_int | XM14 | sink reference source | 634 | 498 | 782 | 678 |
| ota_int | XM15 | sink reference | 118 | 141 | 88 | 147 |
| ota_int | XM16 | sink reference cascode | 389 | 457 | 341 | 288 |
| ota_cds | XM1 | input pair | 1135 | 1291 | 1009 | 965 |
| ota_cds | XM2 | input pair | 1135 | 1288 | 1011 | 967 |
| ota_cds | XM3 | tail | 367 | 121 | 592 | 594 |
| ota_cds | XM6 | NMOS cascode | 395 | 146 | 640 | 574 |
| ota_cds | XM7 | NMOS cascode | 410 | 456 | 381 | 337 |
| ota_cds | XM8 | PMOS cascode | 785 | 924 | 668 | 602 |
| ota_cds | XM9 | PMOS cascode | 770 | 613 | 928 | 840 |
| ota_cds | XM10 | mirror load | 82 | 103 | 57 | 127 |
| ota_cds | XM11 | mirror load | 82 | 102 | 58 | 128 |
| ota_cds | XM12 | output driver | 429 | 446 | 412 | 414 |
| ota_cds | XM13 | output source | 1221 | 1141 | 1304 | 1304 |
| ota_cds | XM14 | replica source | 919 | 744 | 1091 | 1043 |
| ota_cds | XM16 | replica cascode | 579 | 665 | 505 | 511 |

The least margin is 57 mV, on ota_cds's mirror load at the fast corner, where its 4.4 kohm degeneration takes 0.10 V. Next come the bias's NMOS copy into vbpc and ota_int's NMOS cascode on the mirror side, both 71 to 72 mV at slow.

## Sink currents

Each folding sink must carry more than its tail current at the lowest voltage that its fold node reaches in the frame. The op_margin bench prints each sink's current over its tail's at the operating point, and the fold voltage below which the sink would carry less than its tail: for ota_cds's resistor sinks the fold voltage over the sink ratio (`fold_cds_tail_mv`), and for ota_int's transistor sinks the fold voltage less the sink's margin, where it reaches triode (`fold_int_edge_mv`).

| amplifier | figure | tt | slow | fast | fast_rc_high |
|---|---|---|---|---|---|
| ota_int | sink current over tail | 1.36 | 1.41 | 1.35 | 1.33 |
| ota_int | fold node, mV | 348 | 348 | 331 | 422 |
| ota_int | least fold voltage in saturation, mV | 233 | 215 | 243 | 274 |
| ota_cds | sink current over tail | 1.29 | 1.27 | 1.34 | 1.33 |
| ota_cds | fold node, mV | 179 | 200 | 154 | 197 |
| ota_cds | least fold voltage for the tail current, mV | 139 | 157 | 115 | 148 |

The frame bench prints each amplifier's lowest fold voltage over the 0, 500 nA and 1 uA frames (`fold_int_low_v`, `fold_cds_low_v`). The table sets them against the least fold voltages above, from the frame runs of the CI run on the cells as committed with this page (extracted integrator, other blocks schematic).

| amplifier | figure | tt | slow | fast | fast_rc_high |
|---|---|---|---|---|---|
| ota_int | lowest fold voltage in the frame, mV | 255 | 266 | 235 | 289 |
| ota_int | least fold voltage in saturation, mV | 233 | 215 | 243 | 274 |
| ota_cds | lowest fold voltage in the frame, mV | 125 | 144 | 101 | 145 |
| ota_cds | least fold voltage for the tail current, mV | 139 | 157 | 115 | 148 |

The rule is not met. ota_cds's fold nodes fall below the voltage at which a sink carries its tail current at every corner, and ota_int's at the fast corner by 8 mV. The lowest points come where a switch edge moves the amplifier's input by a large step: at cycle 9, when fbo leaves OUT for VREF at the start of auto-zero, and at cycle 17, when it joins OUT again, for ota_cds, and at the pedestal's fall at cycle 12 for ota_int. A copy of the frame deck at tt that saves ota_cds's cascode currents shows XM6 falling to 0.29 uA and XM7 to 0.78 uA against about 22 uA at rest, with XM7 under 2 uA for about 10 ns over the run (dev run, extracted integrator), so the steered pair nearly cuts the cascode off during those steps. The held result is unaffected (frame, offset and phase-margin rows of the same CI run), but the rule stands in `signoff/pending` until the sinks carry more current at the lowest fold voltage or the steps are made smaller. More sink current in ota_cds costs supply through its cascodes and loads, about 20 uA for a ratio of 1.6, which the 360 uA row does not have with ota_int as it is.

ota_int's sinks are set by a reference branch of its own (12.6 uA through a fifth of a sink with five times the degeneration), so their ratio follows the tail's mirror of vbp. ota_cds's sinks are resistors whose current is their fold voltage over R, and the fold voltage is set by a replica branch (3.5 uA through a cascode at the main cascodes' density into 9.6 times a sink's resistance), so the ratio follows the resistor corner. ota_cds's tail is drawn at L = 0.7 um against the bias's L = 0.5 um reference, so that its current stays within 4% over the corners.
