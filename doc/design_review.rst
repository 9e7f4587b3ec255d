Design review
=============

The architecture was reviewed before design work by reviewers who saw only the requirements and the plan. Each finding below was shown with a failing case, and the plan was fixed before any circuit was drawn. The figures in the failing cases are the review's own, not runs of this project. No requirement was eased. The last column names the run in this project that shows the fix, or says plainly that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 24 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - With 189 MIM cells of 6.35 fF, code 63 gives 0.957 pF at the fast corner (1.044 MOhm), so the array cannot reach 1.00 MOhm.
     - serious
     - Fixed part of about 0.70 pF as large plates, six bits of 1 to 32 cells of 2 um. Codes near 19, 32 and 51 give 1.00 pF at slow, typical and fast. The trim reads codes 48 and 63 and measures the bits against the plates.
     - ``transimpedance`` at every corner prints the chosen code and ``rt_mohm``. ``tests/test_trim.py`` trims arrays with plates and cells scaled apart. The ``model`` bench measures the drawn array at every bit and at the kit's low, typical and high capacitors in each run.
     - Covered. On the drawn integrator the trim picks codes 33, 20 and 49 at tt, slow and fast, and the transimpedance is 0.9975, 1.0036 and 1.0002 MOhm (``transimpedance`` runs, extracted).
   * - 2
     - The integrator reset inside VALID kicks 1.8 pC through Cs into the 100 ohm VREF, moving OUT by 3 to 10 mV for up to 100 ns.
     - serious
     - Integrator reset moved to cycles 8 to 12. Nothing switches from cycle 2 to 8, and VALID runs from 2.5 to 7.5.
     - ``frame`` at every corner prints ``hold_ns`` and the peak VREF excursion in the hold (``vref_hold_mv``).
     - Covered.
   * - 3
     - SUM rides (I/Cf)/wu above VREF while ramping, a 1 to 2% gain term that a T/C model misses.
     - serious
     - The model carries the term with wu from an ac run of ota_int at the same corner.
     - ``model_agreement`` at every corner. A copy with ota_int's Cc halved was run through the ``model`` bench.
     - Covered. The model's ramp term is 1.50, 1.54 and 1.38% at tt, slow and fast, and it agrees with the transistors within 0.021, 0.0003 and 0.020% (``model`` runs, extracted integrator). With Cc halved the ramp term fell from 1.27 to 0.64% and the transistors moved by 0.6%, and the model followed within 0.013% (schematic), so that copy fails no row and the planted model fault is another slip (doc/failures.md).
   * - 4
     - At ff, 85 C, 1.71 V with capacitors low, a 0.22 pF Cj resets OUT_INT to 1.33 V and the window ends at 0.17 V, under the floor.
     - serious
     - Cj is one 0.23 pF plate, and ota_int stays linear from 0.15 V to VDD - 0.20 V.
     - ``frame`` prints the lowest and highest OUT_INT (``out_int_low_v``, ``out_int_high_v``) at each corner.
     - Met at the trimmed code. On the extracted integrator at the fast corner with the untrimmed code 32, the 1 uA frame takes OUT_INT down to 0.183 V (``out_int_low_v``, frame run at fast). At the two crossings with capacitors low code 32 takes it to 0.1496 and 0.1565 V, so ff_1v71_85c is 0.4 mV under the 0.15 V floor untrimmed. The production trim chooses code 49 there, where the floor is 0.307 V (``make crossings-trimmed`` run at ff_1v71_85c, extracted integrator, doc/crossings.md). The trimmed code at ss_1v71_m40c_rc_low was not run.
   * - 5
     - At 10 uA OUT_INT clips before sample 1, so the output reads as dark with VALID high.
     - serious
     - No row. The behaviour is stated for the user, and an overload flag comes with the second gain range.
     - ``frame`` records frames at 2, 5 and 10 uA and the 1 uA frame after them (``overload_*_v``, ``recovery_1u_v``).
     - Covered as listed behaviour.
   * - 6
     - Off selectors and int_gnd with 0.5 V across them leak 0.1 to 5 nA into SUM at the fast corner.
     - minor
     - Unselected bits return to VREF, and int_gnd is long-channel.
     - ``offset`` at the fast corner with codes 0 and 63.
     - Covered. The offset bench reads codes 0, 32 and 63 in every sample (item 19).
   * - 7
     - A 1 um cds_az at the slow corner puts a pole near 30 MHz inside the auto-zero loop and costs 10 to 15 degrees.
     - minor
     - cds_az and int_rst are at most 300 ohm at the slow corner, and each loop is broken at the amplifier input so the switch stays inside.
     - ``pm_cds`` and ``pm_integrator`` ``reset_deg`` at every corner.
     - Covered.
   * - 8
     - A Cd drawn apart from Cfb changes Cd/Cfb by 0.5% at the capacitor corners, 0.5 mV of baseline.
     - minor
     - Cs, Cfb and Cd are built from one 0.40 pF cell.
     - ``offset`` at slow and fast.
     - Covered.
   * - 9
     - Closing int_in steps OUT_INT by (Cpd/Cf) times ota_int's offset, and an unsettled remainder at sample 1 stays in the output.
     - minor
     - ota_int's offset sigma is at most 1 mV, with at least four time constants between int_in and sample 1.
     - ``offset`` prints the OUT_INT settling remainder at sample 1 (``settling_mv``) for each sample.
     - Covered.
   * - 10
     - Without a diode the bench photodiode drives IN to about 5 V at 10 uA, and int_park then dumps 9 pC into VREF.
     - minor
     - The bench photodiode has a kit diode beside the current, 2 pF and 1 Gohm.
     - ``frame`` prints the highest IN (``in_peak_v``) over the overload frames.
     - Partly covered. The bench photodiode now has a pd2nw junction (item 18). IN peaks at 1.556 V at fast and 1.90 V at slow in the frame runs of doc/crossings.md, so the review's 1.7 V target is missed at the slow corner. The figure has no row.

Review of the first cut
-----------------------

The first cut of the whole circuit was then reviewed the same way. Its netlists, benches and noise estimate were read, and its frame, crossing corners and noise decks were run. No wiring fault was found. The findings below changed the noise estimate, the amplifiers and the benches. Every figure in the last two columns comes from the schematic, in ``signoff sim`` runs of the named bench at tt, slow and fast with no mismatch on the cells as committed, unless the entry names another run. The offset row's 20-sample runs are those of the ``signoff run`` that CI makes.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 24 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 11
     - The noise estimate held int_rst closed while integrating and at sample 1, so OUT_INT sat at VREF in unity gain and the photodiode's 2 pF dropped out of the noise gain. The three earlier noise attempts were judged with these states.
     - serious
     - Every switch state is taken from the frame timing table. The attempt count on the noise row restarts with the corrected estimate.
     - ``tests/test_noise_bench.py``: the event states follow the frame table, the integrating deck centres OUT_INT, and a deck in the reset state would put OUT_INT at VREF.
     - Covered.
   * - 12
     - The frozen-sample terms left out ota_cds's input capacitance and were added as independent, although V(S) at sample 1 carries part of OUT_INT's noise, and the opening of int_in was not counted.
     - serious
     - The bench estimates the four events (sample 1, the opening of int_in, sample 2 and the hold), each as one combined node quantity from .noise with its gains measured by ac runs at the same corner (g near 1.75 at sample 1).
     - ``tests/test_noise.py`` and ``tests/test_noise_bench.py``: known answers for white and slow noise, a factor of 2 and a wrong sign in the combination, the island gains and missing or garbled spectra. The noise row at 27 and 85 C.
     - Covered. The row itself is missed: 0.4935 nA at 27 C and 0.5239 nA at 85 C against 0.4 nA on the extracted integrator (``noise`` run at tt), after four recorded attempts on the schematic (doc/failures.md). It stays in signoff/pending.
   * - 13
     - ota_cds's tail was 20 mV from triode at the slow corner.
     - serious
     - ota_cds's pair widened to W = 800 um, L = 0.75 um at the same area, with a 25 uA tail drawn at L = 0.7 um. Its mirror load, which now carries 20 uA, is drawn at four times the area to keep the offset row. Every device of the bias and both amplifiers keeps at least 50 mV.
     - The ``op_margin`` bench prints every device's margin at each corner (doc/operating_points.md).
     - Covered. The least margin is 71 mV, at slow.
   * - 14
     - The folding sinks carried less than the tail current, so a fully steered pair turned off a cascode, and ota_cds's fold2 sat at 1.55 V for a cycle after cds_az closed at slow.
     - serious
     - ota_int's sinks carry 55 uA against a 40 uA tail from a degenerated reference of their own, and ota_cds's 33 uA against 25 uA.
     - ``op_margin`` prints ``sink_ratio_int`` and ``sink_ratio_cds``, and ``frame`` prints the highest fold-node voltage of each amplifier (``fold_int_high_v``, ``fold_cds_high_v``).
     - Covered. The ratios are 1.35 to 1.41 and 1.32 to 1.35 (``op_margin``, schematic). The fold highs are 0.83, 0.99 and 0.97 V for ota_int and 0.84, 0.68 and 1.05 V for ota_cds at tt, slow and fast (``frame`` runs, extracted integrator).
   * - 15
     - settling_mv was 0.575 mV at slow and 0.795 mV at fast against its 0.2 mV share.
     - serious
     - The frame timing is unchanged. The remainder came from vbp and ota_int's sink reference recovering from the reset and pedestal steps, so ota_int holds them with 32, 8 and 4 pF MOS capacitors.
     - ``offset`` prints ``settling_mv`` at codes 0, 32 and 63.
     - Covered. The worst code gives 0.056, 0.085 and 0.057 mV at tt, slow and fast (schematic, no mismatch). On the extracted integrator with 20 mismatch samples, ``settling_mv`` spans -0.65 to 0.88, -0.21 to 0.56 and -0.68 to 0.91 mV at tt, slow and fast, and the offset row holds; an extracted run without mismatch was not made.
   * - 16
     - The summing nodes are split across ports, so the drawn integrator could close its highest-impedance node through top-level wiring.
     - minor
     - The drawn integrator places sum and suma side by side at the amplifier's gate with no phase line near them.
     - LVS and the extracted phase margin of the drawn integrator.
     - Covered. sum and suma are separate ports of the drawn integrator, placed side by side between the amplifier and the core, and LVS matches them. The reset phase margin on the extracted integrator is 83.6, 71.0 and 81.0 deg at tt, slow and fast (``pm_integrator`` in signoff/integrator.toml).
   * - 17
     - Each dummy turned on one inverter delay before its switch turned off.
     - minor
     - A third inverter drives each dummy from a complement of the switch's gate, so the dummy turns on only after the switch turns off.
     - ``offset`` before and after.
     - Covered. With each dummy driven from the first inverter again, the offset over the three codes reads 0.541 to 0.915 mV at tt and 0.545 to 0.950 mV at fast, against 0.328 to 0.717 and 0.255 to 0.679 mV with the lagging drive, so the lagging drive removes about 0.2 mV. Both runs had ota_cds's Cc at 2.8 pF and its smaller mirror load. The committed cells read 0.331 to 0.719 and 0.264 to 0.690 mV.
   * - 18
     - The bench photodiode had no junction, so IN reached 5.2 V at 10 uA.
     - minor
     - A sky130_fd_pr__diode_pd2nw_05v5 junction from IN to VPD, 5 um square, with rs_int given in ohm um2.
     - ``benches/dev/photodiode_junction.sp`` checks the junction alone. ``frame`` prints ``in_peak_v``.
     - Covered. IN peaks at 1.73, 1.90 and 1.56 V at tt, slow and fast.
   * - 19
     - The offset was read at code 32 only.
     - minor
     - The offset bench reads codes 0, 32 and 63 in each mismatch sample, with alterparam and reset keeping the sample's draw.
     - The offset row at every corner.
     - Covered.
   * - 20
     - The hold time was least at ff, 1.89 V, 85 C with passives high (308.75 ns).
     - minor
     - ``make crossings`` runs the frame and both phase-margin benches at the crossings. The corner is now the locked fast_rc_high with its own row, ``hold_time_crossing``. ota_cds's smaller pair and degenerated mirror load let Cc fall to 2.2 pF for a faster track.
     - doc/crossings.md.
     - Met in the ``make crossings`` run of doc/crossings.md, where the hold at fast_rc_high is 328.27 ns (extracted integrator, other blocks schematic). Sign-off's own run of the row was not made with these cells.
