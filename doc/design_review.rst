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
     - ``transimpedance`` at every corner prints the chosen code and ``rt_mohm``. ``tests/test_trim.py`` trims arrays with plates and cells scaled apart.
     - Covered, except the array capacitance at codes 0 and 63 at both capacitor corners, which is not a CI run yet.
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
     - ``model_agreement`` and a planted fault that halves ota_int's Cc.
     - Not covered. The model and the fault are not built yet.
   * - 4
     - At ff, 85 C, 1.71 V with capacitors low, a 0.22 pF Cj resets OUT_INT to 1.33 V and the window ends at 0.17 V, under the floor.
     - serious
     - Cj is one 0.23 pF plate, and ota_int stays linear from 0.15 V to VDD - 0.20 V.
     - ``frame`` prints the lowest and highest OUT_INT (``out_int_low_v``, ``out_int_high_v``) at each corner.
     - Partly covered. At the fast corner with the untrimmed code 32, the 1 uA frame takes OUT_INT down to 0.140 V (``out_int_low_v`` of the frame bench in the schematic ``signoff run`` that ``.ci/run`` made), under the 0.15 V floor, while the 500 nA row still holds. The two crossings (ff, 1.71 V, 85 C, capacitors low and ss, 1.71 V, -40 C, capacitors high) have not been run.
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
