# Noise terms

The noise row holds the input-referred noise per sample at zero photocurrent to 0.4 nA rms at the typical corner, at 27 C and 85 C. At 1.00 MOhm, 1 mV rms at OUT is 1 nA rms at the input. The estimate follows the four events that set the held output, as the README describes, and each term below is the rms at OUT that one event leaves in the held sample.

## Terms against their shares

The figures come from the schematic, in one `signoff sim` run of the noise bench at tt on the cells as they stood before the integrator was drawn (its fixed plates then 13.12 um square). The shares are those of the Mazer-Lux architecture, Budgets, at 85 C.

| event | share at 85 C | 27 C | 85 C | over its share at 85 C |
|---|---|---|---|---|
| sample 1, V(out_int) - g V(s) | 0.24 mV | 0.365 mV | 0.388 mV | 1.62 times |
| int_in opening, V(out_int) - g' V(sum) | 0.16 mV | 0.174 mV | 0.189 mV | 1.18 times |
| sample 2, V(out) - g V(s) | 0.13 mV | 0.193 mV | 0.201 mV | 1.55 times |
| hold, V(out) | 0.15 mV | 0.220 mV | 0.231 mV | 1.54 times |
| total, input-referred | 0.35 nA designed, 0.4 nA limit | 0.4986 nA | 0.5295 nA | 1.32 times the limit |

The measured gains are g = 1.75 at sample 1 and 1.74 at sample 2, and g' = 1.79 at the opening of int_in, at 27 C (1.736, 1.726 and 1.78 at 85 C).

## On the drawn integrator

The noise row now runs on the extracted integrator, with the bias and the double-sampling stage as schematics. The `signoff sim` run of the noise bench at tt on this release gives 0.4935 nA at 27 C and 0.5239 nA at 85 C, with 0.384, 0.185, 0.199 and 0.231 mV at OUT for the four events at 85 C, close to the schematic's figures above. The extraction renumbers the integrator's devices, so the noise bench's split by block puts ota_int's share under the integrator's switches in that run. The split below is therefore the schematic's.

## Where the noise comes from

Each event's variance at 85 C splits among the blocks as below, in the same run.

| event | ota_cds | ota_int | integrator switches | cds switches | bias and bench |
|---|---|---|---|---|---|
| sample 1 | 54.8% | 35.6% | 2.6% | 5.5% | 1.6% |
| int_in opening | 0.5% | 58.2% | 38.3% | 0.7% | 2.2% |
| sample 2 | 24.2% | 69.7% | 0.6% | 2.2% | 3.3% |
| hold | 95.6% | 0.2% | 0.0% | 0.1% | 4.0% |

ota_cds's two folding sinks are the largest single sources of the sample-1 and hold terms. The integrator's feedback switch and int_in switch give most of the switch share at the opening of int_in. The photodiode's 1 Gohm shunt is below 0.1% in every term.

The row is not met, and it stands in `signoff/pending`. doc/failures.md records the four attempts on this estimate and why each lever stopped where it did. Photon shot noise at full scale, sqrt(q I / T) = 0.40 nA at 1 uA, adds to this figure in use.
