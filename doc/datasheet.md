# Mazer-Lux datasheet

Mazer-Lux is a photodiode front end for a microcontroller that measures absorbance and fluorescence. It integrates the photocurrent on a trimmed capacitor for exactly 16 periods of a 16 MHz clock, subtracts the integrator's output just after reset from its output at the end of the window (correlated double sampling), and holds the difference on OUT for your ADC. Full scale is 1 uA, which gives 1.00 V above a dark baseline of 0.40 V, one sample every 2 us (500 kS/s). After the production trim the transimpedance is 1.00 MOhm within 1.5% over supply and temperature.

The macro is built on SKY130 (sky130A) from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. The integrator, with its amplifier, switches and trim array, is drawn. The double-sampling stage and the bias are schematics in this release.

## Block diagram

```
 IBIAS --> bias ----- vbp vbpc --> integrator, cds
 photodiode --> IN --> integrator -------- OUT_INT --> cds ------------> OUT --> ADC (2 pF)
                       ota_int, Cf array,               ota_cds, Cs, Cfb, Cd
                       switches, dummies, Cj
 TRIM[5:0] ----------> integrator
 CLK, RST_N --> sequencer --- 11 switch phases --------------------------> VALID
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | analog and logic supply |
| IN | input | held at VREF | photodiode anode; photocurrent flows into the pin |
| VREF | input | 0.5 V | reference for both amplifiers and the photodiode bias |
| IBIAS | input | 5 uA | bias current into the pin |
| CLK | input | 16 MHz, 50% duty | frame clock |
| RST_N | input | logic | holds the safe state while low |
| TRIM[5:0] | input | logic, static | integration capacitor code from the production trim |
| OUT | output | 0.40 to 1.40 V | held result, for an ADC input of up to 2 pF |
| VALID | output | logic | high while OUT is held; OUT is settled one clock period after VALID rises |

Connect the photodiode's cathode to a quiet rail at 1.0 V, so that the 0.5 V at IN reverse-biases it. The figures below assume a photodiode of 2 pF with 1 GOhm of shunt resistance.

## Operating conditions

| condition | minimum | typical | maximum |
|---|---|---|---|
| supply VDD | 1.71 V | 1.80 V | 1.89 V |
| temperature | -40 C | 27 C | 85 C |
| VREF | | 0.50 V | |
| IBIAS | | 5 uA | |
| CLK | | 16 MHz | |
| photocurrent, linear range | 0 | | 1 uA |
| photodiode capacitance | | 2 pF | |
| OUT load | | | 2 pF |

Drive VREF from a low-impedance source. The benches drive it through 100 ohm, and every figure below holds with that source.

## Frame timing

A frame is 32 clock cycles (2 us). Cycles are counted from the rising clock edge that ends the integration window, so the window runs from cycle 16 to cycle 32 of each frame, exactly 16 periods. OUT holds the result of the window that ended at cycle 0 of the current frame.

| event | cycle | what you see |
|---|---|---|
| end of the integration window | 0 | the integrator's output is frozen |
| sample 2 | 2 | OUT freezes on the new result |
| VALID rises | 2.5 | OUT is held |
| VALID falls | 7.5 | OUT stays held until cycle 8 |
| integrator reset and auto-zero | 8 to 16 | OUT sits near VREF while the double-sampling amplifier stores its offset |
| sample 1 | 16 | the integrator's starting level is stored, and the window starts |
| tracking | 17 to 32 | OUT follows the integration up from its 0.40 V baseline |

Sample OUT while VALID is high, from one clock period after VALID rises until VALID falls, which leaves 250 ns. OUT stays within 0.25 mV of its final value for at least 328 ns before cycle 8 at every locked corner (hold_time and hold_time_crossing rows), and it enters that band by cycle 2.75 at the latest (settle_cycle of the frame bench).

An ADC that connects a sampling capacitor of up to 2 pF to OUT must acquire for at least 230 ns, starting no earlier than one clock period after VALID rises. A 2 pF capacitor precharged to 0 V or to VDD and connected through 1 kohm kicks OUT by up to 0.88 V, and OUT and the capacitor come within 0.25 mV of the held value at most 217 ns after connecting, at the slow corner (acquisition bench at the four locked corners and the trimmed code, `make acquisition`, extracted integrator).

While RST_N is low the photodiode is parked on VREF, both amplifiers are reset, and VALID is low. After RST_N rises, the first VALID comes after the first whole frame. Hold RST_N low for at least 8 us after VDD and IBIAS have settled. A frame that starts earlier can read wrong while VALID is high. With VDD ramped from 0 V in 1 us and 500 nA of photocurrent, a release 1 us after the ramp gives a first VALID frame of 0.315 V at the slow corner against a settled 0.897 V, because the bias of both amplifiers is still settling. From a release 6 us after the ramp on, the first VALID frame is within 0.25 mV of the settled reading at tt and slow, and from 4 us on at fast (power-up bench at the trimmed code, `make powerup`, extracted integrator).

The frame below comes from the typical frame run on the drawn integrator. It shows three frames at code 32 with 500 nA, 1 uA and 2 uA. The third is an overload, in which OUT_INT clips at ground.

![frame waveform](plots/frame.png)

## Production trim

The capacitor corner moves the integration capacitor by up to 20%, so every part is trimmed once, at 27 C and 1.8 V, with a full-scale current source of 1 uA. The procedure is in `mazer/trim.py`.

1. Set TRIM to 48. Read OUT with no photocurrent and with 1 uA, averaging 64 frames for each reading.
2. Repeat at TRIM = 63.
3. At each code, compute the transimpedance as the difference of the two readings over 1 uA.
4. Fit 1/Rt as a straight line in the code through the two points, and pick the code nearest to 1.00 MOhm.
5. Store the code, and drive TRIM with it from then on.

At the fast corner code 48 takes full scale to 1.008 V (model records), so the tester must read OUT up to 1.41 V. The fit measures the trim bits against the fixed plates of the same part, so it needs no assumption about their ratio. The procedure refuses readings in which full scale is not above zero, codes whose transimpedance does not fall with the code, and a missing reading. The chosen code is about 20 with capacitors high (21 at slow, 20 at fast_rc_high), 33 at typical and 49 at the fast corner (capacitors low).

The model runs the same procedure on 1000 model parts with the spreads of the capacitor corner, the unit-to-plate mismatch, an assumed 0.1% gradient, the amplifier's gain and bandwidth over process, and the tester's reading noise, and then checks each part at both supply and temperature ends.

## Electrical characteristics

Each figure is the worst over the runs named in its last column, at the locked corners: tt (1.8 V, 27 C), slow (ss, 1.71 V, -40 C, resistors and capacitors high), fast (ff, 1.89 V, 85 C, resistors and capacitors low) and fast_rc_high (ff, 1.89 V, 85 C, resistors and capacitors high). "Extracted" means the integrator's netlist extracted by Magic from its drawn layout, with the bias and the double-sampling stage as schematics. Every figure comes from the `signoff run` of CI on this release.

| parameter | condition | min | typ | max | unit | source and run |
|---|---|---|---|---|---|---|
| transimpedance after trim | code chosen at 27 C and 1.8 V, then held; 0 and 1 uA | 0.9921 | 0.9978 | 1.0046 | MOhm | extracted, `transimpedance` at the four corners |
| transimpedance, limit | every corner | 0.985 | 1.000 | 1.015 | MOhm | specification |
| trimmed code | | 20 (fast_rc_high) | 33 (tt) | 49 (fast) | | extracted, `transimpedance` |
| step at 1 uA, code 32 | untrimmed | 0.8781 (slow) | 1.0080 (tt) | 1.1629 (fast) | V | extracted, `frame` |
| step at 500 nA, code 32 | untrimmed | 0.4390 | 0.5040 | 0.5815 | V | extracted, `frame` |
| dark baseline on OUT | code 32 | | 0.400 | | V | extracted, `frame` at tt |
| nonlinearity | 50 nA to 1 uA, endpoint line, trimmed code | | 0.0025 | 0.0187 (slow) | % of full scale | extracted, `linearity` |
| output offset at zero input | 20 mismatch samples, codes 0, 32 and 63 | -0.143 | | 1.289 | mV | extracted, `offset` at tt, slow, fast |
| input noise per sample | zero input, with the 1 GOhm shunt, tt | | 0.422 (27 C) | 0.454 (85 C) | nA rms | extracted, `noise` estimate at tt; misses the 0.4 nA limit |
| OUT settled before the next reset | within 0.25 mV | 328.3 (fast_rc_high) | 358.8 (tt) | 365.5 (slow) | ns | extracted, `frame` |
| supply current | tt, 1.8 V, 500 kS/s, sequencer as kit cells | | 349.6 | | uA | extracted, `supply` at tt |
| phase margin, ota_int in reset | | 70.4 (slow) | 82.7 (tt) | | deg | extracted, `pm_integrator` |
| phase margin, ota_int integrating | | 96.1 (fast) | 101.7 (tt) | | deg | extracted, `pm_integrator` |
| phase margin, ota_cds in auto-zero | | 66.8 (fast) | 71.3 (tt) | | deg | schematic stage, extracted integrator, `pm_cds` |
| phase margin, ota_cds in track and hold | | 85.2 (fast) | 90.1 (tt) | | deg | schematic stage, extracted integrator, `pm_cds` |
| model against transistors | transimpedance at the trimmed code | 0.022 (tt) | 0.026 (fast) | 0.103 (fast_rc_high) | % | model from extracted block runs, `model` |
| trimmed yield, 1000 model parts | within 1.5% at every supply and temperature end | 100 | 100 | | % | model, `model` at the four corners |

The step and baseline figures at code 32 are not trimmed and show how far the capacitor corners move the gain before the trim. Only the transimpedance after trim is specified over the corners.

## Overload

A photocurrent above full scale drives OUT_INT into ground before the end of the window. The held result then falls with the current instead of rising, so a reading cannot tell a strong overload from a weak signal. In the typical frame run on the drawn integrator, 2, 5 and 10 uA read 1.212, 0.850 and 0.282 V above the dark baseline. The frame after an overload reads correctly again (1.0079 V for 1 uA after 10 uA). Keep the photocurrent below 1 uA by choosing the light source's intensity, or check a suspect reading against a shorter exposure. IN rises to at most 1.90 V under a 10 uA overload at the cold corners, because the integrator no longer holds SUM at VREF.

## What VREF must supply

Every frame switches charge into and out of VREF: the integrator's reset and pedestal steps, the double-sampling stage's clamp, and the photocurrent while the photodiode is parked. In the typical frame run on the drawn integrator, with VREF driven through 100 ohm, the 1 uA frame drew peaks of 0.44 mA from VREF's source and returned up to 0.71 mA, and moved 1.23 pC into the pin and 2.71 pC out of it in one frame. A dark frame moves 2.51 pC in and 1.18 pC out, and a 10 uA overload frame 1.23 pC in and 11.4 pC out (`scripts/frame_plot.py` on the frame bench's waveform, which prints these figures for each frame that it draws). VREF moves by up to 4.6 mV while OUT is held in the typical frame run, and by 4.9 mV in the fast and fast_rc_high ones (vref_hold_mv of the frame bench). Decouple VREF locally, and keep other loads off it, because a step on VREF during the hold appears on OUT.

## Noise

The noise per sample at zero photocurrent, referred to the input and including the photodiode's shunt, is 0.422 nA rms at 27 C and 0.454 nA rms at 85 C (noise bench at tt, extracted integrator). This misses the specification's limit of 0.4 nA, and the row stands open. ngspice has no periodic noise analysis, so the figure is an estimate from .noise runs at the four instants that set the held sample (doc/noise.md).

Photon shot noise adds to it. A photocurrent I integrated over the 1 us window carries a charge noise of sqrt(q I T), which is sqrt(q I / T) referred to the input: 0.40 nA rms at 1 uA, 0.13 nA at 100 nA and 0.04 nA at 10 nA. At full scale the shot noise is as large as the circuit's noise, and below about 100 nA the circuit's noise dominates.

| photocurrent | shot noise | circuit noise at 85 C | total | signal-to-noise per sample |
|---|---|---|---|---|
| 10 nA | 0.040 nA | 0.454 nA | 0.455 nA | 26.8 dB |
| 100 nA | 0.127 nA | 0.454 nA | 0.471 nA | 46.5 dB |
| 1 uA | 0.400 nA | 0.454 nA | 0.605 nA | 64.4 dB |

Averaging N samples improves both terms by sqrt(N) as long as the light is steady.

![signal-to-noise against photocurrent](plots/snr.png)

The model's noise terms below are a simpler estimate (white noise only, no correlation between the sampling instants). They show where the noise comes from and how it scales, and they read lower than the noise bench.

![model noise terms](plots/noise.png)

## Transfer and trim range

The model's transfer at the trimmed code is straight within a few ppm of full scale, and the transistor runs give at most 0.0187% of full scale from 50 nA to 1 uA, at the slow corner (`linearity` runs, extracted). The transimpedance against code at each corner shows the range that the trim covers.

![transfer and nonlinearity](plots/transfer.png)

![transimpedance against code](plots/rt_code.png)

The trimmed population of 1000 model parts at each corner falls within 1.5% of 1.00 MOhm at both supply and temperature ends:

![trimmed yield](plots/yield.png)

## Layout

The integrator is 341.2 um by 133.9 um (45,692 um2, the figure integrator.area_um2 of `signoff run signoff/integrator.toml` on the drawn layout). ota_int is on the left: its MOS filter capacitors and the four plates of the Miller capacitor in the left column, the transistors on the right in an interdigitated pair with end dummies, and its pins on its right edge. The core on the right holds the trim array in the middle of its lower half, with the fixed plates either side of it and a ring of dummy unit cells, the switches with their dummies above the array, and two rows of drivers stacked above the switches, the phase drivers below and the trim and pedestal drivers on top. Each row has its own wiring channel on either side, and a net that must pass between channels rises at the core's left end. The summing node leaves the core on its left edge as SUM, and the amplifier's inverting input ends beside it as SUMA, so the top level joins the two. The layout passes the kit's KLayout DRC deck and Magic's full rules with no error, and netgen matches it to the schematic. The kit's antenna and density rules are not run on it.

![integrator layout](plots/layout.png)
