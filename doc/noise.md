# Noise terms

The noise row holds the input-referred noise per sample at zero photocurrent to 0.4 nA rms at the typical corner, at 27 C and 85 C. At 1.00 MOhm, 1 mV rms at OUT is 1 nA rms at the input. Four events set the held output: sample 1 (cds_az opens), the opening of int_in at cycle 32, sample 2 (cds_trk opens) and the hold. Each term below is the rms at OUT that one event leaves in the held sample.

## Method

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench (`python3 -m mazer.noise_bench`) estimates each event from .noise runs with the switches held as the frame table sets them just before the event. The figure is an estimate and is labelled as such.

Each switch event freezes a charge on an island of capacitors, and that charge is the quantity the bench estimates.

| event | island | opening switch | gate net |
|---|---|---|---|
| sample 1 | S and A, with Cs, Cfb, Cd and ota_cds's input | cds_az, OUT to S | az_g |
| int_in opening | SUM and L, with Cf, the selected trim bits and Cj | int_in, IN to SUM | in_g |
| sample 2 | S, with Cfb, Cd and ota_cds's input | cds_trk, A to S | trk_g |

For each switch event the bench copies the netlist, puts a zero-volt source in series with every finger of the opening switch on the island side, and reads the current through it as a voltage. When one of the bench's dc paths lands on the island (SUM before int_in opens, S before sample 2), its current is added, so the island's charge stays finite at low frequency. The noise current is divided by 2 pi f to give a charge spectrum, which is integrated over frequency. Because the switch is found by its nets and gate, the same code runs on the schematic and on the extracted integrator.

Two ac runs after the event give the figures that carry the charge to OUT. One injects 1 A at 1 MHz into the island with OUT and OUT_INT held by 1 F, and reads the island's capacitance. It fails if any net of the island does not move with the first. The other injects the same current at 10 kHz with the amplifiers free and reads OUT, which gives the charge gain in volts per coulomb. Sample 1's gain is read at half cycle 34, once Cfb's far plate fbo has moved from VREF to OUT, because ota_cds has no feedback in the half cycle between. Only Cfb's far plate switches there, so the charge on S is the one frozen at sample 1. Both runs close the dc paths through 1 Gohm. The hold term is the .noise spectrum of V(out) itself.

Slow noise that two events share cancels in the held difference. Noise that reaches the island through OUT_INT is paired with the event that shares it, and its spectrum is weighted by 1 - cos(2 pi f d), where d is the time between the two events. ota_cds's offset is stored on Cfb, so its own input noise v reaches OUT at three events: with C1 the island at sample 1 and C2 the island of S alone at sample 2, Cfb V(out) = -C1 v1 + (C1 - C2) v2 + C2 vhold. The three weights sum to zero, as the offset cancels, and each event's spectrum of ota_cds's noise is weighted by 1 plus, for each of the other two events, the ratio of its weight to the event's own times cos(2 pi f d).

The sweep runs from 1 kHz to 100 GHz at 20 points per decade. The bench prints the share of each event's variance in the sweep's last decade and fails, with no figure, when a share is above 1%. With the sweep ending at 10 GHz, the int_in opening kept 1.06% of its variance in its last decade (tt, 85 C), so the sweep was extended by one decade.

Devices are filed under blocks and groups by their nets, not by their names. A drawn block's extraction flattens ota_int into the integrator with nets named xamp_fold1 and so on, and such a device is filed under ota_int when one of its nets is inner to the amplifier. Inside each amplifier the groups are found from the topology.

| group | devices |
|---|---|
| input pairs | the devices gated by inp or inn, and the tail source |
| folding sinks | sink transistors or resistors from a fold node to VSS, with their degeneration |
| mirror loads | the cascodes and the PMOS mirror load on the signal path |
| nulling resistors | the resistor in series with Cc |
| second stages | the devices on the amplifier's output |
| switches | every device of the integrator and double-sampling cells outside their amplifiers, with the phase drivers |
| bias | the bias cell, each amplifier's cascode replica and sink reference, and its MOS capacitors |
| bench sources | the photodiode's 1 Gohm shunt and the bench's VREF and IBIAS resistors |

## Figures

The figures come from `signoff sim signoff/mazer_lux.toml noise --corner tt -j 1` after `make layout`, on the extracted integrator with the bias and the double-sampling stage (with ota_cds) as schematics. signoff labels the row "schematic" because two blocks have no layout.

With ota_cds as built (resistor sinks, degenerated mirror load, offset stored on Cfb), the estimate is 0.4219 nA at 27 C and 0.4535 nA at 85 C (noise run at tt on the cells as committed with this page):

| event | share at 85 C | 27 C | 85 C | island at 85 C | OUT per volt on the island |
|---|---|---|---|---|---|
| sample 1 | 0.25 mV | 0.326 mV | 0.353 mV | 4.82 pF | -2.41 |
| int_in opening | 0.14 mV | 0.140 mV | 0.149 mV | 1.98 pF | 1.97 |
| sample 2 | 0.15 mV | 0.168 mV | 0.177 mV | 2.80 pF | -1.40 |
| hold | 0.17 mV | 0.156 mV | 0.167 mV | | |
| total, input-referred | 0.37 nA designed, 0.4 nA limit | 0.4219 nA | 0.4535 nA | | |

The shares are those of the Mazer-Lux architecture, Budgets. The last decade of the sweep holds 0.04%, 0.11%, 0.12% and 0.43% of the four events' variance at 85 C. The sample-1 island now holds Cfb as well, because fbo is on VREF when cds_az opens, so its gain to OUT is about 2.4 where the landed cells had 2.7 with the larger pair.

On the landed cells, with transistor folding sinks in ota_cds and its offset on OUT, the same estimate gave 0.4741 nA at 27 C and 0.5004 nA at 85 C (0.350, 0.140, 0.186 and 0.220 mV at 27 C, 0.371, 0.148, 0.194 and 0.231 mV at 85 C, islands of 5.47, 1.98 and 3.45 pF). That figure is the starting point of the attempts in doc/failures.md. It is 0.024 nA below the node-combination estimate that it replaced (0.5239 nA at 85 C on the same view). About half of the change is at the int_in opening, whose combination put Cf's plate at SUM and counted the feedback switch and the trim selectors in series.

## Where the noise comes from

Each event's variance at 85 C splits among the groups as below, in the run with ota_cds as built.

| group | sample 1 | int_in opening | sample 2 | hold | total |
|---|---|---|---|---|---|
| folding sinks | 27.4% | 26.2% | 27.8% | 16.9% | 25.9% |
| mirror loads | 37.3% | 26.8% | 33.8% | 33.3% | 35.1% |
| input pairs | 16.4% | 14.8% | 16.7% | 12.5% | 15.8% |
| nulling resistors | 8.2% | 6.1% | 9.2% | 16.1% | 9.2% |
| second stages | 8.0% | 4.1% | 7.8% | 18.9% | 9.0% |
| switches | 2.3% | 20.4% | 2.2% | 1.9% | 4.2% |
| bias | 0.3% | 1.3% | 2.4% | 0.3% | 0.7% |
| bench sources | 0.2% | 0.4% | 0.1% | 0.2% | 0.2% |

The mirror-load group holds the cascodes as well as the loads and their degeneration resistors. In ota_cds the cascodes above the resistor sinks give about as much as the load resistors. On the landed cells the folding sinks gave 44.7% of the total and the mirror loads 22.3%. By block, ota_cds gives about half of the variance (most of sample 1 and all of the hold) and ota_int with the integrator's switches the other half (read from the per-device spectra of the same run, without the pairing weights).

The int_in switch itself gives most of the switch share at the opening of int_in. The bench writes this table with each event's largest sources to breakdown.txt in its run folder.

The row is not met, and it stands in `signoff/pending`. doc/failures.md records the attempts. Photon shot noise at full scale, sqrt(q I / T) = 0.40 nA at 1 uA, adds to this figure in use.
