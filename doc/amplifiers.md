# Quieter amplifiers

The noise row is missed by thermal noise that the landed amplifiers spend on devices other than their input pairs. This page gives the changes to both amplifiers and to the double-sampling stage, with a hand budget of noise, current and headroom. The figures marked "hand" are estimates on paper, scaled from the landed runs that they name. The figures marked "dev run" come from the development decks named beside them.

## Double-sampling amplifier

ota_cds keeps its topology: a PMOS-input folded cascode with wide-swing cascodes, followed by a common-source stage with a Miller capacitor and nulling resistor. Its folding sinks become res_high_po resistors, so each sink gives 4kT I / V instead of about 2.2 times 4kT gm.

| part | landed | new | reason |
|---|---|---|---|
| tail | 25 uA, W = 200, L = 0.7 | 28 uA, W = 224, L = 0.7 | pair gm up 1.1 times, within the supply row |
| input pair | W = 800, L = 0.75 | unchanged | deeper weak inversion, VSG up about 7 mV at slow |
| folding sinks | nfet W = 111, L = 8 on vbn, 33 uA | res_high_po W = 5.73, L = 87.5 (501 um2), 5.03 kohm at tt and 5.55 kohm at slow, 36 uA (1.3 times the tail) | at most 0.20 V at slow, at least 500 um2 each |
| NMOS cascode gate | vbnc from the bias cell | a replica in ota_cds: a PMOS copy of the tail on vbp (W = 56, 7 uA), a diode cascode (W = 20, L = 0.5) at the main cascodes' density and a res_high_po of W = 1.41, L = 111 (5.2 times a sink) | the sink current follows the replica current, whatever the resistor corner |
| mirror load | W = 88, L = 2.4, 20 uA | W = 44, L = 1.2, 26 uA | same density, a quarter of the gate area, so the mirror pole rises about four times |
| output stage | 51 uA | unchanged | the auto-zero phase margin needs it |
| Miller capacitor | 3.5 pF | 2.6 pF | the resistor sinks take part of the pair's signal current, so the track bandwidth is restored by Cc |

The mirror load could shrink because ota_cds's offset no longer reaches the held output (next section). With its gate area at a quarter, the mirror pole moves from about 11 MHz to about 45 MHz (hand, from the landed load's 2.5 pF of gate capacitance at 170 uS), which returns the auto-zero margin that the larger load took.

A resistor sink does not pass the pair's whole signal current to the cascode. Each fold node sees the sink resistor (5 kohm) in parallel with the cascode's source (about 1.5 kohm at 22 uA), so about 0.77 of the signal reaches the output. With Cc at 3.5 pF the unity-gain frequency fell from 10.5 to 9.0 MHz and the hold at tt fell to 262 ns (dev runs of an ac deck and of the frame at tt). Cc of 2.6 pF gives 12.1 MHz (dev ac run at tt). The tail cannot simply rise instead, because each sink must carry 1.3 times the tail within 0.20 V at slow and the first stage's current is paid from the supply row.

ota_cds no longer uses vbn and vbnc, so the double-sampling stage drops both pins. The bias cell still makes them for its own PMOS reference.

## Offset stored on Cfb

In the landed stage Cfb's output plate stays on OUT through auto-zero, so OUT leaves auto-zero at VREF plus ota_cds's offset, and the offset enters the baseline once. Cfb now gets an output plate node of its own (fbo). During auto-zero fbo sits on VREF, so Cfb charges to ota_cds's offset. From sample 1 fbo is on OUT, and the offset cancels. Two switches do this, driven by phases that already exist:

| switch | phase | closed from | to | device |
|---|---|---|---|---|
| fbo to VREF | cds_shg | 9 | 16.5 | NMOS with a half-width dummy |
| fbo to OUT | cds_shr | 17 | 8.5 | transmission gate, NMOS with a half-width dummy |

fbo must be on VREF at the instant cds_az opens, because Cfb's charge at that instant is part of the frozen island on S. It leaves VREF half a cycle later and joins OUT half a cycle after that, so the sequencer and the frame timing table do not change. From cycle 16 to 17 ota_cds has no feedback, and OUT runs towards a rail. When fbo joins OUT at cycle 17, S is kicked by about 0.4 V through Cfb and the loop recovers well before sample 2, 17 cycles later. S keeps its charge throughout, so the held result does not depend on where OUT went.

The switch from fbo to OUT carries the whole output range, 0.35 V to VDD - 0.25 V, and a transmission gate has a dead band in the middle of that range at the slow corner. A gate of a 10 um NMOS and a 20 um PMOS at L = 0.15 um reads 17 kohm at 1.0 V at ss, 1.71 V, -40 C, and under 1.5 kohm below 0.8 V and above 1.1 V (dev run of a dc sweep). The switch sits in series with Cfb inside the feedback loop, so it adds a pole at 1 / (2 pi R Cser), where Cser is Cfb in series with the rest of the S island (about 1.25 pF). At 4 kohm that pole is near 30 MHz, against a track and hold crossover of 5 to 8 MHz, so it costs about 15 degrees where pm_cds_signal has about 90 (slow, landed). The gate is sized at four times that example, so it stays near 4 kohm at slow and under 300 ohm at tt. Its charge injection lands on fbo and OUT, which are driven nodes, so it does not reach the held result.

With the offset stored, ota_cds's own mismatch must leave at most 0.3 mV sigma at OUT. What remains is the offset divided by the open-loop gain, the mismatch of the two switches' injection on S, and the difference between ota_cds's offset during auto-zero and during the hold, where its output sits at another voltage. A development offset run with mismatch on ota_cds alone shows the figure.

## Integrating amplifier

ota_int also keeps its topology. It changes in three ways.

| part | landed | new | reason |
|---|---|---|---|
| tail | 40 uA | 52 uA | pair gm up 1.3 times |
| folding sinks | 55 uA, degenerated by 0.14 V | 70 uA (1.35 times the tail), degenerated by 0.25 V at slow, sink VDS cut from about 0.20 V to the 50 mV margin | the sink transistor's noise falls by (1 + gm R) squared |
| sink reference | 12.6 uA | scaled with the sinks | tracks the degeneration resistors |
| mirror load | 0.27 uA/um | wider at the same current, for a lower VSG | XM6 keeps its 50 mV margin with the higher fold node |
| Miller capacitor | 2.4 pF | 3.1 pF | bandwidth kept with the larger gm |
| output stage | 90 uA, class A | 40 uA, plus 50 uA switched in by a new phase int_slew | the 90 uA was only for slewing the reset steps |

The slew current comes from a PMOS beside the output source, whose gate a local switch pair moves between a bias line of its own (vbs) and VDD. A gate switched onto vbp would kick vbp's 32 pF and move the tail current at sample 1, so vbs has its own diode and filter. The slew must cover the two upward steps of the reset, the closing of int_fb at 11.5 (0.5 V) and the pedestal's fall at 12 (0.4 V), into C_L + Cc of about 6 pF at 13.6 V/us, which is 82 uA with the static 40 uA. int_slew is closed from cycle 8 to 12.5, so the reset phase margin is measured with the slew current on, and it ends 1.5 cycles (94 ns) before int_in closes, more than three time constants of vbs (hand, about 20 ns for a 50 uS diode into 0.8 pF of gate). The new phase changes the sequencer, its reference model, its testbench, the synthesised gates of the supply bench, the integrator's pins and the frame timing table together.

## Budgets

Noise at 85 C, in mV rms at OUT (1 mV is 1 nA at the input). The landed column is the four-event estimate on the extracted integrator. The other columns scale each block's share of the landed variance by the change in its noise: ota_cds's variance by 0.33 (its noise factor against its pair falls from 12 to about 3.9, with the pair's gm and the bandwidth both up 1.3 times), ota_int's by 0.55, and the switches' share at the opening of int_in by 0.6, because the charge estimate no longer counts series switch noise that never rolls off (hand). These columns were worked out for a 32 uA tail. The 28 uA tail and the signal split of the resistor sinks raise ota_cds's share, which the charge estimate on the built cells gives.

| event | share | landed | ota_cds changed | both changed |
|---|---|---|---|---|
| sample 1 | 0.25 | 0.384 | 0.306 | 0.264 |
| int_in opening | 0.14 | 0.185 | 0.17 | 0.141 |
| sample 2 | 0.15 | 0.199 | 0.182 | 0.144 |
| hold | 0.17 | 0.231 | 0.139 | 0.139 |
| total, nA | 0.37 | 0.524 | 0.42 | 0.36 |

Supply current at tt, in uA:

| block | landed | new |
|---|---|---|
| ota_int first stage and sink reference | 123 | 156 |
| ota_int output stage | 90 | 40, plus 50 for 1.5 of 32 cycles (2.3 on average) |
| ota_cds first stage and replica | 66 | 79 |
| ota_cds output stage | 51 | 51 |
| bias, drivers and logic | 10 | 10 |
| total, limit 360 | 340 | 338 |

Headroom at slow (ss, 1.71 V, -40 C), margins from triode in mV, landed from the op_margin run at slow (schematic) and new by hand:

| device | landed | new | note |
|---|---|---|---|
| ota_cds tail | 120 | 116 (dev run of op_margin at slow) | more VSG at 1.1 times the current |
| ota_cds NMOS cascode | 120 | 215 (dev run) | the fold node falls from about 0.29 V to 0.20 V |
| ota_cds mirror load | 205 | 194 (dev run) | same density |
| ota_int tail | 100 | about 93 | as ota_cds |
| ota_int NMOS cascode (XM6) | 72 | at least 50 | 0.11 V more degeneration, 0.08 V less sink VDS, 0.03 V less load VSG |
| ota_int folding sink | 133 | at least 50 | its VDS is given to the degeneration |

## Order of work

ota_cds, its replica and the stored offset change schematic blocks only, so they are built and judged first. ota_int's changes move the drawn integrator's devices and pins, and they are built together with the new phase and the redrawn integrator.
