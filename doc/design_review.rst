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
     - The project row ``startup_states`` holds that time within 687.5 ns at every corner and both temperature ends, and ``startup_states_high_supply`` at ss, 1.89 V, -40 C. In the first release the overload itself was not mended and the rows stood in ``signoff/pending``. The second release mends it with the start-up reset (DR-24) and reads the states against one fixed band (DR-30); the cause and the attempts are in the design notes.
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

Review of the first release
---------------------------

The first release (the whole modulator on transistors at every corner, moret_front drawn and extracted, the model, the trim procedure and the datasheet) was read as netlists, logs and documents by reviewers who had no part in it, one on the circuits, one on the verification and one as a new user of the IP, with a few single-bench runs and one ``make modulator`` from a fresh clone. The plan's second revision was read by one more. Each case below was fixed in the second release, except where the last column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-20
     - The loop-delay error left out the summing node's lag, 0.20 to 0.37 ns, which every main-DAC step meets before the comparator. Counted, it read about -0.52 ns at tt and -0.87 ns at the ff_passives_high crossing, and retuning D could not fix both passives crossings, because D followed the transistors while the lag and the OTAs' excess delay follow the resistors and capacitors.
     - serious
     - ``dac_timing`` takes the lag from the summer's own bench at the same corner, with the real comparator as its load, and subtracts it. D is now a gate part of five inverters with MOS loads, which tracks the retiming latch and the DAC driver, and an RC part of two res_high_po and MIM sections, which tracks the passives.
     - The project row ``loop_delay_error`` with ``summer_lag_ns`` at every corner and both temperature ends. ``make crossed`` runs ``dac_timing`` at both passives crossings and both ends (design notes, Crossed corners).
   * - DR-21
     - The summer's vcm ties and test gates were pfets with sources on vcm and the test pins and n-wells at vdd. With vdd at 0 V and those pins up, vcm sourced 356 uA and the test pins 311 uA into vdd. An nfet-only test gate could not pass the tone's 1.4 V peak at ss_cold.
     - minor
     - The summer takes a vrefp pin. The test and tie pfets have their n-wells on it, and the enable inverter that drives their gates is supplied from it, so the gates stay off while vdd is down. The reset's ties to vcm have their n-wells at vrefp too. No other leaf cell has a p-device on vcm, a test pin, a reference or a virtual ground, except the DAC's, which were already at vrefp.
     - The summer bench with vdd at 0 V and the pins up prints each pin's current (project row ``summer_unpowered_current``, at most 10 uA), and a point with testp at 1.4 V and testn at 0.4 V prints the tone's gain against its small-signal weight (project row ``test_tone_gain``, within 0.5 %), both at every corner and both temperature ends.
   * - DR-22
     - ``make modulator`` ran 18 minutes silently from a fresh clone and then failed, because the python3 first on PATH has no matplotlib. It simulated the schematic front at code 14, so its figures could not be compared with the README's.
     - serious
     - The Makefile makes its own Python environment and builds the netlists, layout and extraction that the job needs. ``make modulator`` runs the sine bench at tt through ``signoff sim``, prints its progress once a minute and what it simulated, and gives each figure beside the datasheet row that it matches.
     - A run from a fresh clone with an empty HOME, recorded in the README with its time and output; ``tests/test_modulator.py`` tests the summary.
   * - DR-23
     - The reading scales with the tester's tone level, so 5 % of tone error moves the picked code by one, more than the margin left after trim, and the datasheet gave no tolerance. The procedure opened every capture before scanning, so a garbled capture at a code that the scan never reaches rejected the die.
     - serious
     - The procedure opens a capture only when its scan reaches that code. A model study of the whole scan gives the picked code against the tone's level, DC level and frequency, and the datasheet states the tolerances that keep the worst trimmed error at its value with an exact stimulus: tone level within 1 %, source impedance included.
     - ``tests/test_trim.py`` passes a garbled and a missing capture at codes the scan does not reach, and fails the die once the scan reaches the garbled one. ``make trim-study`` (design notes, Tester's tolerances on the test tone).
   * - DR-24
     - A reset released at a fixed delay after the supply could not fit every corner: the window between the common modes settling and the latest release that keeps the locked start-up row is four or five periods wide at sf, and a supply detector's trip moves by 58 to 99 ns between ramps.
     - serious
     - ``moret_reset`` holds both integrators' states at zero and their virtual grounds at vcm from power-up. Its count releases them two or three clock periods after both common-mode senses enter a band of about 20 mV around vcm, whose edges come from a resistor ratio of the references, and a timeout releases them after about 64 periods in any case.
     - ``startup`` at every corner, both temperature ends and both ramps, and at ss, 1.89 V, -40 C, prints the release time and fails unless the reset releases exactly once (project rows ``startup_states`` and ``startup_states_high_supply``, locked row ``startup``). The ``reset`` and ``reset_switches`` benches hold the timeout, band edges (also with mismatch), off capacitance and leakage, released power and charge injection in project rows. ``make crossed`` runs ``startup`` at every crossing.
   * - DR-25
     - Benches that start with the supply up never clear the reset's timer, so its state would be whatever the operating point gives, and a late release holds dout alternating through the DC transfer's window. In the first cut of the reset the loop benches' operating point fell back to source stepping, which cleared the latch, so the loop rows measured the integrator with its reset switches on.
     - serious
     - The release latch is set-only. The whole-modulator fixture presets it released with ``.ic`` and saves and measures it at t = 0. The latch's state is a pin of ``moret_reset``, which the loop fixture and the off-switch bench pull released through 1 kohm, and the loop benches void their figures when it reads held.
     - ``dc_transfer`` prints ``reset_released_t0``; ``loop1`` and ``loop2`` print ``reset_rel_v``; ``startup`` counts the releases.
   * - DR-26
     - CI took 4071 s and 379 printed CPU-minutes on the review's machine, twice the developers' figure, and the CPU script left out the planted faults' reruns. A second analog configuration for the drawn second integrator would add another twelve trim runs.
     - serious
     - The CPU script prints every bench's runs, every planted fault's rerun and the total. The test-path fault is caught by a row on the summer's test weight, a model parameter, in place of twelve trim reruns; the DC transfer's mismatch samples build no model; the benches that need only the code search it with about half the AC runs; the start-up runs stop 60 periods after the ramp. The drawn loop filter will have one analog configuration.
     - ``.ci/run`` prints the CPU times (``.ci/cpu_times.py``, ``tests/test_cpu_times.py``), and the README records the total and the side-by-side ratios of the cut benches. Not met yet: the CI run on commit b2784e4 printed 218.6 CPU-minutes with the faults, above the first release's 188, because the start-up reset makes every whole-modulator transient 1.36 times longer; it stands in ``signoff/pending``.
   * - DR-27
     - The model's summer weights, comparator offset, DAC levels and OTA gain came from decks whose devices are listed in another order, so a mismatch seed draws them apart from the judged die. Both integrators took one OTA gain and limit, from a deck that loaded it with a 1 um R_2. Nothing tested that a failed measure fails its run. The sine bench used a fixed code.
     - minor
     - Each integrator takes its OTA's gain and output limit from a sweep with its own next stage as drawn (R_2 of 1.41 um for the first, the summer's R_a for the second). The README says which model parameters are the judged die's under a mismatch seed. The sine bench picks its code from a block run at its corner and prints it.
     - ``tests/test_ngspice.py`` runs a deck with a failed measure and expects the run to fail. The model's parameter lines in ``dc_transfer``, ``trim`` and ``sndr`` print ``gain1``, ``gain2``, ``limit1_v`` and ``limit2_v``. ``sine`` prints ``code``. ``make crossed`` was rerun on the new tree.
   * - DR-28
     - A receiver designer finds no clock-jitter tolerance, dynamic range, signal transfer or alias rejection, clock-to-dout timing, power at every corner or supply rejection in the datasheet, and the model has no pins.
     - serious
     - The datasheet gives the power at every corner and dout's timing against clk from benches that print them. Jitter, the signal transfer and a pin-level model come with the calibration mode.
     - Rows ``power_every_corner``, ``clk_to_dout_rise`` and ``clk_to_dout_fall``, printed at every corner. The rest is not built yet.
   * - DR-29
     - MORET is called a hard macro, but only moret_front is drawn, and the leaf schematics other than the new clock and reset are grids of labels without wires.
     - serious
     - Drawing order: moret_int2 next, then the quantizer, clock, summer, bias and reset, and the macro with its pins, a LEF abstract and a top-level symbol; the OTA and quantizer schematics are redrawn with wires on their signal paths.
     - Not built in this release; the next step draws moret_int2.
   * - DR-30
     - The states' start-up figure timed the idle pattern as well as overload. Its worst value in the review's run, 1054.85 ns at ss_cold, 85 C, came from a loop whose states never left +-0.3 V, read against a range set by the last 48 cycles.
     - serious
     - One band for both differential states at every corner, +-0.65 V: at zero input the idle pattern reaches 0.47 V on transistors and the model's states 0.45 V, and the band leaves about 1.4 times that inside the OTA's linear range of +-0.8 V differential, so a clean start reads zero and a ring-down of 1 to 1.8 V cannot pass.
     - ``startup`` prints ``state_band_v`` and each state's peak after release; ``tests/test_modulator.py`` tests the band rule.
   * - Power-up order
     - Start-up figures hold only with references, vcm and ibias up before vdd; ramped with vdd, the reset releases later.
     - minor
     - Datasheet states that power-up order; start-up rows say references first.
     - Found after the second release; documents only.
