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
| transimpedance at that code | 0.9974 MOhm | 0.9916 MOhm | 0.9992 MOhm |
| ramp term | 1.484% | 1.538% | 1.321% |
| nonlinearity, 50 nA to 1 uA | 2.70 ppm FS | 1.80 ppm FS | 5.13 ppm FS |
| input noise at 27 C | 0.390 nA rms | 0.363 nA rms | 0.426 nA rms |
| input noise at 85 C | 0.425 nA rms | 0.396 nA rms | 0.465 nA rms |
| trimmed yield | 100.0% | 100.0% | 100.0% |

## Transimpedance against code

Transimpedance in MOhm at the corner's supply and temperature. The plot marks the trimmed code and the
1.5% band.

| code | tt | slow | fast |
|---|---|---|---|
| 0 | 1.4854 | 1.3208 | 1.6789 |
| 8 | 1.3279 | 1.1726 | 1.5111 |
| 16 | 1.2007 | 1.0544 | 1.3739 |
| 21 | 1.1325 | 0.9916 | 1.2995 |
| 24 | 1.0957 | 0.9578 | 1.2594 |
| 32 | 1.0077 | 0.8775 | 1.1627 |
| 33 | 0.9974 | 0.8682 | 1.1513 |
| 40 | 0.9326 | 0.8095 | 1.0796 |
| 48 | 0.8681 | 0.7514 | 1.0077 |
| 49 | 0.8605 | 0.7446 | 0.9992 |
| 56 | 0.8118 | 0.7010 | 0.9447 |
| 63 | 0.7680 | 0.6619 | 0.8954 |

![transimpedance against code](plots/rt_code.png)

## Transfer and nonlinearity

The held step above the dark baseline at the trimmed code, with its deviation from the line through the
50 nA and 1 uA points in ppm of full scale. The model bends the transfer through the dc error curves of
ota_int and ota_cds over the output range, so its nonlinearity is that of the amplifiers' static gain
alone. Settling and charge injection, which the transistor benches include, are not in it.

| current | tt | slow | fast |
|---|---|---|---|
| 0 nA | 0.00000 V (+1.99 ppm) | 0.00000 V (+1.19 ppm) | 0.00000 V (+3.48 ppm) |
| 100 nA | 0.09974 V (-1.32 ppm) | 0.09916 V (-0.76 ppm) | 0.09991 V (-2.36 ppm) |
| 200 nA | 0.19948 V (-2.56 ppm) | 0.19832 V (-1.38 ppm) | 0.19983 V (-4.75 ppm) |
| 300 nA | 0.29922 V (-2.60 ppm) | 0.29748 V (-1.23 ppm) | 0.29975 V (-5.12 ppm) |
| 400 nA | 0.39897 V (-1.94 ppm) | 0.39663 V (-0.67 ppm) | 0.39967 V (-4.26 ppm) |
| 500 nA | 0.49871 V (-0.90 ppm) | 0.49579 V (+0.10 ppm) | 0.49959 V (-2.74 ppm) |
| 600 nA | 0.59846 V (+0.23 ppm) | 0.59495 V (+0.88 ppm) | 0.59951 V (-0.96 ppm) |
| 700 nA | 0.69820 V (+1.23 ppm) | 0.69411 V (+1.51 ppm) | 0.69943 V (+0.69 ppm) |
| 800 nA | 0.79794 V (+1.81 ppm) | 0.79327 V (+1.80 ppm) | 0.79935 V (+1.82 ppm) |
| 900 nA | 0.89769 V (+1.60 ppm) | 0.89243 V (+1.46 ppm) | 0.89927 V (+1.88 ppm) |
| 1000 nA | 0.99743 V (+0.00 ppm) | 0.99159 V (+0.00 ppm) | 0.99919 V (+0.00 ppm) |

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
| sample 1, kT/C on S | 0.0544 | 0.0593 | 0.0512 | 0.0558 | 0.0584 | 0.0637 |
| sample 1, kT/C on the photodiode | 0.0905 | 0.0988 | 0.0903 | 0.0985 | 0.0907 | 0.0990 |
| sample 1, ota_int | 0.1974 | 0.2134 | 0.1857 | 0.2005 | 0.2124 | 0.2295 |
| sample 1, ota_cds | 0.1319 | 0.1459 | 0.1172 | 0.1300 | 0.1529 | 0.1688 |
| int_in opening, kT/C on the photodiode | 0.0905 | 0.0988 | 0.0903 | 0.0985 | 0.0907 | 0.0990 |
| int_in opening, ota_int | 0.1974 | 0.2134 | 0.1857 | 0.2005 | 0.2124 | 0.2295 |
| sample 2, kT/C on S | 0.0456 | 0.0498 | 0.0431 | 0.0470 | 0.0487 | 0.0531 |
| sample 2, ota_cds | 0.1446 | 0.1600 | 0.1291 | 0.1431 | 0.1660 | 0.1832 |
| hold, kT/C on the ADC input | 0.0456 | 0.0498 | 0.0458 | 0.0500 | 0.0456 | 0.0498 |
| hold, ota_cds | 0.1107 | 0.1225 | 0.0987 | 0.1095 | 0.1275 | 0.1407 |
| photodiode shunt | 0.0029 | 0.0031 | 0.0029 | 0.0031 | 0.0029 | 0.0031 |
| total | 0.3899 | 0.4255 | 0.3633 | 0.3962 | 0.4263 | 0.4650 |

Photon shot noise is that of the mean current over one window, sqrt(q I / T) with T = 1 us,
because the window collects I T / q electrons with a Poisson spread. It is 0.400 nA rms at 1 uA
and grows with the square root of the current. It would equal the circuit's own noise at 27 C (tt) at
949 nA.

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
