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

Two ac runs just after the event give the figures that carry the charge to OUT. One injects 1 A at 1 MHz into the island with OUT and OUT_INT held by 1 F, and reads the island's capacitance. It fails if any net of the island does not move with the first. The other injects the same current at 10 kHz with the amplifiers free and reads OUT, which gives the charge gain in volts per coulomb. Both runs close the dc paths through 1 Gohm. The hold term is the .noise spectrum of V(out) itself.

Slow noise that two events share cancels in the held difference. Each event is paired with the partner that shares its slow noise, and the spectrum is weighted by 1 - cos(2 pi f d), where d is the time between the two events. ota_cds's own noise at sample 2 has no partner, because it reaches the held output once, as its offset does.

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

The figures come from `signoff sim signoff/mazer_lux.toml noise --corner tt -j 1` after `make layout`, on the extracted integrator with the bias and the double-sampling stage (with ota_cds) as schematics. signoff labels the row "schematic" because two blocks have no layout. The cells are those of the committed ota_cds with transistor folding sinks. The run took 76 s for both temperatures.

| event | share at 85 C | 27 C | 85 C | charge at 85 C | island at 85 C |
|---|---|---|---|---|---|
| sample 1 | 0.25 mV | 0.350 mV | 0.371 mV | 0.741 fC | 5.47 pF |
| int_in opening | 0.14 mV | 0.140 mV | 0.148 mV | 0.149 fC | 1.98 pF |
| sample 2 | 0.15 mV | 0.186 mV | 0.194 mV | 0.388 fC | 3.45 pF |
| hold | 0.17 mV | 0.220 mV | 0.231 mV | | |
| total, input-referred | 0.37 nA designed, 0.4 nA limit | 0.4741 nA | 0.5004 nA | | |

The shares are those of the Mazer-Lux architecture, Budgets. At 85 C the charge gains are -2.73, 1.97 and -1.73 V at OUT per volt on the island for sample 1, the int_in opening and sample 2. The last decade of the sweep holds 0.04%, 0.11%, 0.11% and 0.29% of the four events' variance.

The new estimate is 0.024 nA below the node-combination estimate that it replaces (0.5239 nA at 85 C on the same view). About half of the change is at the int_in opening, whose combination put Cf's plate at SUM and counted the feedback switch and the trim selectors in series.

## Where the noise comes from

Each event's variance at 85 C splits among the groups as below, in the same run.

| group | sample 1 | int_in opening | sample 2 | hold | total |
|---|---|---|---|---|---|
| folding sinks | 47.6% | 26.4% | 35.8% | 50.9% | 44.7% |
| mirror loads | 22.3% | 26.8% | 27.9% | 16.6% | 22.3% |
| input pairs | 13.2% | 14.8% | 15.4% | 9.1% | 12.8% |
| nulling resistors | 6.5% | 6.0% | 9.1% | 9.0% | 7.4% |
| second stages | 5.8% | 3.9% | 7.4% | 10.2% | 6.8% |
| switches | 3.4% | 20.6% | 1.9% | 0.2% | 4.0% |
| bias | 1.0% | 1.1% | 2.4% | 3.7% | 1.8% |
| bench sources | 0.1% | 0.4% | 0.1% | 0.3% | 0.2% |

ota_cds's two folding sinks are the largest single sources of the sample-1 and hold terms. The int_in switch itself gives most of the switch share at the opening of int_in (18.8% at 27 C). The bench writes this table with each event's largest sources to breakdown.txt in its run folder.

The row is not met, and it stands in `signoff/pending`. doc/failures.md records the attempts on the earlier estimate. Photon shot noise at full scale, sqrt(q I / T) = 0.40 nA at 1 uA, adds to this figure in use.
