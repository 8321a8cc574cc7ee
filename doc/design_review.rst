Design review
=============

The plan was read against the specification by reviewers who had no part in it and were given only those two documents. They worked each case by hand and with short sampled-domain and continuous-time models of the loop; no circuit was simulated in the review. Every finding below was fixed in the plan before design work started, and no limit of the specification was changed. The last column names the bench or test that shows the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A code sweep multiplies the die's RC (0.73 to 1.31 of design) by the bank's 0.72 to 1.43, so the loop sees 0.51 to 1.9. Below about 0.7 it is unstable, the NTF reading against code is U-shaped on an ff die, and "closest to target" picked code 1 instead of 25 for some tone phases. An argmin over readings with a NaN returns the NaN.
     - blocker
     - The scan starts at code 31 and steps down, stops at the first reading at or below target and returns the nearer of the bracketing pair. It fails on no crossing, a non-finite reading, all-equal readings or overload. The model clips at each OTA's output limit.
     - ``tests/test_trim.py`` feeds the picker U-shaped, NaN, all-equal and no-crossing series in both orders, and the model's overload flag is tested against scaled dies. The trim rows run at ff_hot, ss_cold and tt with four seeds.
   * - DR-2
     - The main DAC switches t_cq after the clock and each OTA adds about 1.3 ns of excess delay, so the pulse starts later than one period. The direct path cannot cancel the z^-2 residue: 1 ns costs about 1.4 dB and 0.1 T makes the loop unstable.
     - serious
     - The StrongARM is clocked by clk delayed by D, matched to the main path's delay at typical, and the effective delay error is held within 0.5 ns at every corner.
     - The project row ``loop_delay_error`` holds ``dac_timing``'s effective delay error within 0.5 ns at every corner at -40 C and 85 C, and ``sine`` shows the converted tone at tt. The model takes the measured excess delays and both DAC edges at its bench's corner.
   * - DR-3
     - With R_in = 10 kohm and scaling at exact design RC, C1 is about 6.9 pF and there is no room for the trim step plus the drift at -40 C. At effective RC 0.958 x2 grows 22 to 45 % and passes the OTA's linear range at ss_cold.
     - serious
     - Swing is set for effective RC 0.95, 1.71 V and -2 dBFS with 25 % headroom: k1 = 0.174, R_in = R_d1 = 30 kohm, C1 = 3.0 pF.
     - ``dc_transfer`` prints each OTA's output swing at every corner, and the model's state peaks beside them (``model_x1_peak_v``, ``model_x2_peak_v``).
   * - DR-4
     - At ss, -40 C and 1.71 V a standard nfet at the 0.9 V virtual ground has almost no overdrive, so the bank switches miss their R_on and a standard input pair has no tail headroom.
     - serious
     - The OTA input pair and the bank switches are nfet_01v8_lvt.
     - ``capbank`` prints the on-resistance of each bit, and the project row ``bank_switch_tau`` holds the largest bit within 0.005 T at every corner at -40 C and 85 C.
   * - DR-5
     - In an AC loop-gain deck the DAC is static, so R_d1 drives 50 uA into a virtual ground whose only DC return is open. The operating point rails both OTAs and the analysis measures a dead amplifier.
     - serious
     - The loop decks hold the DAC references at vcm, close the DC loop through large inductors that are open above 1 kHz, and set the latch state.
     - ``loop1`` and ``loop2`` print each OTA's output common mode and differential and fail when either is more than 50 mV off.
   * - DR-6
     - With no shared results, the whole-circuit benches at ss_cold and ff_hot run at a fixed code, and at ff_hot the loop then sees an effective RC of 0.77 to 0.79 and both OTAs clip.
     - serious
     - Each whole-circuit bench takes its code from an AC block run of both integrators at its own corner and prints it.
     - ``dc_transfer`` and ``startup`` print ``code``.
   * - DR-7
     - The main DAC draws about 50 uA from each reference. Through a 50 ohm bench source that is 2.5 mV per level, 0.25 to 0.75 % FS of gain error, which the model could not represent.
     - serious
     - References come from a 10 ohm source, the DAC current times source and shared on-resistance stays within 1 mV per pin, and the model takes the settled DAC levels and OTA 1 offset from block runs.
     - ``dc_transfer`` at +-0.5 FS, and ``dac_timing``, which prints the settled levels and whose reference droop the project rows ``reference_droop_p`` and ``reference_droop_n`` hold within 1 mV. The model takes the settled levels and the virtual-ground offsets from its block runs, and ``model_agreement`` holds its DC transfer within 0.5 % FS of the transistors'.
   * - DR-8
     - Finite GBW costs an active-RC integrator 3 to 5 % of its gain in band, so a target read from an ideal model leaves integrator 2 about 4.7 % low at tt.
     - serious
     - Design unity-gain frequency is k fs/(2 pi). The procedure's target is the ideal loop's reading, so the code absorbs the mean loss. The bank spans 0.727 to 1.432; it was later moved down to 0.636 to 1.341, because the slow die at 27 C found no code (design notes, Bank range at the slow corner).
     - The trim rows at every process corner, with the code that the procedure picks on each die's model.
   * - DR-9
     - A 1.5 MHz tone is 3/128 fs and a 2 MHz tone fs/32, so the reading depends on the tone's phase (0.34 dB, about 2 % of RC), and a 0.05 FS DC level puts its idle tone beside them.
     - serious
     - The test tone sits on a bin that no small fraction of fs divides, and the DC level keeps its idle tone at least 50 bins away.
     - ``tests/test_trim.py`` reads one die on the model at four tone phases and expects one code, and checks that the dither's idle tone and its harmonics lie at least 50 bins from the tone.
   * - DR-10
     - The start-up deck ran 1.5 us, too short for a slow ramp plus the limit, and references present while vdd is low forward-bias a DAC pfet whose well sits at vdd.
     - minor
     - DAC pfet bodies are at vrefp, and the start-up bench ramps vdd over 500 ns with the references present and runs 2 us.
     - ``startup`` at every corner and at -40 C and 85 C.
   * - DR-11
     - The CPU estimate left out the block runs inside each whole-circuit bench and the fault reruns.
     - minor
     - Block runs are short AC runs, and the CPU time of one 300-cycle run is recorded.
     - The README records that time and the CI time.
   * - DR-12
     - One code serves two integrators, whose spreads differ if their resistor widths or MIM unit sizes differ.
     - minor
     - Every loop-filter resistor is res_high_po 1 um wide, and every capacitor is built of one 5.69 um MIM unit.
     - ``trim`` prints the spread of both integrators. The trim rows for both come with the procedure.
   * - DR-13
     - (3z - 2)/(z - 1)^2 was called the image of a pulse on [T, 2T). It is the image of a pulse on [0, T), and the loop delay supplies the z^-1.
     - minor
     - Wording fixed.
     - None needed.
   * - DR-14
     - The rows that the specification judges after extraction (OTA unity-gain frequency and phase margin, DAC settling, trimmed integrator frequency) ran only on schematics in the models configuration, and the drawn core was to get one row. Once drawn, its wire loads leave the schematic, so a schematic run becomes lighter than the layout, and the extracted OTA can miss 100 MHz while every signed-off row passes.
     - serious
     - Schematic runs keep the estimated wire loads in moret_front, moret_int2 and moret. When moret_front is drawn, its analog configuration runs every extracted row that it can show (``loop1`` unity-gain frequency and phase margins, ``dac_timing`` settling, the integrator 1 trim row) at the locked limits and corners.
     - ``signoff/moret_front.toml`` runs ``loop1`` and ``dac_timing`` on the extracted front at every corner and both temperature ends. Its trim row waits for the trim procedure and stands in ``signoff/pending``. In ``signoff/moret.toml`` the front is simulated as extracted, and its estimated wire loads are gone.

Review of the first transistor-level circuit
--------------------------------------------

The landed circuit was read as netlists and waveforms, with short runs of single benches, by a reviewer who had no part in it. Every row of the locked file that needs no model was met at its corners. The cases below are the ones that those rows did not show, and each was fixed in the second cut.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-15
     - With vdd ramped from 0 to 1.71 V in 20 ns at ss_cold and -40 C, both OTA output common modes came within 25 mV of vcm only 823 ns after the ramp, against 687.5 ns. The outputs sat at vdd while the sinks' gate line nb6 charged through its 50 kohm isolation resistor, then undershot to 0.26 V. The 500 ns ramp of the bench hid it.
     - serious
     - The bias lines were sped up at their causes. While the outputs sit high (cms high), a small nfet charges ib from vdd and another ties nb6 to ib across the 50 kohm, and a 3.3 pF MOS capacitor holds the load gate line vbp, which its own gate capacitance otherwise pulls up with the supply. The isolation in normal operation is unchanged.
     - ``startup`` runs a 20 ns and a 500 ns ramp at every corner and both temperature ends and reports the worst (locked row ``startup``).
   * - DR-16
     - The start-up figure times only the common modes, so a loop still in overload, with both OTAs clipping symmetrically, passes it. In the same run the differential states swung beyond the OTAs' linear range until about 1.2 us.
     - serious
     - ``startup`` also times both integrators' differential states back inside their settled range (their span over the last 48 cycles, widened by half of it on each side and by 0.2 V at least), and fails when a state is still beyond 0.4 V a side at the end of the run.
     - The project row ``startup_states`` holds that time within 687.5 ns at every corner and both temperature ends, and ``startup_states_high_supply`` at ss, 1.89 V, -40 C. The measurement is in place, but the overload itself is not mended: the rows are missed at tt, -40 C (845 ns), at ff_hot, -40 C and 85 C (720 and 690 ns) and at the high-supply crossing (690 ns), and stand in ``signoff/pending``. The cause, three attempts and the mend that a study shows (a reset of the integrators' states released after the common modes settle) are in the design notes.
   * - DR-17
     - The loop-delay error assumed 1.3 ns of OTA excess delay, while each integrator's measured excess delay lies between 0.79 and 1.23 ns over the corners, so the figure was off by up to 0.3 ns and named the wrong worst corners.
     - serious
     - Each integrator's excess delay is read from the phase of its AC response at 10 MHz, at the code that the bench uses at its corner, and combined as the comparator sees it: the path through both integrators (weight k1 k2 = 1) and the main DAC's path into the second (weight k3 = 2.5).
     - ``dac_timing`` prints ``excess1_ns``, ``excess2_ns`` and ``excess_ns`` at every corner and uses them in ``loop_delay_error``.
   * - DR-18
     - The power row is the net of every pin, so vrefn, which sinks current, counts as negative power.
     - minor
     - The row stays the net dissipation, and each pin's share is printed beside it.
     - ``dc_transfer`` prints ``power_vdd_mw``, ``power_vrefp_mw``, ``power_vrefn_mw`` and ``power_vcm_mw``.
   * - DR-19
     - The test-tone reading through 1024 samples is within the capture's noise, so it cannot show that the reading tracks the integrators' RC.
     - minor
     - The tracking is shown on the model with the trim procedure's 2^16-sample captures. The 1024-cycle transistor record is kept as ``make testtone``, outside CI.
     - The trim bench prints every reading of the scan on each die's model. ``make tracking`` reads the tone on transistors at three codes beside the model, outside CI (design notes, Test-tone reading on transistors).
