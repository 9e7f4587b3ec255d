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
     - The offset bench reads codes 0, 32 and 63 in each mismatch sample, each code in a fresh ngspice run with the sample's seed, so every code of a sample draws the same mismatch.
     - The offset row at every corner.
     - Covered.
   * - 20
     - The hold time was least at ff, 1.89 V, 85 C with passives high (308.75 ns).
     - minor
     - ``make crossings`` runs the frame and both phase-margin benches at the crossings. The corner is now the locked fast_rc_high with its own row, ``hold_time_crossing``. ota_cds's smaller pair and degenerated mirror load let Cc fall to 2.2 pF for a faster track.
     - doc/crossings.md.
     - Met in the ``make crossings`` run of doc/crossings.md, where the hold at fast_rc_high is 328.27 ns (extracted integrator, other blocks schematic). Sign-off's own run of the row was not made with these cells.

Review of the drawn integrator, the model and the datasheet
-----------------------------------------------------------

The landed design was read and run again after the integrator was drawn: its netlists and waveforms at the slow corner and at fast transistors with slow passives, the drawn integrator and its extraction, the noise estimate against a second method, and the model, the trim population and the datasheet as a user would read them. The figures in the failing cases are that review's own. Items 26 to 29 are not covered yet and come with the datasheet work that follows.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 24 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 21
     - The landed cells give 0.5239 nA at 85 C (0.501 nA as the charge frozen at each event), 96 to 98% of it thermal. A kit nfet gives about 2.2 times 4kT gm at every length from 1 to 16 um, so the folding sinks hold 45% of the variance and ota_cds's noise factor against its pair is 12. Every lever within the landed topology and the supply row reaches about 0.40 nA with no margin.
     - serious
     - Resistor folding sinks, or sinks degenerated by most of their headroom, with cascode gates set by a replica. Current moves from the class-A output stages (141 uA) into the input pairs with Cc in proportion, and the hold is band-limited (Mazer-Lux architecture, Budgets).
     - The noise row at 27 and 85 C, whose bench writes each group's share to ``breakdown.txt``. The supply row and every other row at every corner.
     - Not met. With ota_cds as built (resistor sinks, replica-set cascode gate, degenerated mirror load) the estimate is 0.4219 nA at 27 C and 0.4535 nA at 85 C (noise run at tt, extracted integrator), in signoff/pending. ota_int is not changed yet (item 38).
   * - 22
     - The node combinations put Cs's plate at S and Cf's at SUM, so int_fb, the trim selectors and cds_trk land in the frozen quantity and their noise never rolls off. 28% of the int_in variance lies between 1 and 10 GHz at the end of the sweep, and the total is about 0.02 nA high. Extracted devices are filed under the wrong block in the split.
     - moderate
     - Each event is estimated as the charge frozen on its island, from the current through the opening switch. The bench fails when the last decade of the sweep holds more than 1% of an event's variance, and devices are filed under blocks by their nets.
     - ``tests/test_noise_bench.py``: a switch of 10 and 100 kohm sampling a capacitor gives kT/C within 2%, and planted pairing bugs are caught. The noise row.
     - Covered. The charge estimate gave 0.5004 nA at 85 C on the landed cells (noise run at tt, extracted integrator), the starting point of the attempts in doc/failures.md. The last decade of the sweep holds at most 0.43% of an event's variance.
   * - 23
     - Mismatch in ota_cds alone gives an offset sigma of 0.81 to 0.92 mV against its 0.5 mV budget, 70% of it from the mirror load (XM10 and XM11). The worst of 60 values at slow is 2.424 mV, and a normal fit puts about 0.1% of parts beyond 3 mV.
     - serious
     - ota_cds's offset is stored on Cfb during auto-zero, through an output plate of Cfb's own, so that it cancels.
     - The offset row at tt, slow and fast. One 200-sample offset run at slow outside CI, recorded.
     - Covered. ota_cds's offset is stored on Cfb. With mismatch on ota_cds alone the sigma at OUT is 0.0184 mV (``benches/dev/cds_mismatch.py``, 20 seeds at slow, code 32). The 200-sample run at slow is recorded in doc/offset.md.
   * - 24
     - At ff, 1.89 V, 85 C with resistors and capacitors high the hold is 272 ns (296.8 ns in the 500 nA frame). ota_cds tracks at about 7.8 MHz, so OUT is 4.2 mV short at sample 2 and settles with a 35 to 40 ns time constant. It enters the 0.25 mV band only at cycle 3.65, and VALID rises at 2.5 with OUT still 1.7 mV off.
     - serious
     - A faster track and hold in ota_cds. The crossing is kept as the locked corner ``fast_rc_high``.
     - ``hold_time_crossing`` at ``fast_rc_high``.
     - Met. With ota_cds as built the hold at ``fast_rc_high`` is 328.27 ns and OUT enters the 0.25 mV band at cycle 2.75 (frame run at ``fast_rc_high``, extracted integrator).
   * - 25
     - ngspice's d_cosim compares a changed output with event memory that it never initialises, so a closing can be dropped when stale bytes read as a strong one. vlnggen's output memory survives ``reset``, so a run stopped with RST_N low makes the next run close no reset phase. The offset deck's retry hides both.
     - moderate
     - One ngspice process per run and no ``reset`` between runs. Every phase's first edge is checked and a miss fails the run, with no retry.
     - ``tests/test_offset_bench.py`` and ``tests/test_phase_edges.py``: decks with a masked, late or inverted edge, a missing or garbled phase file and a wrong trim word fail with no figure.
     - Covered. The offset bench runs each code in its own ngspice process with no retry, and every run checks the first edge of every phase and VALID.
   * - 26
     - Rt = 16 / (fCLK Cf), so the transimpedance follows the clock. A population trimmed at 16 MHz and run 1% fast keeps 70.9% of parts within 1.5%, and at 0.5% it keeps 100%. The datasheet gives 16 MHz with no tolerance.
     - serious
     - The datasheet states Rt against fCLK and requires the clock within 0.1% of the frequency used at trim (item 36), or a reading scaled by the clock, and the trim uses the product's own clock.
     - Not covered yet. It comes with the datasheet work that follows, with the model's population run with a clock offset.
     - Open.
   * - 27
     - A per-part error of the 1 uA test source with a sigma of 0.5% gives a trimmed yield of 97.4%, under the 99% stretch row. The three corner yields are one population drawn about typical.
     - moderate
     - The population carries a tester gain spread of stated accuracy, and the datasheet's trim procedure states that accuracy.
     - Not covered yet. It comes with the datasheet work that follows, in the model bench's ``yield_pct``.
     - Open.
   * - 28
     - The model takes its charge-injection residue as the transistors' dark reading less 0.8 VREF, so it cannot predict the offset or its change with code and corner. The datasheet's transfer plot is the model's but does not say so.
     - moderate
     - The residue is derived from block runs (switch charge at the corner's operating point less what the dummies take back) and printed beside the transistors' dark reading. Every plot names its view.
     - Not covered yet. It comes with the datasheet work that follows, in the model bench.
     - Open.
   * - 29
     - The datasheet gives no figure for VPD's noise (1 mV on VPD inside the window reads as about 2 nA), the photodiode capacitance range, VREF's source impedance and noise, the IBIAS tolerance, pin capacitances, power-up (bias start, RST_N low time, TRIM before release, frames to discard), dark subtraction, or a switched ADC input on OUT, while every bench holds a static 2 pF. Typical columns hold the fast corner's figures, and plots mark code 21 where the table says 20.
     - moderate
     - Those rows and sentences, and a frame run with a switched 2 pF sampling load that gives the acquisition time.
     - Not covered yet. It comes with the datasheet work that follows, with the switched-load frame run.
     - Open.
   * - 30
     - The 68.4 um tall core sits beside the 133.9 um tall ota_int, so 17,672 of the integrator's 59,623 um2 are empty.
     - minor
     - The driver rows are stacked above the switch row so that the core matches ota_int's height (about 45,000 um2 estimated).
     - The integrator's area figure (``integrator.area_um2``).
     - Covered. The restacked integrator is 341.2 by 133.9 um, 45,692 um2, with DRC and LVS passing (``signoff run signoff/integrator.toml``).

Review of the noise plan
------------------------

The noise plan that items 21 to 30 led to was then read by one reviewer with no part in it, with the specification, the plan and the landed cells, and with operating-point runs of the bias and both amplifiers at the slow corner and at tt, 85 C. The figures in the failing cases are that review's own. Item 36 is not covered yet and comes with the datasheet work that follows.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 24 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 31
     - OUT reaches the 0.25 mV band 64 ns (tt) and 103 ns (``fast_rc_high``) after sample 2. A 5 kohm resistor between ota_cds and the 2 pF ADC input (10 ns) leaves about 299 and 260 ns of hold and cuts the hold noise only to 0.87 times. Cutting it to 0.63 times needs 40 ns and leaves about 190 ns, and a switched ADC capacitor would settle through the resistor for 332 ns.
     - serious
     - No resistor. The hold term comes down with ota_cds's sinks and tail.
     - ``hold_time`` and ``hold_time_crossing``.
     - No resistor is placed. ``hold_time`` holds at tt, slow and fast with the landed cells, and ``hold_time_crossing`` as in item 24.
   * - 32
     - At ss, 1.71 V, -40 C a class-AB output stage's NMOS driver needs 0.70 V and its PMOS source 1.127 V of gate drive, so the PMOS gate would sit 0.12 V below the NMOS gate. A floating control needs about 1.93 V of supply and a translinear loop about 2.25 V.
     - serious
     - No class-AB stage. ota_int gets slew current switched in for the reset steps instead.
     - ``settling_mv`` of the offset bench at slow, code 0.
     - Open until ota_int's slew current is built (item 37).
   * - 33
     - With tail and Cc raised 1.75 times, the 85 uA pull-up at slow charges C_L + Cc at 10.7 to 11.4 V/us, and 10.9 V/us already left -0.90 mV of settling (Design failures, Noise on the corrected estimate). A gate switched onto vbp kicks its 32 pF for about 240 ns.
     - serious
     - Step current sized to (C_L + Cc) times 13.6 V/us, on a bias line of its own, ended three time constants of that line before int_in closes.
     - ``settling_mv`` at slow and fast, code 0.
     - Open. The sizing and the end of the step current are found short (items 37 and 40).
   * - 34
     - The sink lever alone reaches about 0.41 nA. 0.33 nA needs pair current and Cc raised 1.75 times, about 114 to 142 uA more supply, while about 68 uA can be freed from the output stages.
     - serious
     - The design aims at about 0.37 nA, with tails and Cc raised about 1.3 times (about 50 uA).
     - The noise and supply rows.
     - Open. With ota_cds as built the estimate is 0.4535 nA at 85 C and the supply 349.7 uA at tt (item 38).
   * - 35
     - At slow the fold node may rise to 0.361 V, so a sink resistor drops at most 0.205 V beside the L = 8 um sink's 0.156 V. The offset budget's own sum is 3.2 to 3.5 mV with ota_cds's landed sigma, and a 25-square resistor adds about 1.2 mV of sigma.
     - serious
     - ota_cds's offset is stored on Cfb during auto-zero so that it cancels. Each sink resistor drops at most 0.20 V at slow and is at least 500 um2.
     - ``op_margin`` at slow and the offset row.
     - Covered. With ota_cds as built the fold node sits at 0.1996 V at slow and the sinks carry 1.27 times the tail, each sink resistor is 501 um2, and ota_cds's least margin is its mirror load's 57 mV at fast (``op_margin`` at the four locked corners, schematic, doc/operating_points.md). The offset row at tt, slow and fast is in the README.
   * - 36
     - Quantisation (0.56%), the two-code trim (0.15%) and drift (0.6%) leave 0.19% of the 1.5% row, so a clock tolerance of 0.5% gives 1.81%.
     - moderate
     - The clock must be within 0.1% of the frequency used at trim.
     - Not covered yet. It comes with the datasheet work that follows, with the model's population run with a clock offset.
     - Open.

Review of the quieter amplifiers
--------------------------------

The plan for the quieter amplifiers (Quieter amplifiers) was read against the whole frame, with the noise paragraphs, Budgets and frame timing of the Mazer-Lux architecture, items 21 to 36 and the landed cells. The review was made with ota_cds's first development cut present and before ota_int was changed. That cut has an input pair of W = 400 um, L = 0.5 um, Cc of 2.2 pF, resistor folding sinks with a cascode gate set by a replica, and Cfb's output plate fbo switched by XSFBR, XSFBON, XSFBOP and XDFBO. Its later commit, which degenerates the mirror load, was read and run for the noise figures and one operating point. Every run below is ngspice on one thread on the schematic, with no mismatch, on copies of the project's decks. Not run: any extracted view, any mismatch or offset-row run, the frame at fast or ``fast_rc_high``, the supply bench with the sequencer's gates, and the crossings. The frame transients drive the phases from pulse sources, as the frame deck with pulse phases does, instead of the co-simulated sequencer.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Run
     - Corner
     - Figures
   * - ``op_margin``, the cut
     - slow
     - Least margins in ota_cds: tail 121 mV, mirror load 197 mV, NMOS cascode 223 mV. Fold node 0.1986 V, sink current 1.27 times the tail (1.30, 1.35 and 1.34 at tt, fast and ``fast_rc_high``).
   * - ``op_margin``, the later cut
     - slow
     - Degenerated mirror load 80 mV, NMOS cascode 121 mV, tail 121 mV, sink current 1.26 times the tail.
   * - ``pm_cds`` with OUT centred at 0.5 to 1.4 V
     - slow, fast
     - Auto-zero 73.9 and 64.7 deg. Signal 93.8 and 83.8 deg with OUT at 0.5 V, least 78.7 deg at 1.0 V at slow (item 43).
   * - ota_cds open-loop gain, dc sweep
     - all four
     - 81.9 to 83.4, 78.2 to 80.0, 74.8 to 76.9 and 76.5 to 78.5 dB over OUT from 0.4 to 1.4 V at slow, tt, fast and ``fast_rc_high`` (item 44).
   * - Frame transient, three frames, the cut
     - tt, slow
     - Hold 361.5 and 369.1 ns in the 1 uA frame. From cycle 16 to 18, which includes the cycle without feedback, OUT stays within 0.41 to 0.60 V and S within 0.46 to 0.59 V. Average supply 348.5 uA at tt.
   * - Frame transient, the landed cells
     - tt
     - Average supply 334.9 uA.
   * - Frame transient, 5 mV in series with ota_cds's input
     - slow
     - The held dark output moves from 0.400567 to 0.400569 V, so the stored offset cancels about 2500 to 1.
   * - Frame transient, the landed ota_int and a copy scaled toward the plan
     - slow
     - OUT_INT at cycle 12.5 is 1.275 V (landed) and 1.129 V (copy) against about 1.385 and 1.389 V settled (item 37).
   * - Integrator loop gain in reset, after the pedestal, integrating and before sample 2
     - slow, tt, fast
     - Landed ota_int 78.2 deg in reset at slow, the copy 64.9 deg (item 42). With 40 uA in the copy's output stage, 74.0 deg or more in the three states after reset, the least after the pedestal at fast with the mirror load four times wider.
   * - Noise bench, the cut
     - tt
     - No figure at 27 or 85 C (item 39).
   * - Noise bench, the later cut
     - tt
     - 0.425 nA at 27 C and 0.4567 nA at 85 C. At 85 C the events give 0.352, 0.161, 0.177 and 0.165 mV at OUT (item 38).

The stored offset does cancel. The new switches put their charge on fbo and OUT, which are driven whenever the charge on S matters, so they leave no residue at OUT. The offset that remains at OUT is that of the landed design less ota_cds's own: ota_int's settling remainder, the residue of cds_az and cds_trk with their dummies, the ratio of Cd to Cfb and the shunt. By hand, ota_cds's open-loop gain leaves at most about 0.05 mV at OUT between auto-zero at 0.5 V and a dark hold at 0.4 V. The findings below go into the next work.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 24 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 37
     - int_slew opens at cycle 12.5 while the pedestal step is still slewing at slow. In the frame transient at slow the landed ota_int (90 uA output, Cc 2.4 pF) is 0.11 V short of its settled 1.385 V at 12.5. A copy with the first stage scaled 1.3 times at the same densities and Cc at 3.1 pF, with the 90 uA kept on, is 0.26 V short at 12.5, slews at about 12 V/us until about 12.8 and overshoots by 76 mV. The plan's 13.6 V/us is exactly 0.85 V in the 62.5 ns from 11.5 to 12.5, while the two steps add to about 0.9 V. C_L + Cc is also about 6.5 pF, not 6 pF, because the landed cell slews at about 14.7 V/us on 85 uA at slow. The rest of the step would slew on the 40 uA left.
     - serious
     - Keep int_slew closed until cycle 13, one cycle before int_in closes. The slew device is turned off through its own gate switch, so vbs plays no part then. Size the step current for 13.6 V/us into about 6.5 pF at slow with code 63, about 90 uA there, which is about 55 uA over the static 40 uA at tt. The first stage's 52 uA into 3.1 pF (16.8 V/us) caps the rate in any case.
     - ``settling_mv`` of the offset bench at slow and fast with codes 0 and 63, and a frame transient at slow that prints OUT_INT at cycles 12.5, 13 and 14.
     - Open.
   * - 38
     - The noise misses the row with ota_cds's cut and ota_int changed as planned. The later cut gives 0.4567 nA at 85 C, and its sample-1 term is 0.352 mV against 0.306 mV in the plan's step for ota_cds alone. ota_cds gives 0.263 mV of it, with a noise factor of about 6.7 against its pair. Scaling ota_int's variance by the plan's 0.55 leaves 0.406 nA. ota_int's mirror loads are 30 to 36% of its variance at every event, and the plan does not quiet them, because a weak-inversion load's noise follows its current, which rises 1.26 times. Group factors on that basis give 0.417 nA. The plan's factor of 0.33 for ota_cds assumed Cc unchanged, while a Miller stage's sampled noise goes as 1/Cc and the cut has 2.2 pF against 3.5 pF.
     - serious
     - Budget the noise again from the charge estimate on the cut, event by event. Degenerate ota_int's mirror load as ota_cds's now is. Bring ota_cds's sample-1 term down by Cc, with the tail raised to keep the hold at ``fast_rc_high``, within the supply that item 41 leaves.
     - The noise row at 27 and 85 C on the extracted integrator, with ``breakdown.txt``.
     - Open.
   * - 39
     - On the cut as first read, the noise bench stopped at 27 and 85 C with "charge gain -4.355e+12-8.586e+13j is not a settled real figure". It read sample 1's charge gain just after cds_az opens, when fbo is on VREF and ota_cds has no feedback until cycle 17. Its pairing also still let ota_cds's slow noise reach OUT once, as its offset did before it was stored.
     - moderate
     - Read sample 1's gain at cycle 17, once fbo is on OUT, and weight ota_cds's noise over sample 1, sample 2 and the hold, where the stored offset cancels it.
     - ``tests/test_noise_bench.py`` and the noise row.
     - Fixed. The bench reads sample 1's gain at half cycle 34 and weights ota_cds's noise over its three events, tested with white noise of a known answer and a planted weighting bug (``tests/test_noise_bench.py``).
   * - 40
     - The slew device's gate moves from VDD onto vbs at cycle 8 and brings about 0.56 pC (0.8 pF swung by about 0.7 V). The plan's 20 ns time constant counts the gate alone, but vbs also has a filter of unstated size. With a filter, vbs is still off by up to 18.8 mV at cycle 11.5, 219 ns later, the worst case being a time constant of 219 ns (about 11 pF in all at 50 uS). At about 26 mV per e-fold at -40 C that halves the slew current when the first step arrives. With 3.6 pF in all (72 ns), 7.4 mV is left and a quarter of the current is lost.
     - moderate
     - Keep vbs's capacitance near the gate's own, so that its time constant stays under about 35 ns and under 1 mV is left at 11.5, or switch the slew device's source instead of its gate, so that vbs never takes the gate's charge.
     - A frame transient at slow that prints vbs and the slew current at cycle 11.5, and ``settling_mv`` at slow.
     - Open.
   * - 41
     - The supply tally counts the 50 uA of slew current for 1.5 of 32 cycles, but int_slew is closed from 8 to 12.5, 4.5 cycles, which averages 7.0 uA, not 2.3 uA. With item 37's fix it is about 8.6 uA. The frame transients at tt read 334.9 uA with the landed cells and 348.5 uA with ota_cds's cut (pulse phases, no sequencer gates), so the cut adds 13.6 uA as planned, and the total comes to about 345 uA.
     - minor
     - Correct the tally. About 5 uA is left under the 350 uA designed for item 38.
     - The supply row at tt.
     - Open.
   * - 42
     - The reset phase margin of ota_int may fall under the 60 deg designed at slow. The copy of item 37 with the 90 uA output gives 64.9 deg at slow, where the landed cell gives 78.2 deg in the same deck. The deck holds ota_cds's cut, and the landed cell lost about 7 deg to extraction at slow (71.0 deg), which would leave about 58 deg. With the mirror load four times wider, as a 30 mV lower VSG at 1.26 times the current needs in weak inversion, the same copy gives 93.7 deg and its reset crossover halves to 36 MHz.
     - minor
     - Choose the mirror load's width, the nulling resistor and Cc together, and judge the reset margin at slow on the extracted integrator before the layout is final.
     - ``pm_integrator`` ``reset_deg`` at slow, extracted.
     - Open.
   * - 43
     - ``pm_cds`` centres OUT at VREF in its track and hold copies, where the new transmission gate from fbo to OUT is strongest. With OUT centred at 1.0 V at slow the track margin falls from 93.8 to 78.7 deg and the hold margin from 96.4 to 81.3 deg. At 0.8, 1.2 and 1.4 V it stays at 92.0 to 92.2 deg, and at fast it is 82.7 and 82.0 deg at 1.0 and 1.4 V. No row fails.
     - minor
     - The track and hold copies also run with OUT at 1.0 V, and the bench reports the lowest figure.
     - ``pm_cds`` ``signal_deg``.
     - Open.
   * - 44
     - At fast ota_cds's open-loop gain is 73.8 dB at VDD - 0.25 V (1.64 V), under the 74 dB that the nonlinearity budget asks over OUT's linear range, and 74.1 dB at 0.35 V. Over the held range of 0.40 to 1.40 V it is 74.8 to 76.9 dB, and the change of gain there costs about 0.005% of full scale by hand.
     - minor
     - None in the circuit. Held results span 0.40 to 1.40 V, and the linearity row at fast shows the cost.
     - The linearity row.
     - Open.
   * - 45
     - The plan lists the sequencer, its reference model, its testbench, the supply bench's gates, the integrator's pins and the frame timing table as what int_slew changes. It leaves out int_slew's level while RST_N is low, the loop-gain copies of both phase-margin benches (the reset copy of ``pm_integrator`` needs int_slew closed), the noise bench's phase table, the co-simulation wrapper's output vector, the frame and offset harness, the sequencer's flow script and the integrator's layout scripts.
     - minor
     - Add int_slew to each, and state its level while RST_N is low.
     - ``sequencer_reset`` (unknown outputs), ``pm_integrator`` ``reset_deg`` and the noise bench's tests of the event states.
     - Open.
   * - 46
     - RST_N released 1 us after the supply ramp: first VALID frame 0.315 V at slow. A switched 2 pF ADC input needs 217 ns.
     - minor
     - Datasheet: RST_N low 8 us, acquisition 230 ns.
     - ``make powerup``, ``make acquisition``.
     - Covered.
   * - 47
     - Datasheet: code 48 takes full scale to 1.008 V at fast, above OUT's 1.40 V; VALID rises before OUT settles at fast_rc_high. README: stale settle_cycle figures.
     - minor
     - Three sentences corrected.
     - Model records; CI frame bench.
     - Covered.
