# Model records

These records come from the Python model of the front end (`mazer/model.py`), whose figures are taken from
block runs at each corner: ac runs of the front end held in its integrating state for the trim array, the
capacitance on SUM and S and the subtractor's capacitors, and open-loop ac, noise and dc runs of ota_int and
ota_cds. No figure here comes from a transistor frame. `make records` runs the `records` bench of
`records/records.toml` at tt, slow and fast and writes this page and its plots. The `model` bench holds the
model's transimpedance against the transistors' at each corner (the model_agreement row).

## Summary

The trimmed code is the model's own production trim at the corner's process and capacitors, at 27 C and
1.8 V, and every other figure is at the corner's own supply and temperature.

| | tt | slow | fast |
|---|---|---|---|
| corner | tt, 1.8 V, 27 C | ss, 1.71 V, -40 C | ff, 1.89 V, 85 C |
| trimmed code | 33 | 19 | 52 |
| transimpedance at that code | 1.0031 MOhm | 1.0029 MOhm | 1.0023 MOhm |
| ramp term | 1.270% | 1.320% | 1.128% |
| nonlinearity, 50 nA to 1 uA | 0.69 ppm FS | 0.39 ppm FS | 1.46 ppm FS |
| input noise at 27 C | 0.451 nA rms | 0.425 nA rms | 0.485 nA rms |
| input noise at 85 C | 0.489 nA rms | 0.460 nA rms | 0.525 nA rms |
| trimmed yield | 100.0% | 100.0% | 100.0% |

## Transimpedance against code

Transimpedance in MOhm at the corner's supply and temperature. The plot marks the trimmed code and the
1.5% band.

| code | tt | slow | fast |
|---|---|---|---|
| 0 | 1.4411 | 1.2737 | 1.6413 |
| 8 | 1.3032 | 1.1437 | 1.4947 |
| 16 | 1.1893 | 1.0377 | 1.3721 |
| 19 | 1.1516 | 1.0029 | 1.3312 |
| 24 | 1.0938 | 0.9497 | 1.2682 |
| 32 | 1.0125 | 0.8755 | 1.1788 |
| 33 | 1.0031 | 0.8670 | 1.1686 |
| 40 | 0.9424 | 0.8120 | 1.1013 |
| 48 | 0.8814 | 0.7571 | 1.0333 |
| 52 | 0.8538 | 0.7324 | 1.0023 |
| 56 | 0.8278 | 0.7092 | 0.9732 |
| 63 | 0.7860 | 0.6719 | 0.9261 |

![transimpedance against code](plots/rt_code.png)

## Transfer and nonlinearity

The held step above the dark baseline at the trimmed code, with its deviation from the line through the
50 nA and 1 uA points in ppm of full scale. The model bends the transfer through the dc error curves of
ota_int and ota_cds over the output range, so its nonlinearity is that of the amplifiers' static gain
alone. Settling and charge injection, which the transistor benches include, are not in it.

| current | tt | slow | fast |
|---|---|---|---|
| 0 nA | 0.00000 V (+0.07 ppm) | 0.00000 V (+0.06 ppm) | 0.00000 V (+0.09 ppm) |
| 100 nA | 0.10031 V (-0.03 ppm) | 0.10029 V (-0.03 ppm) | 0.10023 V (-0.02 ppm) |
| 200 nA | 0.20063 V (+0.01 ppm) | 0.20057 V (-0.02 ppm) | 0.20047 V (+0.09 ppm) |
| 300 nA | 0.30094 V (+0.12 ppm) | 0.30086 V (+0.04 ppm) | 0.30070 V (+0.32 ppm) |
| 400 nA | 0.40126 V (+0.27 ppm) | 0.40114 V (+0.13 ppm) | 0.40093 V (+0.63 ppm) |
| 500 nA | 0.50157 V (+0.43 ppm) | 0.50143 V (+0.23 ppm) | 0.50117 V (+0.95 ppm) |
| 600 nA | 0.60188 V (+0.57 ppm) | 0.60171 V (+0.32 ppm) | 0.60140 V (+1.23 ppm) |
| 700 nA | 0.70220 V (+0.67 ppm) | 0.70200 V (+0.38 ppm) | 0.70163 V (+1.42 ppm) |
| 800 nA | 0.80251 V (+0.68 ppm) | 0.80228 V (+0.39 ppm) | 0.80187 V (+1.44 ppm) |
| 900 nA | 0.90283 V (+0.52 ppm) | 0.90257 V (+0.29 ppm) | 0.90210 V (+1.09 ppm) |
| 1000 nA | 1.00314 V (+0.00 ppm) | 1.00285 V (+0.00 ppm) | 1.00233 V (+0.00 ppm) |

![transfer and nonlinearity](plots/transfer.png)

## Noise per sample

Input-referred noise in nA rms per sample at zero photocurrent, at the corner's process and supply, at
27 C and 85 C. Each kT/C term is the charge that a sampling switch leaves on its island, and each
amplifier term is the white input noise of that amplifier from its own .noise run, through a single-pole
loop whose noise bandwidth is beta wu / 4. This is an estimate that ignores flicker noise and the
correlation between events, which the noise bench's .noise runs at the four events include, so the noise
bench's figure in doc/noise.md is the one the noise row judges.

| term | tt, 27 C | tt, 85 C | slow, 27 C | slow, 85 C | fast, 27 C | fast, 85 C |
|---|---|---|---|---|---|---|
| sample 1, kT/C on S | 0.0599 | 0.0654 | 0.0559 | 0.0610 | 0.0651 | 0.0710 |
| sample 1, kT/C on the photodiode | 0.0902 | 0.0985 | 0.0900 | 0.0982 | 0.0904 | 0.0987 |
| sample 1, ota_int | 0.1972 | 0.2131 | 0.1847 | 0.1995 | 0.2127 | 0.2298 |
| sample 1, ota_cds | 0.2027 | 0.2198 | 0.1888 | 0.2045 | 0.2224 | 0.2410 |
| int_in opening, kT/C on the photodiode | 0.0902 | 0.0985 | 0.0900 | 0.0982 | 0.0904 | 0.0987 |
| int_in opening, ota_int | 0.1972 | 0.2131 | 0.1847 | 0.1995 | 0.2127 | 0.2298 |
| sample 2, kT/C on S | 0.0454 | 0.0495 | 0.0426 | 0.0465 | 0.0485 | 0.0529 |
| sample 2, ota_cds | 0.1927 | 0.2089 | 0.1811 | 0.1961 | 0.2068 | 0.2241 |
| hold, kT/C on the ADC input | 0.0454 | 0.0495 | 0.0453 | 0.0494 | 0.0454 | 0.0496 |
| hold, ota_cds | 0.1536 | 0.1665 | 0.1440 | 0.1560 | 0.1658 | 0.1797 |
| photodiode shunt | 0.0029 | 0.0031 | 0.0029 | 0.0031 | 0.0029 | 0.0031 |
| total | 0.4512 | 0.4890 | 0.4250 | 0.4603 | 0.4850 | 0.5254 |

Photon shot noise is that of the mean current over one window, sqrt(q I / T) with T = 1 us,
because the window collects I T / q electrons with a Poisson spread. It is 0.400 nA rms at 1 uA
and grows with the square root of the current. It would equal the circuit's own noise at 27 C (tt) at
1271 nA.

![noise against photon shot noise](plots/noise.png)

## Trimmed yield

1000 model parts (seed 20240611) are trimmed at 27 C and 1.8 V from their zero and full-scale
readings at codes 48 and 63, then checked at 1.71 and 1.89 V and at -40 and 85 C. A part passes when it
stays within 1.5% of 1.00 MOhm at every end. The table in the summary gives the share that passes, and the
histogram shows each part's worst error.

| spread | one sigma | source |
|---|---|---|
| capacitor corner | a third of the way to the kit's low or high capacitor corner | runs of the front end at the kit's three capacitor corners |
| amplifier gain and bandwidth | a third of the way to ss or ff | ota_int runs at ss, tt and ff, each at -40, 27 and 85 C and at 1.71, 1.8 and 1.89 V |
| Miller capacitor | follows the fixed plates along the capacitor corner | the same capacitor corner runs |
| unit-to-plate mismatch | 0.47% over the square root of the area in um2, each cell and plate | the kit's MIM mismatch figure, sw_mm_cmim in its combined models |
| gradient, plates against the array | 0.1% | assumed, because the kit gives no gradient; the two-code trim removes it |
| tester reading noise | the model's total noise per held sample, on each reading | the noise terms above at the corner's temperature |

The kit's own process statistics put its capacitor corners at about four sigma (2.7% of sw_cap_mim_ca and
24 nm of sw_cap_mim_dw against corners of 11.5% and 95 nm), so three sigma is the wider draw. The readings
are single frames. Averaging frames at the tester narrows the error that the two-code fit carries to codes
far from 48 and 63.

![trimmed yield](plots/yield.png)
