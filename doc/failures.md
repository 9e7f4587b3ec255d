# Design failures

Each entry is a failure met while designing Mazer-Lux, with its cause and the fix. No block is drawn yet, so every figure below comes from the schematic; each entry names the run that gave it.

## Bias PMOS branch in triode at the slow corner

After the resistor that sets vbpc was raised, the NMOS cascode under the PMOS reference branch of the bias had only 0.16 to 0.25 V on its drain at the slow corner and fell into triode, in an operating-point run of the schematic while the bias was sized (which development deck made it was not recorded). The cascode was removed, so the NMOS copy now drains straight into vbpc.

## ota_cds folding sinks mismatched to their reference

The folding sinks of ota_cds were first drawn at W = 100 um, L = 8 um against a reference of L = 4 um. In an operating-point run of the schematic while ota_cds was sized (which development deck made it was not recorded), they drew 29 uA instead of 25 uA, which pushed the mirror load out of saturation at the fast corner. The sinks were narrowed to W = 84 um.

## Kit clamp diode on the bench photodiode

A sky130_fd_pr__diode_pw2nd_05v5 clamp from IN to VPD was added to the bench photodiode, so that an overload would not drive IN far above the supply. In the whole-circuit frame deck at tt (schematic) the integrator then ramped from reset to the rail with no photocurrent, as if about 2 uA left the summing node, and the same frame without the diode held OUT_INT flat at 1.437 V. An operating-point check of the diode alone in the same corner header showed no current through it in either direction. Two causes were found later. A pw2nd diode has its anode in the p-well, which is the substrate, so it cannot sit between IN and VPD at all. The kit's diodes also scale their series resistance rs_int for an area in square metres, so with the area in um2 the default leaves picoohms in series and ngspice loses the current. The bench photodiode now has a sky130_fd_pr__diode_pd2nw_05v5 junction from IN to VPD, 5 um square, with rs_int given in ohm um2 (benches/dev/photodiode_junction.sp checks it alone), and the frame bench prints IN's peak under overload as in_peak_v.

## Overload frames in the frame transient

The first frame bench stopped with "timestep too small" at node IN during the 10 uA overload frame, so none of the frame rows got a figure. The same overload frame with the kit clamp diode in series with 2 kohm also stopped, while the frame without the diode ran to its end. With the diode removed (see above), the overload frames run in the frame transient at tt, slow and fast.

## Gate-level sequencer with an isolation cell

The first synthesis of the sequencer let ABC map a gate onto sky130_fd_sc_hd__lpflow_inputiso1p_1, whose supply pins differ from the plain cells', so the gate-level netlist could not be wired to one VDD and VSS. The Makefile now gives Yosys a dont-use list that keeps the mapping to plain cells with the four usual supply pins.

## Co-simulated outputs at zero before the first clock edge

With RST_N low from time zero, the co-simulated sequencer held every output at 0 until its first clock edge, instead of the reset state with int_park, int_rst, int_gnd, cds_az and cds_clamp closed. Verilator now builds the library with --x-initial-edge, so the asynchronous reset acts at time zero.

## Hold time short of the row

The first frame bench, in a `signoff run signoff/mazer_lux.toml` on the schematic, gave a hold time of 287 ns at tt and 270 ns at the slow corner, against the 300 ns row. Just before sample 2 in the 1 uA frame, OUT was still 3.85 mV short of its final value, a lag left from tracking the integrator's ramp, and it then settled with a time constant of about 30 ns. Two causes set that time constant: ota_cds's first-stage gm was low, and its 4.8 kohm nulling resistor put the zero below the track and hold crossovers, which slows the closed-loop pole. The charge that cds_trk injects at sample 2 was only about 0.03 mV. The tail of ota_cds was raised from 25 to 35 uA, the nulling resistor cut to 3.6 kohm, and the mirror, cascodes and output stage resized to keep the phase margin, which brought the hold to 340, 326 and 343 ns at tt, slow and fast in the frame bench of the `signoff run` that `.ci/run` made on a clean clone (schematic).

## Noise above the row, three attempts on a faulty estimate

These three attempts were judged with a faulty noise estimate. Its integrate and sample-1 decks held int_rst closed, so OUT_INT sat at VREF in unity gain and the photodiode's 2 pF dropped out of the noise gain, and its four terms were added as independent although V(S) at sample 1 carries part of OUT_INT's noise. The figures below are kept as they were measured, and they do not count as attempts on the corrected estimate (next sections).

The committed cells of that time gave 0.4681 nA rms at 27 C and 0.4882 nA rms at 85 C against the 0.4 nA row (schematic, `signoff run signoff/mazer_lux.toml` at tt). At 85 C the integration term is 0.31 mV, the auto-zero term 0.22 mV, the sample-2 term 0.185 mV and the hold term 0.244 mV at OUT. All three attempts below ran on the schematic and were then set aside. The cells are back at their committed sizes, and the noise row stays open in signoff/pending.

1. Larger currents and degenerated sinks. ota_int had a 50 uA tail, an input pair of W = 400 um, L = 0.5 um, 45 uA folding sinks over 1.8 kohm, and Cc = 3.5 pF with 2.7 kohm. ota_cds had 3.3 kohm under its sinks, 2.6 kohm and Cc = 4.5 pF. The bias reference had 80 mV of degeneration to match. Noise was 0.351 nA at 27 C and 0.3731 nA at 85 C, so the row was met. In the whole run, however, the offset row failed with 34 of 60 samples outside and 50.4 mV at the slow corner, and linearity at the slow corner rose from 0.0057% to 0.18%. The supply current was 280 uA. In the slow offset deck OUT_INT was still 49 mV from its final value at sample 1. The integrator had not settled after reset, and that slow settling was not analysed further.
2. Committed ota_int with 3.3 kohm (W = 0.69 um, L = 6 um) under its sinks, keeping the ota_cds and bias of attempt 1. Noise at 85 C was 0.4063 nA (terms 0.280, 0.171, 0.157 and 0.181 mV). The slow offset deck gave -1.73 to 3.98 mV over 20 samples, one of them outside. Going back to the committed ota_cds with only the degeneration added moved the offset by 0.02 mV, so the compensation change was not the cause; noise rose to 0.4489 nA.
3. The same degeneration as wide resistors (W = 2.85 um, L = 29.5 um, with five in series in the bias reference). The offset sigma at slow fell from 1.59 to 1.03 mV, which shows that the resistors' mismatch reaches OUT. ota_cds's offset is carried into the baseline once, so its sinks must not add mismatch. The offset was -1.64 to 3.16 mV (one sample outside), and noise at 85 C was 0.4523 nA.

Cause: all four terms are near their shares, and the integration term is the largest. It comes from ota_int's wideband noise, amplified by the photodiode's 2 pF over Cf. The fix that met the row cost settling after reset, and the degeneration that lowers the sinks' noise adds resistor mismatch to ota_cds's offset, which the double sampling does not remove. A later try could degenerate ota_int alone, from a bias branch of its own. The figures of attempt 1 come from a whole `signoff run signoff/mazer_lux.toml` on its cells. Those of attempts 2 and 3 come from `signoff sim` noise runs at tt and 85 C and offset runs at the slow corner with 20 mismatch samples, on the modified cells. The offset row of the whole run is met at the committed sizes.

## Noise on the corrected estimate

The noise bench now takes every switch state from the frame timing table and estimates the four events that set the held output (sample 1, the opening of int_in at cycle 32, sample 2 and the hold), each as one combined node quantity with its gains taken from the circuit. On the first cut it gives 0.544 nA at 27 C and 0.5758 nA at 85 C (terms at 85 C: sample 1 0.411, int_in 0.253, sample 2 0.205, hold 0.237 mV at OUT; g = 1.81 at sample 1 and 1.70 at int_in), from a `signoff sim` noise run at tt on the cells of that commit. The budget shares at 85 C are 0.24, 0.16, 0.13 and 0.15 mV. The attempts below count from this estimate. Each figure comes from a `signoff sim` noise run at tt (27 and 85 C) on the schematic, and each settling figure from an offset run with no mismatch at the corner named.

1. ota_int with a 40 uA tail, an input pair of W = 400 um, L = 0.5 um, and folding sinks of 55 uA over 2.5 kohm, biased from a degenerated reference branch of its own so that ota_cds takes no resistor mismatch. Noise was 0.5118 nA at 27 C and 0.536 nA at 85 C (0.386, 0.206, 0.204 and 0.233 mV). The integrator then missed its settling share, 0.557 mV at slow and 0.735 mV at fast at code 0 (next section).
2. The same ota_int with its bias lines filtered by MOS capacitors (vbp 32 pF, the sink reference 8 and 4 pF). Noise was 0.5032 nA at 27 C and 0.5255 nA at 85 C (0.382, 0.203, 0.203 and 0.219 mV), and settling came within its share.
3. The integrator's feedback switch widened from about 110 to 55 ohm, and ota_int's Cc raised from 2.4 to 3.0 pF. Noise was 0.490 nA at 27 C and 0.5097 nA at 85 C. With Cc at 3.0 pF, however, the reset and pedestal steps slewed past sample 1 at the slow corner (settling_mv -0.90 mV at code 0), and at 3.6 pF the same happened at fast (-0.85 mV, noise 0.5028 nA at 85 C). Cc went back to 2.4 pF, and the wider switch alone gives 0.499 nA at 27 C and 0.5199 nA at 85 C (int_in term 0.189 mV), which the cells keep.

4. ota_cds repaired for its margins and sink ratio (see ota_cds tail near triode and sinks below the tail), which raises its own noise because the sinks and mirror load now carry more current against a smaller tail. Noise was 0.4992 nA at 27 C and 0.5276 nA at 85 C (0.384, 0.189, 0.202 and 0.234 mV). Its Cc was then raised from 3.5 to 4.5 pF, which gave 0.4806 nA at 27 C and 0.5068 nA at 85 C, but the frame bench's hold time fell to 248.65 ns at slow and 265 ns at fast against the 300 ns row. Cc stays at 3.5 pF, and with the larger mirror load of the offset repair (see Offset row missed after the ota_cds repair) noise as committed is 0.4986 nA at 27 C and 0.5295 nA at 85 C (0.388, 0.189, 0.201 and 0.231 mV).

Cause: the sample-1 and hold terms stay the largest, and ota_cds gives half of the first and 95% of the second, most of it from its folding sinks and nulling resistor. ota_int's Cc cannot grow further, because the integrator slews through the reset and pedestal steps just before sample 1, and the tails cannot grow much within the 360 uA supply row (340 uA at tt as committed). At 85 C ota_cds's two folding sinks alone give 31% of the sample-1 term and 52% of the hold term. The row stays open in signoff/pending with the committed figure, 0.5295 nA at 85 C.

## Integrator not settled at sample 1

With ota_int's own sink reference and no filtering, the offset bench's settling_mv at code 0 was 0.557 mV at slow and 0.735 mV at fast, against the 0.2 mV share (offset runs with no mismatch, schematic). A transient of the fast offset deck showed that the integrating loop itself had settled by cycle 13.5. What remained was a slow drift of ota_int's input offset while vbp and the sink reference recovered from the reset and pedestal steps. The output stage's drain swings 1.1 V there and kicks vbp through the gate-drain capacitance of its 320 um source device. Ideal 1000 pF capacitors on the sink reference alone brought the fast figure to 0.29 mV, and on vbp alone to 0.065 mV. ota_int now holds vbp with a 32 pF NMOS capacitor (gate on VDD, so the channel stays inverted at every corner) and its sink reference with 8 and 4 pF, all kit devices. settling_mv at code 0 is 0.066 mV at fast and 0.124 mV at slow with those capacitors, and below 0.1 mV with the wider feedback switch of the noise attempts.

## ota_cds tail near triode and sinks below the tail

ota_cds's tail had 20 mV of margin at the slow corner, and its 25 uA sinks carried 0.66 to 0.84 times the 35 uA tail (op_margin bench, schematic). The input pair went from W = 400 um, L = 1.5 um to W = 800 um, L = 0.75 um, the same area, so its source-gate voltage at slow fell from 1.125 to 1.03 V. The tail went to 25 uA, and the sinks to 33 uA. The tail is drawn at L = 0.7 um against the bias's L = 0.5 um reference, because an L = 0.5 um tail moved 10 to 15% with its drain voltage over the corners and took the sink ratio out of its window. The tail margin at slow is now 120 mV and the sink ratio 1.32 to 1.35. Attempts on the way, each from op_margin, pm_cds or frame runs on the schematic:

- The mirror load left at its old width went to -8 mV of margin at fast, because the cascode branches now carry 20 uA. The load was widened.
- A tail of the same W/L at L = 1 um gave only 13 uA, because the threshold changes strongly with length.
- The mirror load at L = 2 um, for less noise, left ota_cds's NMOS cascode 31 mV of margin at slow.
- A 30 uA tail with 38 uA sinks and a 41 uA output stage cut the fast auto-zero phase margin to 61.2 deg for about 10% more bandwidth, and was set aside.
- A 4.8 kohm nulling resistor raised the phase margin, but the hold time at tt fell to 287 ns.

With Cc at 3.5 pF the hold time became the thinnest row, 305.25 ns at tt, 305.75 ns at slow and 318.94 ns at fast (frame runs, schematic), because the auto-zero crossover fell from 16.9 to 10.6 MHz with the smaller tail.

## Planted circuit fault no longer caught

The planted circuit fault was first cds_az at the kit's minimum width, which puts a pole inside the auto-zero loop. With the first ota_cds it cut the auto-zero phase margin at fast to 51.1 deg, under the 55 deg row. With the repaired ota_cds it left 56.0 deg at fast, and at L = 0.5 um and L = 1 um it left 54.9 and 58.9 deg (pm_cds runs on patched copies, schematic), so the row would not catch it reliably. The planted fault is now ota_cds's nulling resistor drawn at a tenth of its length, which leaves 51.1, 53.0 and 46.1 deg at tt, slow and fast.

## Hold time at the fast-transistor, slow-passive crossing

With the repaired ota_cds at Cc = 3.5 pF, `make crossings` gave a hold time of 265 ns at ff, 1.89 V, 85 C with resistors and capacitors high, against the 300 ns row (schematic). The 1 uA frame showed OUT 4.4 mV short of its held value at sample 2, decaying with a time constant of about 38 ns, so it entered the 0.25 mV band only 110 ns into the hold. The lag is ota_cds's track-to-hold settling at the crossing, where its weak-inversion gm is lowest and its capacitors highest. Cc at 3.0 pF gave 299.25 ns there, and at 2.8 pF 312.25 ns, with the auto-zero phase margin at 60.07 deg at fast (frame and pm_cds runs, schematic). Cc went to 2.8 pF, at a cost in noise from 0.5276 to 0.5522 nA at 85 C, until the offset row failed (next section). The larger mirror load that mends the offset lowers its pole, and with Cc at 2.8 pF the auto-zero margin at fast fell to 50.74 deg, under the 55 deg row, and at 3.2 pF to 56.88 deg. Cc is back at 3.5 pF, where the margin at fast is 60.41 deg and the hold at the crossing is 278.5 ns. The crossing's hold time stands in signoff/pending as `crossing_ff_1v89_85c_rc_high_hold_ns`, because a faster ota_cds costs either the phase margin at the locked fast corner or supply current beyond the row. The crossing later became the locked corner fast_rc_high with the row `hold_time_crossing`. With ota_cds's smaller pair, degenerated mirror load and Cc = 2.2 pF, `make crossings` gave a hold of 328.27 ns there (extracted integrator, other blocks schematic, doc/crossings.md).

On the drawn integrator at fast_rc_high, OUT enters the 0.25 mV band at cycle 3.648 of the 1 uA frame (settle_cycle, 272 ns hold, frame bench with no mismatch, extracted integrator). An ADC that samples one clock period after VALID rises reads at cycle 3.5 and would take an unsettled value, so the frame bench fails above cycle 3.5. That was with the landed ota_cds. With the built ota_cds the figure there is 2.75 (328.27 ns hold, frame bench at fast_rc_high with no mismatch, extracted integrator).

## Offset row missed after the ota_cds repair

With every repair in place and ota_cds's Cc at 2.8 pF, the offset runs with 20 mismatch samples gave -1.70 to 3.96 mV at tt, -1.76 to 3.99 mV at slow and -1.69 to 3.78 mV at fast, five or six of the 60 values outside the 3 mV row (`signoff sim` offset runs, schematic). The same cells with the first ota_cds gave -0.96 to 2.55 mV at tt, and ota_int's degeneration resistors drawn 16 times larger moved the worst value only from 3.96 to 3.64 mV, so the repaired ota_cds was the cause. Its mirror load now carries 20 uA instead of 7.5 uA against a smaller tail, because each sink must carry 1.2 times the tail, so the load's threshold mismatch reaches the input with more than twice the weight. The load was drawn at W = 88 um, L = 2.4 um, four times the area at the same density, which keeps XM6's margin. The offset is then -1.06 to 2.86 mV at tt, -1.08 to 2.84 mV at slow and -1.08 to 2.74 mV at fast, met but with little margin. These runs had Cc at 2.8 pF. At 2.25 times the area the offset still reached 3.23 mV.


## Co-simulated sequencer missing its reset between codes

The offset deck reads three codes in one ngspice session, with `reset` between them, and checks that all five phases that reset closes are closed while RST_N is low. In one offset run with 20 mismatch samples at tt (sample 11), the run at code 63 found int_rst and cds_clamp open, and the deck stopped, so the row got no value for that sample. The same deck run again by hand in the same folder restarted at every code, and several hundred earlier runs had restarted, so the miss does not repeat from run to run. Its cause inside the co-simulation is not found. The deck was then made to run a code again when the sequencer missed its reset, at most three times, and to stop when all three missed. A copy of the deck that always reported a miss at code 32 stopped after three tries, as it must. The next entry replaces that retry.

## Drawing the integrator

The integrator is drawn by three Magic scripts: layout/ota_int.tcl for the amplifier, layout/int_core.tcl for the switches, drivers and capacitor array, and layout/integrator.tcl, which places both and joins them. These DRC and LVS failures were met on the way, each found by `signoff extract` or `signoff run signoff/integrator.toml --only drc,lvs` on the script's output.

| check | what was seen | cause | fix |
|---|---|---|---|
| LVS | the GDS held no cell of the expected name | Magic names a cell saved by a path after the whole path | each script changes into build/layout and saves the cell by its bare name |
| LVS | net zero split between the Miller plates and XR2 | the metal4 bar over the four plates stopped short of the via stack on XR2 | the bar reaches the stack |
| LVS | XSGND reached vss only through the substrate | the switch rings were tied to the vss track only where a source was not vss | every switch ring has its own tie |
| LVS | deg1 shorted to tail | wires from both amplifier columns met shared spines at one height | each column has its own spines, and shared nets join on metal4 |
| LVS | out shorted to deg1 and deg2 | metal4 joins at fixed heights crossed the out line once the cell was made shorter | joins are placed where both spines run, and the script stops when its own spacing check finds two nets too close |
| LVS | trim ports open in the top cell | the top script loaded the integrator.mag of an earlier run, so old labels sat beside the new ones | the script deletes the old cell file before it starts |
| DRC m3.6 | metal3 under 0.24 um2 at stacked vias | a via2 and a via3 on one spot leave a small metal3 island | a larger metal3 landing at every stack |
| DRC LU.2, LU.3 | diffusion more than 15 um from a tap | the pair's 20 um fingers had one tap below, and XCVBP had 48 um fingers | a second tail tap above the pair, and XCVBP in two rows of 24 um fingers with taps between |
| DRC m1.2 | 0.12 um metal1 gaps at the dummies' vias | a dummy's drain and source vias sat 0.44 um apart on one track | narrower via1 pads across the track |
| DRC via3.1 | 288 MIM contact width errors | a via4 painted on a unit's MIM contact cut it into slivers | every via4 sits on a metal4 pad beside the plate |
| DRC capm.2b_a, capm.11 | metal3 shields 0.3 um from the MIM plates | a bottom plate needs 1.2 um to other metal3, a capm 1.34 um | the shields keep 1.2 um from every plate |
| DRC m5.4 | metal5 pieces under 4 um2 | a bit line cut below row 5 left a short piece | lines start in the row gap under the core |
| DRC poly.2, li.3 | adjacent gate pads of a multi-finger switch too close | at L = 0.15 um the generator's pads of neighbouring gates nearly touch when every contact is on one side | a strap of poly, li and metal1 across the contact row |
| script | the core script stopped with a Tcl error after the drivers were stacked above the switches | the driver rows' outlines were kept in the variable that held the array's row count | the outlines have a name of their own |
| LVS, DRC m1.1, m1.2 | the trim, int_rst and int_ped ports shorted together on the substrate net, metal2 tracks over the second driver row | moving a driver row read its pins into the row's own y, so each row was recorded above where it was drawn, the second by 5.1 um | the pin loop uses its own names |
| LVS, DRC m1.2 | 28 schematic nets unmatched and 70 metal1 spacing errors in the channels between the switches and the drivers | a channel shared by two rows took pins rising from the row below and falling from the row above, and two of them met wherever their x nearly coincided | each row has its own channel on either side, and a net in two channels rises at the core's left end |

## Wiring of the drawn array

The first drawn core added 34 fF of wiring between L and OUT_INT at code 0 and 103 fF at code 63, about 7% of Cf, from the metal4 stubs and metal5 bit lines over the bottom plates (extraction of int_core alone). At code 32 the integrator then held 1.07 pF instead of 1.00 pF, so the untrimmed 1 uA step at tt would have fallen to about 0.95 V, the edge of the function_typical window. The fixed plates went from 13.12 to 12.56 um square (0.704 to 0.65 pF), and with the drawn wiring code 32 again holds about 1.00 pF. The tt frame run on the drawn integrator gives 1.0078 V.

The same wiring made the array non-binary. Small bits carried more metal5 line per unit cell, so bit 0's cell held 10.6 fF and bit 5's 10.0 fF. The two-code trim measures only bits 0 to 3 between codes 48 and 63 and extrapolates, and the model's population trim then gave 94.5% yield at tt and 96% at slow (model bench on the first drawn core). Each column now carries the same two metal5 lines over its full height, cut below each line's reach and tied to a vss shield, so every unit sees nearly the same wiring. The worst step between adjacent codes went from -0.23 to -0.057 LSB.

In the same population runs the tester's reading noise, taken as one frame of the model's noise per reading, added about 0.5% to the worst part. The production trim now averages 64 frames for each reading (`TESTER_FRAMES` in mazer/trim.py), which is 128 us of test time per reading.

## Frame probes on the drawn integrator

The frame bench probed ota_int's fold nodes as v(xdut.xint.xamp.fold1). The extracted integrator is flat, so the node is xamp_fold1 inside it, and the first frame run on the drawn integrator stopped with "no such vector". The frame bench, mazer/frames.py and their test use the flat names. benches/op_margin.sp reads device operating points by instance name, which extraction renumbers, so it runs with `--schematic`.

## A halved Miller capacitor is no planted fault

The planted circuit fault that had to move a figure of the model was first to be ota_int's Cc halved. pm_integrator on a patched copy of the schematic gave 64.2, 62.8 and 57.4 deg in reset at tt, slow and fast, all above the 55 deg row. In the model bench on a patched copy, wu rose from 140.9 to 279.2 Mrad/s and the ramp term fell from 1.27 to 0.64%, and the transistors moved from 1.0029 to 0.9968 MOhm, but the model followed, so model_agreement stayed at 0.013%. No locked row fails. The planted fault is now the double-sampling stage's feedback capacitor drawn with four of its five cells, which moves the model's cfb_pf from 2.0 to 1.6 pF and takes the untrimmed 1 uA step at tt to 1.258 V, outside the function_typical window (frame run on a patched copy with the drawn integrator).

## Offset at slow on the drawn integrator

The first offset run on the drawn integrator at slow, with 20 mismatch samples, gave -1.88 to 3.29 mV against the 3 mV row. The worst sample read code 0, where settling_mv reached 2.77 mV. The smaller fixed plates and about 10.8 fF of drawn coupling on the pedestal plate had raised Cj / Cf at code 0, and OUT_INT reset to 1.64 V, 70 mV below the 1.71 V supply, where ota_int's output stage no longer settled within the reset. The pedestal plate went from 10.58 to 10.1 um square (0.23 to 0.21 pF, cells/integrator.spice and layout/int_core.tcl), so that with the drawn coupling the pedestal is again about 0.40 V at code 32. In the offset run at slow on the new layout, the same sample resets to 1.584 V at code 0 with 0.11 mV of settling error, and the row reads -1.91 to 2.42 mV (offset bench at slow, 20 samples, extracted integrator).

## Noise on the charge estimate with the new ota_cds

The charge estimate of the noise bench gives 0.4741 nA at 27 C and 0.5004 nA at 85 C on the landed cells (doc/noise.md). Its sweep first ended at 10 GHz, where the opening of int_in kept 1.06% of its variance in the last decade, so it runs to 100 GHz. The attempts below count from this estimate. Each figure comes from a `signoff sim` noise run at tt (27 and 85 C) with the integrator extracted and ota_cds and the double-sampling stage as schematics. The terms are at 85 C, in mV at OUT, for sample 1, the opening of int_in, sample 2 and the hold.

1. ota_cds with resistor folding sinks, a replica-set cascode gate, a mirror load of W = 44, L = 1.2, its offset stored on Cfb, an input pair of W = 400 um, L = 0.5 um and Cc of 2.2 pF (doc/amplifiers.md). Noise was 0.4478 nA at 27 C and 0.4795 nA at 85 C (0.377, 0.149, 0.181 and 0.181 mV). The mirror load gave 24% of the sample-1 term and 31% of the hold term, because its gate area had been cut to raise the mirror pole and its gm had risen with it.
2. The mirror load degenerated by 6.8 kohm with devices of W = 36, L = 0.5. That left the load 46 mV from triode at slow, so the resistor went to 5.4 kohm, and noise was 0.4193 nA at 27 C and 0.4509 nA at 85 C (0.351, 0.149, 0.176 and 0.165 mV). At fast the load then had 37 mV of margin (op_margin at fast, schematic), so the resistor went to 4.4 kohm, and with the replica at half its current noise is 0.4219 nA at 27 C and 0.4535 nA at 85 C (0.353, 0.149, 0.177 and 0.167 mV), which the cells keep.

Cause: with the offset stored, sample 1 weighs ota_cds's input noise by the whole S island over Cfb, about 2.4 (4.8 pF over 2 pF), and that noise is ota_cds's noise over its unity-gain bandwidth, set by Cc. ota_cds's noise factor against its pair is still about 10, spread over the sinks, the cascodes above them, the load resistors, the nulling resistor and the output driver at 5 to 12% of the sample-1 term each. ota_int gives about 45% of the variance through sample 1, the opening of int_in and sample 2, and it is not changed yet. Raising ota_cds's tail and Cc together needs about 40 uA that the 360 uA supply row does not have until ota_int's output stage is cut. The review of the plan (Design review, item 38) puts the plan's ota_int changes at about 0.41 nA with this ota_cds, so the row stays open in signoff/pending with 0.4535 nA at 85 C, and the plan must be revised before ota_int is built.

## Noise bench reading sample 1 without feedback

With Cfb's output plate on VREF during auto-zero, the noise bench failed on the new ota_cds with "charge gain is not a settled real figure" at sample 1. The bench read sample 1's charge gain in the state just after cds_az opens, where fbo is still on VREF and ota_cds has no feedback. The charge on S does not change while fbo moves, because only Cfb's far plate switches, so the bench now reads sample 1's gain at half cycle 34, with fbo on OUT. ota_cds's own noise reaches OUT at three events with weights that sum to zero (-C1, C1 - C2 and C2 over Cfb for sample 1, sample 2 and the hold), so its pairing with one partner was replaced by a weighting over all three, tested against white noise with a known answer and by a planted bug that flips sample 2's weight.

## Co-simulated sequencer dropping a phase's first edge

The retry of the offset deck hid two faults of the co-simulation rather than a rare miss. d_cosim decides whether to drive a changed output by comparing it with event memory that it never initialises, so an output's first transition can be dropped silently when the stale bytes already read as the new state. The shim that vlnggen builds also keeps its outputs across `reset`, so a run stopped with RST_N low makes the next run of the session close no reset phase. A retry can only pass over such a run, and an edge dropped after reset was never looked for.

The offset bench is now a command bench (mazer/offset_bench.py) that runs each trim code in a fresh ngspice process, with no `reset` and no retry. Each run writes CLK, RST_N, the eleven switch phases and VALID, and mazer/phase_edges.py checks that each one is at its reset level when RST_N rises and makes its first edge in the direction and at the cycle of the frame timing table, within 0.05 cycle. A run with a missed, late, early or inverted edge fails and prints no figure. The bench still reads the second window after reset. At tt with no mismatch, the first window read up to 2.0 mV away from it and the third within 0.04 mV (offset bench at tt, extracted integrator).

Each run now stops at the held reading of that window (cycle 72) instead of cycle 84, and steps at most 2 ns instead of 0.5 ns. That takes a run at tt from 20.9 to 9.3 s of CPU time and moved offset_mv by at most 0.004 mV and settling_mv by at most 0.002 mV, at tt with no mismatch and in mismatch sample 1 at tt and slow (offset bench against the landed deck's step, extracted integrator). The extremes of the 20-sample runs at tt, slow and fast moved by at most 0.006 mV, and every one of their 180 runs found all twelve first edges within 0.017 cycle of the table.

## Folding sinks under their tail current at the frame's steps

The frame bench's lowest fold voltages show that ota_cds's resistor sinks carry less than the 28 uA tail at the lowest point of every locked corner (125 mV against 139 mV at tt, from the CI run's frame at tt, extracted integrator), and that ota_int's sinks leave saturation for a moment at fast (235 mV against 243 mV). The op_margin bench had shown sink ratios of 1.27 to 1.41 at the operating point, but it holds the amplifiers in unity gain and sees no step. In the frame, fbo's move between OUT and VREF at cycles 9 and 17 steps ota_cds's input by a few hundred millivolts, the pair steers its whole tail into one fold node, and that node's cascode falls to under 1 uA (dev run of the frame at tt saving the cascode currents). A resistor sink's current falls with its fold voltage, so the margin that a transistor sink keeps is not there. No row of the held result moves, and the rule stands in signoff/pending. The fix needs either more sink current, about 20 uA of supply for a ratio of 1.6, or smaller input steps at those edges.

## OUT read wrong with VALID high after power-up and into a sampling ADC

Two conditions of use that no bench had run gave wrong readings while VALID was high. Neither breaks a row under the conditions that the specification states, so no circuit was changed, and the datasheet's Frame timing now states both conditions. Every figure below comes from the power-up and acquisition benches of usage/usage.toml (`make powerup` at tt, slow and fast, `make acquisition` at the four locked corners), at the code that the production trim chooses, with the integrator extracted and the bias and the double-sampling stage as schematics.

With VDD ramped from 0 V in 1 us and RST_N released 1 us after the ramp, the first VALID frame of a 500 nA input read 0.002 V at tt, 0.315 V at slow and 0.959 V at fast, against settled readings of 0.899, 0.897 and 0.900 V. At slow the second frame was still 6.3 mV high, and a release after 2 us read 0.002 V. Cause: ota_int's 32 pF MOS capacitor between vbp and VDD lifts vbp with the supply ramp. At release vbp was at 0.937 V at tt and 0.809 V at slow, against 0.813 V and 0.582 V settled, so the PMOS current sources of both amplifiers were starved. The 5 uA bias branch pulls vbp back slowly, and it was within 4 mV of its settled level 3 us after the ramp at tt and within 2 mV 4 us after it at slow. The benches had started every run from an operating point with the supply present. The first frame comes within 0.25 mV of the settled reading from a 6 us release at tt and slow and from 4 us at fast, and it stays at 0.16 to 0.18 mV from there up to 8 us. The datasheet asks for RST_N to stay low at least 8 us after VDD and IBIAS have settled.

With OUT driving a 2 pF sampling capacitor through a 1 kohm switch that closes one clock period after VALID rises, precharged to 0 V or to VDD in turn, OUT was kicked by up to 0.88 V, and OUT and the capacitor came within 0.25 mV of the held value at most 179 ns (fast) to 217 ns (slow) after the switch closed, the longest for a 1 uA frame after a 0 V precharge. An ADC that ended its acquisition 100 ns after connecting read up to 130 mV wrong at slow, and one that ended it at 150 ns up to 10.8 mV wrong. The benches had loaded OUT with a static 2 pF. The datasheet asks for an acquisition of at least 230 ns that starts no earlier than one clock period after VALID rises, which the 250 ns to VALID's fall leaves room for.
