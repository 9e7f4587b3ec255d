# Output offset

The offset is the held output at zero photocurrent less its nominal baseline of 0.8 VREF (0.40 V). ota_cds's offset is stored on Cfb during auto-zero and cancels, so what remains comes from the switches' charge injection left over by their dummies, the ratio of Cd to Cfb, ota_int's settling remainder and the photodiode's shunt. The offset row holds every mismatch sample at codes 0, 32 and 63 within 3 mV at tt, slow and fast. CI runs 20 samples at each of those corners.

## Long run at the slow corner

`make offset-slow` runs the offset bench with 200 mismatch samples at the slow corner (ss, 1.71 V, -40 C, resistors and capacitors high), each code of each sample in its own ngspice process, and then prints the spread code by code with `python3 -m mazer.offset_spread`. The figures below come from one such run with five parallel jobs, on the cells as committed with this page, with the integrator extracted from its layout and the bias and the double-sampling stage as schematics. Every one of its 600 runs found the first edge of every phase in place.

| code | samples | mean | sigma | least | greatest |
|---|---|---|---|---|---|
| 0 | 200 | 0.853 mV | 0.223 mV | 0.285 mV | 1.549 mV |
| 32 | 200 | 0.364 mV | 0.065 mV | 0.161 mV | 0.507 mV |
| 63 | 200 | 0.231 mV | 0.048 mV | 0.076 mV | 0.340 mV |
| all | 600 | 0.483 mV | 0.301 mV | 0.076 mV | 1.549 mV |

Every value lies within 0.08 to 1.55 mV, against the row's -3 to 3 mV. A normal fit to each code puts a fraction of about 3e-22 of parts beyond 3 mV at code 0 and less at the other codes. The mean and the spread both fall as the code, and with it Cf, rises. The bench's settling figure, the integrator's remainder at sample 1, spans -0.40 to 1.00 mV over the same run.

With mismatch on ota_cds alone, its offset leaves a sigma of 0.018 mV at OUT (`benches/dev/cds_mismatch.py`, 20 seeds at slow, code 32, doc/amplifiers.md). Before the offset was stored, ota_cds alone gave 0.81 to 0.92 mV, and 20 samples at slow read -1.91 to 2.42 mV.
