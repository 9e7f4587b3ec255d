# Operating points

Every device of the bias and both amplifiers must stay at least 50 mV out of triode at every corner, and each folding sink must carry 1.2 to 1.5 times its tail current, so that a fully steered input pair never turns off a cascode (Mazer-Lux architecture, Budgets).

The bench `benches/op_margin.sp` checks both rules. It biases the two amplifiers from the bias cell, closes each in unity gain at VREF as in reset and auto-zero, and prints |VDS| - VDSAT of every device as `margin_<block>_<device>_mv` and each sink current over its tail current as `sink_ratio_int` and `sink_ratio_cds`. It has no row of its own, so `signoff run` leaves it out, and you run it at the three corners with

```
signoff sim signoff/mazer_lux.toml op_margin --corner tt,slow,fast --samples 0 --schematic
```

Its figures are judged by reading them against the two rules. `--schematic` is needed because ota_int is drawn, and its extracted netlist numbers the devices afresh, so the bench could not find them by name.

## Margins

The figures below come from the schematic, in one `signoff sim` run of the op_margin bench at each corner with no mismatch, on the cells as committed with this table. Margins are in mV.

| block | device | role | tt | slow | fast |
|---|---|---|---|---|---|
| bias | XM1 | NMOS reference | 125 | 160 | 88 |
| bias | XM2 | NMOS reference cascode | 341 | 395 | 302 |
| bias | XM3 | NMOS copy into vbpc | 296 | 71 | 523 |
| bias | XM4 | PMOS reference | 193 | 234 | 148 |
| bias | XM5 | PMOS reference cascode | 607 | 735 | 506 |
| ota_int | XM1 | input pair | 986 | 1154 | 860 |
| ota_int | XM2 | input pair | 987 | 1150 | 863 |
| ota_int | XM3 | tail | 334 | 100 | 549 |
| ota_int | XM4 | folding sink | 115 | 133 | 88 |
| ota_int | XM5 | folding sink | 114 | 136 | 85 |
| ota_int | XM6 | NMOS cascode | 254 | 72 | 444 |
| ota_int | XM7 | NMOS cascode | 221 | 292 | 178 |
| ota_int | XM8 | PMOS cascode | 737 | 832 | 665 |
| ota_int | XM9 | PMOS cascode | 770 | 611 | 931 |
| ota_int | XM10 | mirror load | 151 | 199 | 98 |
| ota_int | XM11 | mirror load | 152 | 198 | 100 |
| ota_int | XM12 | output driver | 425 | 442 | 411 |
| ota_int | XM13 | output source | 1221 | 1143 | 1301 |
| ota_int | XM14 | sink reference source | 634 | 498 | 782 |
| ota_int | XM15 | sink reference | 118 | 141 | 88 |
| ota_int | XM16 | sink reference cascode | 389 | 457 | 341 |
| ota_cds | XM1 | input pair | 1034 | 1202 | 901 |
| ota_cds | XM2 | input pair | 1034 | 1200 | 904 |
| ota_cds | XM3 | tail | 359 | 120 | 575 |
| ota_cds | XM4 | folding sink | 157 | 185 | 126 |
| ota_cds | XM5 | folding sink | 157 | 188 | 123 |
| ota_cds | XM6 | NMOS cascode | 312 | 120 | 499 |
| ota_cds | XM7 | NMOS cascode | 300 | 364 | 254 |
| ota_cds | XM8 | PMOS cascode | 757 | 858 | 681 |
| ota_cds | XM9 | PMOS cascode | 768 | 612 | 927 |
| ota_cds | XM10 | mirror load | 169 | 205 | 124 |
| ota_cds | XM11 | mirror load | 169 | 204 | 126 |
| ota_cds | XM12 | output driver | 428 | 444 | 415 |
| ota_cds | XM13 | output source | 1221 | 1143 | 1301 |

The least margin is 71 mV, on the bias's NMOS copy into vbpc and on ota_int's NMOS cascode on the mirror side, both at the slow corner.

## Sink currents

| amplifier | tt | slow | fast |
|---|---|---|---|
| ota_int | 1.36 | 1.41 | 1.35 |
| ota_cds | 1.32 | 1.35 | 1.34 |

ota_int's sinks are set by a reference branch of its own (12.6 uA through a fifth of a sink with five times the degeneration), so their ratio follows the tail's mirror of vbp. ota_cds's tail is drawn at L = 0.7 um against the bias's L = 0.5 um reference, so that its current stays within 4% over the corners and the ratio stays inside its window.
