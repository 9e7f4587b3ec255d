# Model records

These records come from the Python model of the front end (`mazer/model.py`), whose figures are taken from
block runs at each corner: ac runs of the front end held in its integrating state for the trim array, the
capacitance on SUM and S and the subtractor's capacitors, and open-loop ac, noise and dc runs of ota_int and
ota_cds. The block runs use the integrator's netlist extracted from its layout (capacitance only), with the
bias and the double-sampling stage as schematics. No figure here comes from a transistor frame. `make records`
runs the `records` bench of `records/records.toml` at tt, slow and fast and writes this page and its plots.
The `model` bench holds the model's transimpedance against the transistors' at each corner (the
model_agreement row).

## Summary

The trimmed code is the model's own production trim at the corner's process and capacitors, at 27 C and
1.8 V, and every other figure is at the corner's own supply and temperature.

| | tt | slow | fast |
|---|---|---|---|
| corner | tt, 1.8 V, 27 C | ss, 1.71 V, -40 C | ff, 1.89 V, 85 C |
| trimmed code | 33 | 21 | 49 |
| transimpedance at that code | 0.9976 MOhm | 0.9917 MOhm | 0.9995 MOhm |
| ramp term | 1.484% | 1.538% | 1.321% |
| nonlinearity, 50 nA to 1 uA | 0.69 ppm FS | 0.37 ppm FS | 1.49 ppm FS |
| input noise at 27 C | 0.453 nA rms | 0.428 nA rms | 0.486 nA rms |
| input noise at 85 C | 0.491 nA rms | 0.464 nA rms | 0.526 nA rms |
| trimmed yield | 100.0% | 100.0% | 100.0% |

## Transimpedance against code

Transimpedance in MOhm at the corner's supply and temperature. The plot marks the trimmed code and the
1.5% band.

| code | tt | slow | fast |
|---|---|---|---|
| 0 | 1.4856 | 1.3208 | 1.6794 |
| 8 | 1.3281 | 1.1727 | 1.5115 |
| 16 | 1.2009 | 1.0545 | 1.3743 |
| 21 | 1.1327 | 0.9917 | 1.2999 |
| 24 | 1.0959 | 0.9579 | 1.2597 |
| 32 | 1.0078 | 0.8776 | 1.1630 |
| 33 | 0.9976 | 0.8683 | 1.1517 |
| 40 | 0.9328 | 0.8096 | 1.0799 |
| 48 | 0.8682 | 0.7515 | 1.0080 |
| 49 | 0.8606 | 0.7447 | 0.9995 |
| 56 | 0.8119 | 0.7011 | 0.9450 |
| 63 | 0.7681 | 0.6620 | 0.8956 |

![transimpedance against code](plots/rt_code.png)

## Transfer and nonlinearity

The held step above the dark baseline at the trimmed code, with its deviation from the line through the
50 nA and 1 uA points in ppm of full scale. The model bends the transfer through the dc error curves of
ota_int and ota_cds over the output range, so its nonlinearity is that of the amplifiers' static gain
alone. Settling and charge injection, which the transistor benches include, are not in it.

| current | tt | slow | fast |
|---|---|---|---|
| 0 nA | 0.00000 V (+0.07 ppm) | 0.00000 V (+0.06 ppm) | 0.00000 V (+0.10 ppm) |
| 100 nA | 0.09976 V (-0.03 ppm) | 0.09917 V (-0.03 ppm) | 0.09995 V (-0.02 ppm) |
| 200 nA | 0.19952 V (+0.00 ppm) | 0.19833 V (-0.03 ppm) | 0.19990 V (+0.09 ppm) |
| 300 nA | 0.29928 V (+0.11 ppm) | 0.29750 V (+0.03 ppm) | 0.29984 V (+0.33 ppm) |
| 400 nA | 0.39904 V (+0.27 ppm) | 0.39667 V (+0.12 ppm) | 0.39979 V (+0.65 ppm) |
| 500 nA | 0.49880 V (+0.42 ppm) | 0.49583 V (+0.21 ppm) | 0.49974 V (+0.97 ppm) |
| 600 nA | 0.59856 V (+0.57 ppm) | 0.59500 V (+0.30 ppm) | 0.59969 V (+1.26 ppm) |
| 700 nA | 0.69832 V (+0.67 ppm) | 0.69417 V (+0.36 ppm) | 0.69964 V (+1.46 ppm) |
| 800 nA | 0.79808 V (+0.68 ppm) | 0.79333 V (+0.37 ppm) | 0.79958 V (+1.47 ppm) |
| 900 nA | 0.89784 V (+0.52 ppm) | 0.89250 V (+0.28 ppm) | 0.89953 V (+1.11 ppm) |
| 1000 nA | 0.99760 V (+0.00 ppm) | 0.99167 V (+0.00 ppm) | 0.99948 V (+0.00 ppm) |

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
| sample 1, kT/C on S | 0.0603 | 0.0658 | 0.0565 | 0.0617 | 0.0653 | 0.0713 |
| sample 1, kT/C on the photodiode | 0.0903 | 0.0985 | 0.0900 | 0.0982 | 0.0905 | 0.0987 |
| sample 1, ota_int | 0.1971 | 0.2131 | 0.1854 | 0.2002 | 0.2121 | 0.2291 |
| sample 1, ota_cds | 0.2041 | 0.2212 | 0.1910 | 0.2069 | 0.2234 | 0.2420 |
| int_in opening, kT/C on the photodiode | 0.0903 | 0.0985 | 0.0900 | 0.0982 | 0.0905 | 0.0987 |
| int_in opening, ota_int | 0.1971 | 0.2131 | 0.1854 | 0.2002 | 0.2121 | 0.2291 |
| sample 2, kT/C on S | 0.0456 | 0.0498 | 0.0431 | 0.0470 | 0.0486 | 0.0531 |
| sample 2, ota_cds | 0.1939 | 0.2101 | 0.1831 | 0.1983 | 0.2076 | 0.2249 |
| hold, kT/C on the ADC input | 0.0456 | 0.0498 | 0.0458 | 0.0500 | 0.0456 | 0.0497 |
| hold, ota_cds | 0.1546 | 0.1675 | 0.1456 | 0.1577 | 0.1664 | 0.1803 |
| photodiode shunt | 0.0029 | 0.0031 | 0.0029 | 0.0031 | 0.0029 | 0.0031 |
| total | 0.4527 | 0.4906 | 0.4282 | 0.4637 | 0.4855 | 0.5259 |

Photon shot noise is that of the mean current over one window, sqrt(q I / T) with T = 1 us,
because the window collects I T / q electrons with a Poisson spread. It is 0.400 nA rms at 1 uA
and grows with the square root of the current. It would equal the circuit's own noise at 27 C (tt) at
1279 nA.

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
