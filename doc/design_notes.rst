Design notes
============

Each entry gives a failure met while the circuit and its layout were built, its cause and its fix. Attempts at a missed limit of the specification are recorded at the end, one line each, with the change, the figure and the run that made it.

Loop filter and integrators
---------------------------

Stuck operating point in the loop and integrator benches
   An inductor from each OTA output back to its input carried the output common mode into the virtual ground and gave a second stable state with both outputs near 0 V. The DC fixture now feeds back only the output difference (a controlled source into 100 H), so the common mode is left to the CMFB.

In-phase AC drive in the integrator block run
   ``ac -0.5`` on the negative input source is read as a magnitude, so both inputs moved together and the integrators saw no differential signal. The negative side is now driven with a phase of 180 degrees.

Start-up transient of the whole modulator
   With only the integrator outputs set by ``.ic``, the operating point left the virtual grounds where the resistor currents balance (0.78 V or 1.28 V) and the first 10 to 30 cycles were a recovery. The virtual grounds are now set to vcm as well, and the loop converts from the fifth cycle on.

Power from a measure of a product
   A ``.meas`` of ``par('v*i')`` reads a vector that ``.save`` does not keep, so it failed. The benches measure each source's mean current and form the power in Python.

OTA
---

DC gain of 48 dB in the first cut
   pfet_01v8 at L = 0.15 um has an Early voltage of about 0.7 V and R_2 loads the output. The first-stage loads are cascoded and the second stage uses L = 0.35 um. The loaded gain is now 62 to 63 dB.

Stuck state with the outputs at vdd
   The load cascode was too small to pass the tail current at its Vsg. It was widened (2.5 uA/um) and its bias diode made denser.

Output common mode 30 to 50 mV off
   Mirror copies sat at other drain voltages than their reference diodes. The reference mirrors got cascodes with their gates at vcm and the pfet references low-voltage cascode replicas, so the common mode is now within 9 mV.

Mirror ratios off by up to 20 %
   The kit models bin on total width, so a small reference and a large copy used different bins. Every copy is built of 4 um fingers, 8 um at least.

Stuck state with the CMFB off
   It exists whenever the fixed part of the first-stage load exceeds half the tail current. The fixed share is held at about 76 %.

Common-mode loop phase dip between 3 and 10 MHz
   The output common mode coupled through the sinks' Cgd into the shared bias gate line (about 3.5 pF) and back through the tail. The sinks now have their own gate line behind 50 kohm, and the CMFB phase margin rose from 48 to 65 degrees.

Phase margin collapse at code 31, ss, -40 C
   A larger nulling resistor makes gm1 (R_z - 1/gm5) exceed 1 when the output load is light, the loop gain flattens and the crossover moves to 500 MHz. R_z is held at 822 ohm, which is why the 125 MHz target of the plan is missed (see below).

Offset of 1.6 mV sigma
   Half came from the CMFB-controlled loads. The input pair is 160/0.5, the fixed loads use L = 4 um and the controlled loads 8/1 at 20 uA, for 0.82 mV sigma over 60 samples at tt.

Start-up from a fast supply ramp (DR-15)
   With vdd ramped in 20 ns at ss_cold and -40 C, the common modes took 797 ns to settle in the start-up bench of the time. Three bias lines were slow, not one. nb6 charged through its 50 kohm isolation resistor, ib was charged by 10 uA alone, and vbp, the gate line of the first-stage loads (3.5 pF), was pulled up with the supply by its own gate capacitance while only 10 uA pulled it back, so the loads stayed off. Once the common mode came back from vdd, the integrating capacitors dragged the virtual grounds below about 0.65 V, where the input pair's tail collapses, and the loop stayed in overload for another 300 to 600 ns. While cms sits high, MSI now charges ib from vdd and MSB ties nb6 to ib across the 50 kohm, and MCV (3.3 pF of lvt gate) holds vbp. In normal operation cms is near vcm, both switches are off and the isolation is as before. Three other repairs were rejected. A cms-gated switch from vbp to ib held vbp above its value at ss (0.73 V against 0.66 V), so the loads stayed weak, and one variant latched. A pfet pull-down on vbp gated by ib leaked at ff_hot and moved the output common mode by -29 mV. A detector on ib rose only after the ramp, and with a stronger pull-up it stayed on at ff and moved the operating point by -50 mV.

Crossover with the drawn bank
   With the drawn MIM array, bank switches and resistors in place of the schematic's, the first integrator's loop crossed over at 102.0 MHz at ss_cold, 85 C, code 0 (111.25 MHz on the schematic), and at 97.5 MHz with the drawn OTA as well, against 100 MHz. The phase margin at ff_hot, 85 C fell to 56.3 deg. The array puts about 300 fF of wiring on each virtual ground and 480 fF on each output, mostly bottom plates and switch junctions, and the drawn OTA takes another 5 %. The second stage was raised from 280 to 390 uA a side (M5 250/0.35 in 50 fingers, M6 284/1 in 71), with the Miller capacitor unchanged, which costs about 0.8 mW. Scaled by 1.25 it gave 114.2 MHz and 61.9 deg with the drawn array, and by 1.5 124.9 MHz but 68.3 deg at code 31, ss_cold, -40 C. A 23 um Miller capacitor with each of them left 55.5 to 57.8 deg at ff_hot, 85 C. With the factor 1.4 and the whole front drawn and extracted, the loop crosses over at 114.5 MHz at ss_cold, 85 C and keeps 62.2 deg at ff_hot, 85 C.

Latched low in the OTA's start-up stand-in
   After the start-up repair the OTA's own start-up bench (``ota_startup``) ended with both outputs at 20 mV at every corner. Its stand-in integrator had 30 kohm from each output back to its own virtual ground, so when the outputs came back from vdd and undershot, the virtual grounds followed them to 0.46 V, where the input pair has no tail headroom, xp and xn rose to vdd and the outputs stayed low. This is the second state that the loop benches already avoid, and a real integrator has no such path, because its virtual grounds see the output common mode only through C1 and sit between its input and DAC levels. The stand-in now returns only the output difference through the 30 kohm (from a controlled source at vcm), and the OTA settles, to 3.6 mV of vcm at tt. The whole-modulator ``startup`` bench, which has no stand-in, is the row.

Bank and summer
---------------

Bank switch size
   At ss, -40 C and 1.71 V an lvt switch with its source at 0.9 V has little overdrive. Holding R_on C_bit at 0.005 T takes a 288 um switch for bit 4, which puts 0.26 to 1.14 pF of channel and junction capacitance on the virtual ground. It lowers the feedback factor, and ``loop1`` and ``loop2`` carry it at codes 0 and 31.

Test and tie gates of the summer
   Standard nfet and pfet gates barely conduct at 0.9 V at ss, -40 C. They are lvt devices.

Summing-node time constant
   With one-piece resistors the poly capacitance put 0.62 ns on the summing node at ss_cold. The long resistors are split into 18 kohm segments, and all summer resistors are 0.69 um wide, which gives 0.37 ns at ss, 85 C. The weights are unchanged, because every summer resistor has the same width.

Bank bits in halves
   In the MIM array each binary bit is spread over the array, and a single switch per bit would need a switch-node wire about 96 um long. Bits 2 to 4 are therefore two halves, each with its own switch, tie and switch node under its own column. At ss_cold and -40 C the largest bit's R_on times C moves from 64.54 to 64.61 ps and the code-31 virtual-ground load from 1110 to 1126 fF.

MIM capacitance in the extraction
   Magic counts the metal4 over the metal3 bottom plate inside every MIM unit as wiring capacitance on top of the device, 3.3 fF on a 69 fF unit (4.8 %). The extracted integrators therefore read about 4.8 % more capacitance than the schematic, which moves the trim code by about two. In the OTA the kit's ``ccov 10`` keeps the top-plate contact off most of the Miller and sense capacitors, which cut the outp to zp coupling from 55 to 9 fF.

Simulator behaviour
   Without ``set ngbehavior=hsa`` ngspice ignores the m = 0.5 of the kit's resistor parasitic capacitors, which doubles them, and reads the OTA's crossover about 7 % low. signoff and ``moret.ngspice`` both set it.

Bank range at the slow corner
   With the plan's 32 fixed units (the bank spanning 0.727 to 1.432 of the design capacitance), the trim at 27 C of the ss die found no crossing: code 0 read -33.232 dB against the target of -33.249 dB (``signoff sim signoff/moret.toml sndr --corner ss_cold`` on the tree of commit 5909882, 2026-12-20). The die's RC at 27 C, the OTAs' gain loss and the extraction's coupling across C1 (see the next entry) left it needing 0.71 of the design capacitance. C_fix is now 28 units a side in both integrators, so the bank spans 0.636 to 1.341 and the nominal code is 16. The freed units are shorted spares at the ends of four C_fix columns, point-symmetric about the array's centre. The procedure then picks code 3 at ss, 12 at tt and 26 at ff (sndr runs at ss_cold and ff_hot, and the trim run at tt, on the tree of commit 188858f).

Integrators 5 % apart
   One code serves both integrators (DR-12), but at tt the extracted first integrator read -7.4 % of its design unity-gain frequency at the nominal code and the schematic second -2.6 %. The procedure centres their product, so one integrator was left 4.2 % off at one mismatch seed (``signoff sim signoff/moret.toml trim --corner tt``, tree of commit 5909882: -0.72 and +4.16 % at code 11). The extraction puts 129 to 138 fF from each virtual ground to the far output of the first integrator, most of it the MIM count of the entry above, and about 37 fF from each switch node of bit 4 and 15 fF from those of bit 3 to the outputs, which add across C1 when the bit is on. That is about 6 % of C1 at the nominal code. The second integrator's schematic carried none of it. Its estimated wire loads now carry 180 fF across C2 on each side, as the drawn twin shows, until it is drawn. At tt the two integrators then read -7.7 and -8.1 % before trim and +1.8 and +0.3 % after, at all four seeds within 0.3 % (tree of commit 188858f).

Summer wells at vdd (DR-21)
   The vcm ties and test gates are lvt pfets with their sources on vcm and the test pins. With their n-wells at vdd, a supply at 0 V while vcm and the test pins are driven forward-biases the wells: vcm sourced 356 uA and the test pins 311 uA into vdd at tt, which back-powers the macro and can trigger latch-up. The wells of the four pfets now go to a new vrefp pin of moret_summer. The enable inverter is supplied from vrefp as well, so enb holds the test gates off while vdd is down; on vdd it would fall to 0 V and join the test pins to vcm through both gates. Its high level of 1.4 V leaves the vcm tie's nfet little overdrive, and the tie reads 725 ohm at ss_cold, -40 C (0.46 % of R_t) against 411 ohm before. That moves the weights with the test path off by at most 0.015 %. The summer bench now runs a copy with vdd at 0 V, vcm at 0.9 V, testp at 1.4 V, testn at 0.4 V and vrefp at 1.4 V. Nothing in the summer is on vdd any more, so its vdd pin carries no current, and every other pin carries at most 1.98 uA (testp into vcm through the test gate held at Vgs = 0, ff_hot, 85 C). An nfet-only gate was not an option, because it would pass the tone's 1.4 V peak with 0.31 V of gate drive at ss_cold. The bench reads the tone's gain at both peaks of its 0.4 to 1.4 V swing against its small-signal weight w_test, and the two agree within 0.15 % at every corner and temperature end (+0.148 % at ss_cold, -40 C). Run: ``signoff sim signoff/moret.toml summer capbank retime quantizer timing_offset --corner tt,ss_cold,ff_hot -j 2`` on 2026-12-20, on the circuit of commit 92d98f5.

Comparator load of the summing node
   The summer bench loaded each summing node with a 3 x 3 um MIM capacitor as a stand-in for the comparator. It now carries the quantizer itself, held in reset as the StrongARM is through the half period before each sample, and the 10 fF wires that moret puts on sump and sumn. The time constant reads 0.191 to 0.310 ns over the corners and temperature ends, against 0.185 to 0.369 ns with the stand-in, and is the lag that dac_timing takes into the loop-delay error (same run).

Quantizer, clock and DAC
------------------------

Hysteresis of the comparator
   With the NAND latch directly on the StrongARM outputs, the state-dependent load gave more than 1 mV of hysteresis and a wrong decision at -1 mV. Each StrongARM output now drives two inverters, so its load is the same in every state.

Slow decision with the wire load
   20 fF on q raised the decision time at ss_cold to 0.97 ns. The NAND gates were widened to 2/2 um, which gives 0.76 ns for 1 mV.

Comparator offset
   A 4/0.15 input pair put two of four samples beyond 6 mV. An 8/0.3 pair gives about 3.4 mV sigma over six samples at tt, which the loop shapes away.

Retiming latch running through
   On some bits of a 300-cycle run the retiming latch's r changed at the falling clock edge and rb at the next rising edge, so both main DAC outputs sat at one level for half a period and that bit's charge was lost. DC transfer runs that differed only by 0.5 mV in an initial state then spread over 1.5 % FS. The latch was two transmission-gate flip-flops (q to r, qb to rb) on a local clock pair from minimum inverters. Resolved on a 20 ps step their clocks overlap by 50 to 75 ps and nothing runs through, but on the whole-modulator bench's 0.5 ns step a retried step across the falling edge let the master settle before the slave closed, and a block bench at that step showed 1 to 7 faults in 160 periods at tt, ss_cold 85 C, ff_hot 85 C, sf and fs. A first repair with one flip-flop and two gate delays of non-overlap still failed at ff_hot and sf. The latch is now one flip-flop whose slave gives both r and rb, and its master is clocked through a NOR of clkr and a copy of the slave clock delayed by four long-channel inverters, so the master opens 1.6 to 3.0 ns after the slave has closed. ``retime`` counts the faulty periods and the row ``retime_faults`` holds them at 0. The new latch's clock-to-output delay is 0.04 to 0.09 ns shorter, which took the loop-delay error to +0.373 ns at ss_cold, -40 C, and the delay line's MOS loads were cut from 5.6 to 5.3 um, for D of 1.83 ns at tt.

Spread of the delay D
   A first delay chain of minimum inverters with MIM loads spread by 0.70 to 1.57 times over the corners, which gave loop-delay errors of -0.47 and +0.87 ns. n1/p2 inverters loaded by MOS gate capacitors track the retiming latch and the DAC drivers, and the error was -0.24 to +0.28 ns at every corner and temperature, with D of 1.92 ns at tt. The delay is now set against each integrator's measured excess delay (see below).

Loop-delay error from measured excess delays (DR-17)
   The first cut set D against an assumed 1.3 ns of OTA excess delay. Each integrator's excess delay is now read from the phase of its response at 10 MHz (a point of the code sweep, at the code that the bench uses), and the two are weighted as the comparator sees them: the main DAC reaches x2 through both integrators with weight k1 k2 = 1 and through the second alone with weight k3 = 2.5, which are the coefficients of the z^-2 residue that each path leaves. In the CI run of 2026-12-20 on commit 6deb6b1 the first integrator's excess delay lies between 0.93 and 1.48 ns, the second's between 0.78 and 1.21 ns, and the weighted figure between 1.05 ns (ff_hot, -40 C) and 1.63 ns (ss_cold, 85 C). The error is -0.28 to +0.27 ns at the locked corners.

DAC level error
   Output devices of 20 and 8 um dropped the levels by 9 and 5 mV, a 1.4 % gain error. At 100 and 40 um the drops are 1.7 and 1.0 mV.

Floating DAC output
   Strongly skewed gate drivers (break before make) left the output floating, and gate coupling lifted mainn to 1.72 V. The skew is mild.

Reference glitch
   Each main DAC transition puts a 26 to 46 mV spike on the 10 ohm reference sources, from the output charge and gate coupling. The settled droop stays under 0.5 mV, and the whole-modulator benches carry the same sources, so the DC transfer includes the glitch.

Clock sources in the block benches
   A pulse source at this period with 5 ps steps stopped ngspice with "timestep too small" at an edge. The block benches drive the clock from a tanh source with 100 ps edges through 50 ohm.

Device names that differ only in case
   ngspice ignores case, so MPSa and MPsa collided. They were renamed.

Summing-node lag in the loop-delay error (DR-20)
   The loop-delay error left out the summing node, which every main DAC step passes before the comparator. With its lag the old delay line read -0.52 ns at tt, 85 C, and -0.90 ns at ff_passives_high, 85 C, while ss_passives_low, -40 C read +0.30 ns and left D little room to grow (``signoff sim`` of dac_timing and summer at the three corners and both passives crossings, 2026-12-20, tree of commit 96bb705, with the summer's lag of that tree). D was a chain of MOS-loaded inverters, which follows the transistors, whereas the lag and most of the integrators' excess delay follow the resistors and capacitors, so no single retune of D met both passives crossings. ``dac_timing`` now takes the lag from the summer bench at the same corner and prints it as ``summer_lag_ns``. The summing node of the DAC bench is fed from a fixed source and drives no comparator, so it cannot give that lag.

Delay line with an RC part (DR-20)
   D is now five n1/p2 inverters with 4.4/1 MOS loads (the gate part, about 1.4 ns at tt), then two sections of one summer resistor segment (0.69 x 37.1 um of res_high_po) into a 2.2 x 2.2 um MIM capacitor, driven by p6/n3 inverters (the RC part, about 0.6 ns at tt). The two sections see opposite edges, so a skewed inverter threshold at sf or fs cancels to first order. A study of candidate lines over the five corners and both temperature ends showed the limit of this scheme. The main path rises by 0.35 to 0.40 ns from -40 C to 85 C at every corner, from the OTAs' gain-bandwidth at fixed bias, and varies little with process, while a gate delay follows process and supply and an RC delay twice as strongly follows the passives. The best mix leaves about +-0.3 ns, and the sizes were picked to centre the error. It reads -0.397 ns (ff_passives_high, 85 C) to +0.366 ns (ss_cold, -40 C):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Temperature (C)
        - D (ns)
        - Summer lag (ns)
        - Excess delay (ns)
        - Error (ns)
      * - tt
        - -40 / 85
        - 2.037 / 2.077
        - 0.240 / 0.256
        - 1.176 / 1.510
        - +0.040 / -0.286
      * - ss_cold
        - -40 / 85
        - 2.682 / 2.623
        - 0.291 / 0.310
        - 1.276 / 1.658
        - +0.366 / -0.090
      * - ff_hot
        - -40 / 85
        - 1.615 / 1.700
        - 0.192 / 0.206
        - 1.063 / 1.366
        - -0.102 / -0.366
      * - ff_passives_high
        - -40 / 85
        - 1.918 / 2.017
        - 0.299 / 0.320
        - 1.247 / 1.600
        - -0.091 / -0.397
      * - ss_passives_low
        - -40 / 85
        - 2.320 / 2.289
        - 0.186 / 0.198
        - 1.049 / 1.392
        - +0.337 / -0.046

   Runs: ``signoff sim signoff/moret.toml dac_timing --corner tt,ss_cold,ff_hot -j 2`` and ``signoff sim benches/crossed.toml dac_timing --corner ff_passives_high,ss_passives_low -j 2 -D run=dt1``, 2026-12-20, on the circuit of commit 32c70f6. The delay-line fault (MOS loads at 1.4 um in place of 4.4 um) shortens D from 2.037 to 1.354 ns at tt, -40 C and from 2.077 to 1.367 ns at 85 C, and the error reads -0.643 and -0.997 ns (``signoff sim`` of dac_timing at tt on a patched copy, same day). At the other crossings the error reads -0.299 to +0.135 ns (ss_high_supply, ff_low_supply, sf and fs at both temperature ends, ``python3 -m moret.crossed --bench dac_timing --bench summer --bench retime --jobs 1``, same day, circuit of commit 930b7fd), and the extracted front's ``dac_timing`` in moret_front.toml gives the same D and a settling time of at most 0.83 ns.

Retiming fault at ff_passives_high with the longer D
   With the new delay line the crossed run of ``retime`` read two faulty periods of 200 at ff_passives_high, 85 C, both in its pass at the whole-modulator step of 0.5 ns. The pass resolved at 20 ps read none, and every locked corner and the other five crossings read none. In both periods q had settled 2.8 ns after the previous edge and the master had taken it (mi at 1.89 V through its open phase), but in the one 0.5 ns step that crosses the next rising clk edge, where the master closes as the slave opens, the master came out in the opposite state, so r kept the old decision for a whole period. q was steady across that step. The flip is a wrong solution of the latch in a step that spans both clock moves, which the new timing of the StrongARM's own edges (D = 2.02 ns there) lets the step control land on. It is not mended. Runs: the crossed run above, and a copy of the bench that printed the faulty periods.

Clock to dout
   ``dac_timing`` prints dout's delay after the rising clk edge, 50 % to 50 %, with the 20 fF load of the bench: 0.383 to 0.616 ns for a rising dout and 0.364 to 0.576 ns for a falling one, from ff_hot, -40 C to ss_cold, 85 C (same runs). dout changes only at the rising clk edge.

Drawn first integrator
----------------------

Poly resistors extracted as generic poly
   A block driver that ran Magic's DRC before writing the GDS lost the resistors' implant (86/20), and LVS saw res_generic_po. Every driver writes the GDS first.

Shorts between blocks
   LVS of the assembled front found three. The virtual-ground jogs in the channel were stacked the wrong way round, so vgp's riser crossed vgn's jog. The direct DAC outputs changed layer on the DAC's own metal3 at its edge, which is vrefp. The OTA input runs to gp and gn crossed. The jogs are reordered, the layer change sits below the DAC and the input tracks are swapped. Inside the OTA a vss strap had landed on the ib via at the end of its row, and was moved to another source stripe.

Latch-up distance
   The cascode row, the middle of the input quad and the middle of the decoupling capacitor were more than 15 um from a tap. An n-tap row, a p-tap ring around the quad and tap strips around the capacitor were added, and a tap strip over each sink after the second stage grew.

Crossover lost to the OTA layout
   The first drawn OTA lost 7 % of crossover, mostly on outp and xp. Metal1 on the source and drain stripes of each finger faced its neighbour over the full finger, and the Miller capacitors' top-plate contact covered the plate. Source and drain metal1 are now on opposite halves of each finger, the capacitors use ``ccov 10`` and the input lines are 3 um apart, which leaves 5 %. What remains is mostly gate to local-interconnect coupling inside the input pair and the output devices.

A transistor for every finger
   signoff's extraction gives a device for every finger, 707 transistors where the schematic has 129, and a ``dac_timing`` run took 9 CPU-minutes in place of 2.2. The simulated netlist (``moret.extraction``) merges every set of parallel fingers into one device of nf fingers, with their widths, diffusion areas and perimeters added, and keeps every extracted capacitor. signoff's pex check matches it against the schematic. The loop-delay error at tt, -40 C read 0.1446 ns with the fingers apart and 0.1447 ns merged.

Simulation time
---------------

Every transient ran twice
   In batch mode ngspice runs the deck's ``.tran`` line again after a control block that calls ``run`` unless the block ends with ``quit``. Every whole-modulator run since the first cut had simulated its record twice, and acct printed the sum. The decks and the Python runs now quit.

Clock edges left to the step control
   A tanh clock source with the same 100 ps edges, in place of the pulse source and its two breakpoints an edge, took a quarter off a 40-cycle run (44.5 to 33.6 s of analysis). It also let the solver cross clock edges in steps of up to 0.4 ns, so latches settled on a retried step. Four 300-cycle runs of the DC transfer at 0.5 FS at tt, which differ only in the first integrator's initial state (0, -0.5, +0.5 and +1.0 mV), read -0.037 to +0.220 % FS with the tanh source and +0.061 to +0.073 % FS with the pulse source, where an ideal loop moves by 0.02 % FS. The whole-modulator bench keeps the pulse source.

Operating points of the integrator sweep
   Each of the 32 codes of the integrators' AC sweep needed about 1250 Newton iterations to find its operating point. A nodeset of the integrator outputs and virtual grounds at vcm brings that to 93, and the sweep from 48 to 9 s of analysis, with the same unity-gain frequencies to 1e-7.

Device bypass
   ngspice's device bypass skips a transistor whose terminals moved less than the convergence tolerances since its last evaluation, which most of the trim logic and bias do. It takes about a fifth off a 300-cycle run (333 to 258 s of analysis at tt, four runs side by side), with the tolerances unchanged. Five DC transfer runs at 0.5 FS that differ only in the first integrator's initial state read +0.049 to +0.073 % FS with it and +0.061 to +0.073 % FS without, so the whole-modulator runs use it. A larger step limit (1 ns in place of 0.5 ns) saved only 4 % and is not used.

Where a 300-cycle run spends its time
   ngspice's acct report of one 300-cycle DC transfer run at tt, 0.5 FS, with the drawn front extracted, gives 117.2 s of transient analysis for 38,299 time points, of which 7,299 were rejected, and 164,830 Newton iterations, about 4.3 a point. Of the 117.2 s, 73.4 s go to loading the matrix (evaluating the devices), 22.3 s to factoring it, 6.5 s to solving it and 5.3 s to the truncation-error estimate. The accepted points (about 103 a period, median step 99 ps) cluster after the clock edges: 41 % lie in the 2.9 ns after each rising edge of clk, where the retiming latch and the main DAC switch and the StrongARM regenerates, and 37 % in the 2.9 ns after each falling edge; the rest of the period takes steps of up to the 0.5 ns limit. Where the rejected points fall was not read, as the run writes only accepted ones.

Against the landed bench
   On 2026-12-20 the landed bench (commit 5626e51, schematic front) and this one were run side by side on this machine, one core each, with ``signoff sim signoff/moret.toml dc_transfer --corner tt --at vin_fs=0.5 --samples 0 -j 1``. The landed one took 219.3 s of transient analysis (76,322 time points, 15,614 rejected, because its record ran twice) and 238 CPU-s for the whole bench. This one took 117.2 s of analysis and 136 CPU-s for the whole bench, as its ``cpu_s`` line prints (142 s for the command). That is 53 % of the landed transient and 57 % of the landed bench: short of a half by 3 points, with the heavier extracted front and the larger second stage included. With the schematic front (``--schematic``), run alone afterwards, the analysis took 132.2 s. The reading of the run is unchanged: +0.037 % FS here against +0.061 % FS landed, with another code (10 against 11) from the extracted front.

CPU time of a CI run
   ``.ci/cpu_times.py`` reads every run that signoff leaves in ``build/signoff/NAME/spec/BENCH/POINT``, and every planted fault's rerun, which signoff makes as a sign-off of the named row alone in ``build/signoff/NAME/faults/FAULT/run`` (its bench runs under ``spec`` there, its other checks' times in its ``report.json``, and the fault's build in ``build.log`` beside it). A command bench's run must print ``cpu_s``, the CPU time of its ngspice and model runs, and the script fails on one that prints none or no number. A deck that prints no ``cpu_s`` (loop1, loop2, capbank, summer, retime and the other block decks) is timed from the creation of its ``run.log`` to its last write, which bounds a one-thread run's CPU time from above; where the file system keeps no creation time, those runs are named as not counted. Fault builds and the checks other than spec (lock, DRC, LVS, extraction) are counted by their wall time too, and the total includes the faults' reruns.

Analysis time is not CPU time
   ngspice's ``Total analysis time`` follows the wall clock on this machine: a DC transfer sample run on 2026-12-20 printed 233.1 s of analysis against 223.1 CPU-s for its whole bench, which includes a 26 s sweep. The sine deck's ``cpu_s`` was that figure, so the landed sine times in the CI records are wall times of the transient. The command benches print ``cpu_s`` from the CPU time of their children, and the sine bench now does the same.

Model build in the mismatch samples
   Each of the eight mismatch runs of ``dc_transfer`` (four seeds at -0.5 and +0.5 FS at tt) built the die's model as the corner runs do, although only ``dc_transfer_mismatch`` is judged there, on the transistors' figure. The model's block runs (drives, noise, OTA, DAC timing, summer and comparator) take about 66 CPU-s at tt, and the sweep that picks the code 26 s. The bench now stops after the transistors' figures when ``SIGNOFF_SEED`` is set. Side by side on 2026-12-20, with ``signoff sim signoff/moret.toml dc_transfer --corner tt --at vin_fs=0.5 --samples 2 -j 1`` on the landed tree (commit 96bb705) and on this one, sample 1 took 305.4 and 206.4 CPU-s and sample 2 270.5 and 223.1 CPU-s, 0.75 of the landed time over both, with the same readings (-0.2441 and +0.2930 % FS, code 12). The nominal run printed every line of the landed one, model figures included, and only its CPU times differ.

The test-path fault on a short bench
   ``test_resistor_short`` was aimed at ``trim_ugf_int2``, so the faults check reran the trim bench 12 times (three corners, four seeds), about 16 CPU-minutes of the CI run of 2026-12-20. The slip moves one model parameter, the test path's weight at the summing node (``summer.w_test``, the model's ``weight_test``), which scales the tone that the procedure reads. The project row ``test_weight`` holds that weight within 2.5 % of 0.05748, the design's k1 k2 times the x2 weight. 5 % of tone level moves the picked code by one step, 2.3 % of unity-gain frequency, against the trim rows' 2 % of margin, so 2.5 % costs at most half a step. The summer bench reads 0.05744 at tt, 0.05738 at ss_cold and 0.05747 at ff_hot (27 C), at least 2.4 % inside either bound, and 0.06402, 0.06395 and 0.06406 with the patch applied, 8.7 % past the upper bound. One summer run at tt takes 0.4 s against 107.4 CPU-s for one trim run on the landed tree (2026-12-20, ``signoff sim signoff/moret.toml summer --corner tt --at temp=27 -j 1`` and ``trim --corner tt --samples 0 -j 1``), so the fault's rerun falls from about 1300 to about 1 CPU-s.

The sine bench's code
   The sine deck held code 12, the code that dc_transfer prints at tt. The bench is now a command bench that takes its code from the AC block run of both integrators at its corner, as dc_transfer does, prints it, and then runs the same record (64 settling and 1024 recorded cycles at -6 dBFS on bin 4, 250 kHz) with the power over the record. From a fresh clone on 2026-12-20 it picked code 12 and read +0.1026 % FS of amplitude error, 54.604 dB of SNDR and 3.978 mW, the datasheet's sine figures to the digit, and its 1088 bits equal those of the landed deck (commit 96bb705, ``signoff sim signoff/moret.toml sine --corner tt -j 1``, run the same day). The sweep adds 26 to 37 s to a bench of about 640 CPU-s; the landed deck's run took 612 s of wall time.

The main job from a fresh clone
   ``make modulator`` makes the Python environment (a venv of ``/usr/bin/python3`` with the system's packages, installing from PyPI what it lacks), the netlists, the layout and the extraction, and then runs the sine bench at tt through ``signoff sim``, so it simulates the extracted front exactly as CI does. It prints which step runs and the transient's CPU time once a minute. ``git clone -q /work/cicost /tmp/fresh && cd /tmp/fresh && HOME=$(mktemp -d) make modulator`` on 2026-12-20 (commit 8eb24a9, no ``../shared`` needed) took 11 min 58 s and 668 CPU-s and ended with the figures above and the spectrum in ``build/modulator/spectrum.png``.

Code search in the benches that need only the code
   Every whole-circuit bench picks its code from an AC run of both integrators, and a sweep of all 32 codes takes about 25 CPU-s at tt, almost all of it in the 32 operating points and AC analyses. The start-up, sine and loop-delay benches and the DC transfer's mismatch samples need only the code nearest design, so they sweep every fourth code and code 31, then the codes from two below to two above the pair between which the integrators' mean error changes sign, 14 to 16 codes in all. The benches that fit the model's bank to every code (the DC transfer's corner runs, trim and sndr) still sweep all 32. On the 57 sweeps of all 32 codes that lay on disk on 2026-12-20 (tt, ss_cold, ff_hot, both passives crossings, mismatch samples, codes 1 to 29 picked), the search picks the code of the full sweep every time. Side by side on one core at tt (header and cells of a trim run of commit 6d78ccd, two repeats), the full sweep took 23.2 and 27.1 CPU-s and the search 13.3 and 15.6 CPU-s, a ratio of 0.57.

Cost of the start-up reset in every transient
   The reset's 117 devices stay in every whole-modulator run, released. Their nodes still move by millivolts after the release (the clock input's gate, the window comparators' inputs on the common-mode senses, the count nodes through coupling), more than the device bypass lets pass, so every device is evaluated at every step. Side by side on one core each on 2026-12-20, the DC transfer's deck at tt, 0.5 FS (from ``signoff sim signoff/moret.toml dc_transfer``, commit 7f3606f) took 204.1 s of transient analysis with the reset and 150.6 s with its instance taken out of a copy of ``spice/moret.spice``, with 2709 against 2159 circuit equations and the same number of time points: 1.36 times. Setting the reset's devices' diffusion squares to zero in a copy took the equations to 2513 and saved nothing (186.4 against 184.3 s). The cost is paid for below, not by a change of the reset.

Shorter steps in the model's timing and comparator runs
   The model's block runs of the DAC's edges and of the comparator's threshold ran on steps of at most 10 and 20 ps, and took 31 and 29 CPU-s of each model build at tt. On steps of at most 20 and 40 ps they take 18.4 and 16.4 CPU-s. The delays moved by under 2 ps and the levels by under 3 uV (tt, -40 C, tree of commit e96146a), and the comparator's offset and hysteresis by under 0.2 uV on two mismatch samples at ss_cold (-5.000 and -0.714 mV, 1.838 and 1.833 mV; header and cells of a trim run of commit 6d78ccd, run side by side on one core each on 2026-12-20, 24.0 against 13.4 and 26.1 against 14.1 CPU-s). Every model build of the DC transfer's corner runs, trim and sndr has both runs, 36 builds in a CI run.

Crossed corners
---------------

``make crossed`` runs each block's bench once at the crossings that the locked corners leave out, with the drawn front extracted. Every row that runs at both temperature ends does so there too, so ss at 85 C and ff at -40 C come with the supply crossings. The crossings are ss at 1.89 V (ss_high_supply), ff at 1.71 V (ff_low_supply), sf and fs at 1.8 V, ff with resistors and capacitors high (ff_passives_high) and ss with them low (ss_passives_low). The table gives the worst figure of each row over both temperature ends, from three runs of ``python3 -m moret.crossed`` (the command behind ``make crossed``) of 2026-12-20 on the second release, one bench set each: loop1, loop2, quantizer, timing_offset and startup on commit 7ebefbf, capbank and the OTA benches on commit 17fdcad, whose circuits they share, and dac_timing, summer and retime on commit 930b7fd, the delay line and summer of this release before the reset was merged, which none of those three benches holds. The unity-gain frequency rows apply at every crossing here, though the specification sets them at the slow corner.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_high_supply
     - ff_low_supply
     - sf
     - fs
     - ff_passives_high
     - ss_passives_low
   * - ota_ugf_int1 (MHz)
     - 117.2
     - 119.2
     - 117.0
     - 117.7
     - 123.2
     - 113.9
   * - ota_pm_int1 (deg)
     - 68.7
     - 64.1
     - 67.1
     - 67.8
     - 67.7
     - 64.4
   * - cmfb_pm_int1 (deg)
     - 66.9
     - 59.3
     - 64.2
     - 62.2
     - 66.8
     - 59.6
   * - ota_ugf_int2 (MHz)
     - 138.6
     - 140.9
     - 138.3
     - 138.9
     - 146.7
     - 133.8
   * - ota_pm_int2 (deg)
     - 65.4
     - 67.6
     - 70.1
     - 71.1
     - 62.0
     - 67.8
   * - cmfb_pm_int2 (deg)
     - 71.1
     - 64.5
     - 68.8
     - 66.9
     - 70.9
     - 65.0
   * - dac_settle (ns)
     - 0.72
     - 0.63
     - 0.67
     - 0.68
     - 0.56
     - 0.82
   * - loop_delay_error (ns)
     - -0.216
     - -0.299
     - -0.269
     - -0.287
     - -0.397
     - +0.337
   * - dac_edge_mismatch (ps)
     - 0.91
     - 0.30
     - 0.61
     - 0.58
     - 0.36
     - 1.06
   * - reference droop, worse pin (mV)
     - 0.36
     - 0.47
     - 0.40
     - 0.40
     - 0.35
     - 0.48
   * - retime_faults
     - 0
     - 0
     - 0
     - 0
     - 2, missed
     - 0
   * - bank_switch_tau (ps)
     - 13.8
     - 14.0
     - 11.3
     - 18.1
     - 9.5
     - 48.3
   * - summer_tau (ns)
     - 0.310
     - 0.206
     - 0.257
     - 0.256
     - 0.320
     - 0.198
   * - startup (ns)
     - 451
     - 482
     - 523
     - 491
     - 631
     - 420
   * - startup_states (ns)
     - 8
     - 363
     - 38
     - 118
     - 0
     - 0
   * - reset release after the 20 ns ramp, -40 and 85 C (ns)
     - 253 to 407
     - 252 to 436
     - 218 to 465
     - 308 to 443
     - 402 to 558
     - 272 to 609
   * - reset release after the 500 ns ramp, -40 and 85 C (ns)
     - 257 to 333
     - 256 to 393
     - 362 to 439
     - 281 to 370
     - 376 to 422
     - 176 to 292

Every row is met at every crossing but one. The retiming latch reads 2 faulty periods of 200 at ff_passives_high, 85 C (see Retiming fault at ff_passives_high with the longer D); it stands in ``signoff/pending``. The loop-delay error, now with the summing node's lag, lies within -0.40 and +0.34 ns at the crossings, and the states' start-up, now held by the reset, is at most 363 ns (ff_low_supply, -40 C), so ``startup_states_sf_crossing`` has left the pending list. ``ota_dc``, ``ota_noise``, ``ota_startup``, ``quantizer`` and ``timing_offset`` have no rows; their figures are in the tables of the runs, and the OTA's stand-in settles at every crossing.

Model
-----

Parameters from block runs
   Each bench that runs the model collects its parameters at its own corner, temperature and seed (``moret.parameters``): the bank's time constants for the fixed part and each bit, fitted by least squares to the integrators' AC unity-gain frequencies at all 32 codes, so the OTAs' mean gain loss is inside them; the excess delays from the phase at 10 MHz (DR-17); the DAC path ratios and the virtual-ground offsets from an AC and an operating-point run of both integrators; the OTA's DC gain and output limit; the settled DAC levels and both DAC edges from the first two edges of the ``dac_timing`` deck; the summer's weights and time constant from its bench; the comparator's offset and hysteresis from a ramp of a third of its bench's length; and the integrators' input-referred noise from .noise at 100 kHz and 1 MHz, an estimate, because ngspice's devices are silent in a transient. These runs take about 50 CPU-s at a corner. The bank fit misses no code by more than 0.01 %.

DAC path ratio read 2.7 % high at ss_cold
   The first cut read R_in/R_d1 as the first integrator's response to the references over its response to the input, with the DAC node's AC taken as zero in the input's run. In that run the second integrator's output is some hundreds of volts of AC (its DC loop is open at 100 kHz), its virtual ground is far from virtual, and R_d2 carries 0.04 V to the DAC node. At ss_cold that made the ratio 1.027 and the model's DC transfer 1.2 % FS low against the transistors (``signoff sim signoff/moret.toml dc_transfer --corner ss_cold --samples 0``, 2026-12-20). The ratios are now solved from both runs with the DAC node's own voltage in each: 1.0000 and 0.4340 at every corner.

Test-tone reading on transistors (DR-19)
   ``make tracking`` ran on 2026-12-20 on commit d952ebf, whose circuit is that of the CI run on 7a6ee08. At tt, with the front extracted, the procedure picked code 12 on the die's model, and the whole modulator on transistors read the tone at codes 8, 12 and 16. Each record is 4096 periods after 64, with the tone on bin 97 (1.516 MHz) at twice the procedure's level and the procedure's DC input, so that the reading's spread over dither levels and tone phases is about 0.07 dB on the model, against 0.4 dB a code. The transistors read -34.720, -33.057 and -31.583 dB, and the model at the same codes and stimulus -35.001, -33.058 and -31.644 dB: 0.392 against 0.420 dB a code, and within 0.28 dB at each code (``build/tracking/table.md``). Each transistor record took about 63 CPU-minutes. The reading tracks the code on transistors as on the model, and the model's slope is 7 % steeper, so a die whose model is off by a reading of 0.1 dB would be trimmed about a quarter of a code away.

Tester's tolerances on the test tone (DR-23)
   The reading is the tone's level in the bitstream over the level the procedure assumes, so a tester whose tone is off in level moves every reading by the same number of dB and can move the picked code. ``python3 -m moret.trim_study``, the command behind ``make trim-study``, runs the procedure's whole scan on the model of each die of a trim bench run, once as specified and once for each change of the tester's stimulus alone: tone level from 0.90 to 1.10 times, DC level from 0 to 60 mV, and tone frequency up to half a bin off 1531 fs/2^16. On 2026-12-20 it was run on the six dies of ``signoff sim signoff/moret.toml trim --corner tt,ss_cold,ff_hot --samples 2`` (commit 6d78ccd). With the specified stimulus the worst trimmed error of either integrator is 1.96 % (ss_cold, seed 2, integrator 2). A tone level from 0.99 to 1.01 times moved one or two dies to the other code of their bracketing pair and left the worst at 1.96 %; 0.98 gave 2.35 %, 1.02 gave 4.57 % (ss_cold, seed 2, code 2 for 3, integrator 1) and 0.95 gave 4.73 %. The ss_cold dies are the sensitive ones, because a step of one code is 3.2 % there and their two integrators lie 3.2 % apart, so a die whose pick moves by one code leaves one integrator outside 4 %. Every DC level from 0 to 60 mV, the 46.7 mV whose idle tone falls on the test tone's bin included, and every frequency offset up to half a bin moved only dies that sit between two codes and left the worst at 1.96 %. The datasheet therefore asks for the tone's level within 1 %, source impedance included, and a tone locked to the clock.

Whole modulator
---------------

Start-up overload (DR-16)
   Both common modes settle in time at every locked corner and temperature end (row ``startup``), but the integrators' states do not. In the run ``signoff sim signoff/moret.toml startup`` of 2026-12-20 (all three corners, both ends, and ss at 1.89 V), which the CI run of the same day on commit 6deb6b1 repeats to the digit, the states come back inside their settled range 470.6 ns after the supply settles at tt, 85 C, 604.0 ns at ss_cold, -40 C and 68.8 ns at ss_cold, 85 C, but 720.3 ns at ff_hot, -40 C and 689.7 ns at ff_hot, 85 C (both after the 20 ns ramp), 690.2 ns at ss_cold, 1.89 V, -40 C, and at tt, -40 C not within the 2 us run (845 ns read against the last 32 cycles, after the 500 ns ramp), against 687.5 ns.

   The cause is one sequence at every corner. While the supply rises, the OTAs' outputs follow it up to about 1.4 V, because the first stage is starved and M5 is on. When the bias and the CMFB take hold, the outputs fall by about 0.5 V in a few tens of ns, and the integrating capacitors pull the virtual grounds with them to 0.5 to 0.6 V. There the lvt input pair has no tail headroom (tail node below 30 mV), xp and xn go to vdd, M5 turns off and M6 pulls both outputs to a few mV. The CMFB then has no authority, because it steers only the first-stage loads. The state holds for about 100 ns, until R_in and R_d1 (15 kohm in common mode, 45 ns with C1) bring the virtual grounds back. The two sides leave it at different times, so each integrator comes out with a differential state of 1 to 1.8 V, far beyond the +-0.4 V a side of its linear range. From there the second-order loop rings down in a large, slowly damped cycle of about 26 periods, for 25 to 40 periods, as the one-bit loop does from any overload: a short sampled simulation of the ideal loop with x2 clipping at 25 units, run outside the project on 2026-12-20 (the project's model comes in the next step), needed 19 to 47 periods from states of that size.

   Three changes were tried on copies of the start-up deck, with the change in a copy of ``spice/moret.spice``; none is in the design. Each attempt is listed at the end.

   After the bank change of commit 188858f the ends that miss moved, as a ring-down from a chaotic start does. In the CI run of 2026-12-20 on commit 7a6ee08 the states need 1054.9 ns at ss_cold, 85 C (20 ns ramp), 714.1 ns at tt, -40 C (500 ns ramp) and 689.9 ns at ff_hot, 85 C (20 ns ramp), and meet the row at ff_hot, -40 C (628.2 ns), ss_cold, -40 C (656.3 ns), tt, 85 C (497.4 ns) and at ss, 1.89 V, -40 C (643.2 ns), where they missed before.

States' settled band (DR-30)
   The states' row first took each state's settled range from its span over the last 48 cycles. That read an idle-pattern change as a late start: 1054.85 ns at ss_cold, 85 C after the 20 ns ramp, from a loop whose states never left +-0.3 V (the review's CI run). The row now uses one band for both differential states at every corner. It was first +-0.4 V, half the OTA's linear range of +-0.8 V differential, from idle patterns that peaked at about 0.3 V. With the delay line of this release the idle pattern at ss_cold, -40 C reaches 0.47 V after the reset's release, and that band read 744.95 ns there in the CI run of 2026-12-20 on commit e2eacb4, from a loop that never overloaded (both states at most 0.47 V from the release on, read from the run's waveforms). At zero input the model's states peak at 0.37 V (x1) and 0.45 V (x2) at the locked corners in the same run (``model_x1_peak_v`` and ``model_x2_peak_v`` of ``dc_transfer``). The band is now +-0.65 V, about 1.4 times the larger of those peaks, inside the OTA's linear range, and well below the 1 to 1.8 V of a start-up ring-down, so a start that never overloads reads zero. Read that way, the same waveforms give 0 ns at every point of that run. The figure is the last time either state lies outside the band, less the ramp, and a state outside the band at the end of the run fails the run. The bench prints the band and each state's peak after settling (``x1_peak_ramp20_v`` and the like).

Start-up reset (DR-24, DR-25)
   ``moret_reset`` holds both integrators from power-up until both common modes have settled. Its switches short each integrator's outputs (n 20/0.5 and p 10/0.5, about 150 ohm) and tie each virtual ground to vcm (n lvt 2/0.15 and p lvt 0.42/0.35, the p-devices' n-wells at vrefp). The p half of each tie conducts from vdd = 0, because vcm is up before the supply. A supply-good node (a divider of 4 x 229 kohm into an nfet, with a weak lvt pull-up and 20 fF to vdd) keeps the count, the timeout and the latch cleared while vdd is low and until the cell's bias is up. Four comparators with an lvt pair of 8/2 each, whose offset source is an eighth of the tail, form a window of about +-9 to +-17 mV around vcm on both common-mode senses (``cms1``, ``cms2``). Each comparator reads high only while its edge of the window is met, so an unbiased comparator reads out of band. A switched-capacitor count (Ck/Cs = 2.6) crosses its inverter's threshold on the second or third clk period in band and is emptied whenever the band is left. A second one (Cb/Cs = 120) trips after about 64 periods in any case. Either sets a NOR latch that only the supply-good node clears. Released, the latch stops the cell's clock and the comparators' tails. The cell has 110 devices and no pin is added to moret.

   Benches that start with the supply up preset the latch released (``.ic`` in ``benches/modulator_bench.spice``) and print its state at t = 0 as ``reset_rel_t0_v``. The start-up bench, whose supply starts at zero, starts held, prints ``release_ramp20_ns``, ``release_ramp500_ns`` and the number of releases after each ramp, and fails before any figure when the reset did not release exactly once. It runs for the ramp plus 60 periods, the 44 of the rows and 16 more in which a state still ringing beyond the band would show (the ring-down cycle is about 26 periods).

   The block bench ``reset`` ramps the cell's supply in 20 and 500 ns with common-mode senses that fall and settle 3 mV above vcm 300 and 350 ns after the ramp, and holds one sense 50 mV off for the timeout. ``reset_switches`` reads the off switches and sweeps a sense past vcm with the cell held. In ``signoff sim signoff/moret.toml reset reset_switches -j 2`` of 2026-12-20 (tree of commit e8dc161, ff_hot rerun after the off-switch instance was started released by nodeset), at every corner and both temperature ends:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Budget
        - Result
      * - Releases after each ramp, held at the ramp's end
        - 1
        - 1 everywhere
      * - Release after the senses settle (350 ns)
        -
        - 359 to 412 ns
      * - Timeout
        - about 64 periods
        - 63.1 to 65.9 periods
      * - Capacitance of an off tie on its virtual ground
        - at most 5 fF
        - 1.36 to 1.63 fF
      * - Off leakage, tie with 50 mV, state switch with 0.8 V
        - at most 1 nA
        - 1.4 pA and 4.8 pA (ff_hot, 85 C)
      * - Power once released
        - at most 20 uW
        - 7.7 to 18.8 uW (ff_hot, -40 C)
      * - Step of a virtual ground at release, 3 pF load
        - under 1 mV
        - 0.08 to 0.55 mV, 0 differential
      * - Farther band edge from vcm
        - at most 25 mV
        - 9.5 to 17.5 mV; 18.5 mV with mismatch (ff_hot, 4 seeds), 14.8 mV (tt, 4 seeds)

Reset released twice at 85 C
   In the first cut the latch released for a few ns during a 20 ns ramp at tt, 85 C, then the supply-good node cleared it, and the states were held again until the real release: two releases (``signoff sim signoff/moret.toml startup --corner tt``, 2026-12-20, first cut of the cell before commit bc62c75). The supply-good node lagged the fast ramp, and the two long inverters behind the count and the timeout were still low, so the set input was high. 20 fF from vdd to the supply-good node and to both inverters' outputs, and from the set input to vss, hold the cell cleared through the ramp; the ``reset`` bench now releases once at every corner.

Loop benches with the reset held
   In ``signoff sim signoff/moret_front.toml loop1 --corner ss_cold`` of 2026-12-20 the reset's latch sat held in loop1's operating point (latch 3 uV, swn 1.71 V, swp 0 V at 85 C, code 0), although the fixture set it released by ``.nodeset``. The operating point fell back to source stepping, which ramps the supply and so clears the latch as a power-up does. The held state switches and ties loaded the OTA, and the row read 94.0 MHz, with 79.4 and 73.5 deg of differential and common-mode margin, against 111.9 MHz, 72.1 and 68.2 deg on the tree without the reset (commit 2116759). The off-switch bench ``reset_switches`` had the same weakness: at ss_cold, 85 C its released instance came up held and read 8.2 uA of tie leakage (``signoff sim signoff/moret.toml reset_switches --corner ss_cold``, 2026-12-20, on an intermediate cut of the cell).

   The latch now has a pin, ``rel``, which ``moret`` leaves as the inner net ``released`` (the cell has 117 devices with the band's resistors). The loop fixture and the off-switch bench pull it to vdd through 1 kohm, which outdrives the held latch on any solver path and carries no current once the latch is released. The loop benches print the latch's level (``reset_rel_v``) and void every figure (set to 0, as for an operating point more than 50 mV off) when it is below 0.9 vdd. With the resistor tied to ground instead, in a copy of the ss_cold, 85 C deck, the latch reads 0.6 uV and every figure 0.

   Released, the reset costs the first OTA's loop 0.7 MHz at most at ss_cold (``signoff sim signoff/moret_front.toml loop1 --corner ss_cold`` and ``signoff sim signoff/moret.toml loop1 loop2 --corner ss_cold``, 2026-12-20, tree of commit 00a5807 beside commit 2116759, code 0; the two configurations read the same figures, and so does the tree of commit 86e7667):

   .. list-table::
      :header-rows: 1

      * - Figure (ss_cold, code 0)
        - Without the reset
        - With the reset, released
      * - First OTA crossover, -40 C / 85 C
        - 159.7 / 111.9 MHz
        - 159.0 / 111.5 MHz
      * - First OTA phase margin, -40 C / 85 C
        - 72.1 / 72.4 deg
        - 72.2 / 72.2 deg
      * - First OTA common-mode margin, worst
        - 68.2 deg
        - 66.7 deg
      * - Second OTA crossover, -40 C / 85 C
        - 190.5 / 131.2 MHz
        - 189.5 / 130.6 MHz
      * - Second OTA phase margin, worst
        - 66.2 deg
        - 66.4 deg
      * - Second OTA common-mode margin, worst
        - 72.5 deg
        - 71.0 deg

   The common-mode margins lose up to 1.5 deg to the window comparators' gates on the common-mode senses. The switches were left at their size.

Latch state missing from the whole-modulator records
   The whole-modulator fixture measures the latch at t = 0 (``reset_rel_t0_v``), but the transient benches save only the nodes they list, so the measure found no vector and the run failed (``signoff sim signoff/moret.toml dc_transfer --corner tt --at vin_fs=0.5 --samples 0``, 2026-12-20, tree of commit 00a5807). The sine bench builds its deck the same way (``modulator.transient``, supply up, so the same preset) and would have failed alike. The fixture now saves the latch's node itself. The same command on the tree of commit de46cad reads ``reset_released_t0`` = 1 (``reset_rel_t0_v`` = 1.8 V), an error of +0.061 % FS and 3.979 mW, against +0.049 % FS and 3.965 mW on the tree without the reset (commit 2116759, whose missing model binary stops the run after the transient). The transient took 222.7 CPU-s against 167.6 CPU-s without the reset.

Reset not released at ss_cold, -40 C, and late at ff_hot, 85 C
   In ``signoff sim signoff/moret.toml startup --corner ss_cold,ff_hot`` of 2026-12-20 (first cut of the cell, commit e8dc161 merged) the reset never released at ss_cold, -40 C after the 20 ns ramp, and at ff_hot, 85 C it released 667 ns after the ramp and held the common modes out of their 25 mV band until 714.6 ns (locked row 687.5 ns). A rerun on the same cell with the common-mode senses saved showed the cause. Each window edge was an offset of n vt ln(9/7) from a pair near weak inversion, 8.7 to 9.5 mV at ss_cold, -40 C and 17.5 mV at ff_hot, 85 C (``reset_switches``). At ss_cold, -40 C the held common modes come down slowly after the fast ramp, from +40 mV at 230 ns to +9 mV at the end of the run, and the timeout of about 64 periods lies beyond it. The hold itself adds about 6 mV to the common-mode offset, positive at ss and negative at ff: at ss_cold, -40 C the senses read +13 mV held and +8 mV once released.

   The edges now come from a resistor ratio. A tap of 2.5 % of vrefp - vcm above vcm and one of 1.7 % of vcm below it (res_high_po 250 um over 6.5 um and 500 um over 8.5 um, 2 uA each, switched off once released) feed the comparators' reference inputs, and each comparator's own offset current is cut from 1/8 to 1/32 of its tail, so the edges no longer follow vt and the process. The mirrors went from 2/2 to 4/4 for matching. The lower edge is the wider one, because every release dips both common modes (see below). In ``signoff sim signoff/moret.toml reset_switches --corner tt,ss_cold,ff_hot`` (2026-12-20, tree of commit 86e7667) the upper edge reads 16.7 to 19.4 mV and the lower one 18.3 to 21.1 mV (ss_cold, -40 C to ff_hot, 85 C). With mismatch (four seeds at each corner) they read 15.4 to 23.2 mV and 17.2 to 23.0 mV, against 25 mV. The ``reset`` bench is unchanged in every other figure: one release after each ramp, timeout 63.5 to 65.9 periods, 7.7 to 18.8 uW released, injection 0.02 to 0.55 mV.

   The start-up bench on this cell (``signoff sim signoff/moret.toml startup --corner tt,ss_cold,ff_hot -j 2``, 2026-12-20, tree of commit 86e7667) releases exactly once everywhere, two or three periods after both senses enter the band, and the states never leave their band (``startup_states`` and ``startup_states_high_supply`` read 0 ns). Each point took 123 to 156 CPU-s.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Release after the ramp, 20 / 500 ns ramp
        - Common modes within 25 mV, 20 / 500 ns ramp
        - States' peak after release
      * - tt, -40 C
        - 252.1 / 256.1 ns
        - 271.6 / 292.6 ns
        - 0.27 V
      * - tt, 85 C
        - 421.2 / 375.6 ns
        - 466.4 / 421.3 ns
        - 0.24 V
      * - tt, 1.89 V, -40 C
        - 342.2 / 283.8 ns
        - 371.6 / 323.2 ns
        - 0.27 V
      * - ss_cold, -40 C
        - 662.3 / 210.8 ns
        - 404.7 / 113.8 ns
        - 0.27 V
      * - ss_cold, 85 C
        - 273.4 / 293.1 ns
        - 157.9 / 158.7 ns
        - 0.20 V
      * - ss_cold, 1.89 V, -40 C
        - 252.9 / 288.5 ns
        - 173.4 / 219.6 ns
        - 0.23 V
      * - ff_hot, -40 C (also 1.89 V)
        - 338.4 / 265.3 ns
        - 381.0 / 310.0 ns
        - 0.29 V
      * - ff_hot, 85 C
        - 573.2 / 468.2 ns
        - 631.0 / 526.1 ns
        - 0.21 V

   Two releases stay late. At ss_cold, -40 C the held common modes reach the band only after about 615 ns, which costs nothing, since they are within 25 mV from 405 ns on. At ff_hot, 85 C the held common modes sit 10 to 20 mV below vcm and enter the band at about 525 ns. Every release is followed by a dip of both output common modes of 17 to 24 mV, reached about 25 ns after the release and recovered after 60 to 80 ns. Starting 10 to 20 mV below vcm it leaves the 25 mV band, so the locked row reads 631.0 ns there, 56.5 ns inside its limit and 197 ns later than the worst figure without the reset (434 ns). With the lower edge at 18.5 mV, as the upper one, the same corner read 669.2 ns (tree of commit 00a5807). The dip is not charge injection. Copies of the ff_hot, 85 C deck with the p state switches as wide as the n ones (20/0.5), with the switch drive slowed to about 60 ns, with the p state switches or the p ties kept on, and with the p ties' gates ramped over several hundred ns all show the same dip. It begins once the n ties and either the p state switches or the p ties are off, and the virtual grounds' common mode then settles about 4 mV above vcm, against vcm while tied. The dip is left as it is in this cut.

   At the crossed corners (``python3 -m moret.crossed --bench startup --jobs 2 --out build/crossed_startup``, 2026-12-20, tree of commit 86e7667, both temperature ends and 1.89 V, -40 C at each) every run releases once and every row is met. The common modes settle within 414.9 ns at ss_high_supply, 490.2 ns at ff_low_supply, 522.6 ns at sf, 490.8 ns at fs, 616.7 ns at ff_passives_high and 420.3 ns at ss_passives_low, and the releases fall between 191.6 and 640.1 ns after the ramp. The states read 0 ns everywhere but at fs, -40 C after the 500 ns ramp (118.5 ns). There the held outputs come back from the common-mode collapse at about 1 V, where the n state switch has little gate drive and the slow p one is weak, so the held state reaches 0.45 V for about 20 ns before the release at 281.3 ns. The row is met, and a wider p switch is the mend if it is needed.

Plan targets not met
--------------------

OTA loop unity-gain frequency, target 125 MHz
   In the CI run of 2026-12-20 on commit 6deb6b1 the drawn and extracted front reaches 115.5 MHz at ss_cold, 85 C, code 0, below the plan's target and above the binding 100 MHz; the second integrator, still a schematic with estimated wire loads, reaches 132.7 MHz. With the bank moved down four units (commit 188858f) code 0 holds less capacitance, and the CI run of the same day on commit 7a6ee08 reads 111.9 and 131.2 MHz. The first integrator's schematic, whose wire loads left it with the layout, reaches 134.4 MHz (``signoff sim signoff/moret_front.toml loop1 --schematic``, the same day). In the CI run of 2026-12-20 on commit b2784e4, with the start-up reset's released switches on both OTAs, the extracted front reads 111.5 MHz and the second integrator 130.6 MHz.

Power, target 4 mW
   The CI run on commit 7a6ee08 reads 4.009 mW at tt (vdd 3.959, vrefp 0.069, vrefn -0.020 mW); the one on commit 6deb6b1 read 4.003 mW at tt (vdd 3.954, vrefp 0.069, vrefn -0.020 mW), 3 uW above the plan's target and well inside the 10 mW row. The 1.4 times larger second stages, which the drawn bank's load needed, added about 0.8 mW. In the CI run on commit b2784e4, with the new delay line and the reset, it reads 3.998 mW at tt, inside the target; 3.73 mW at ss_cold and 4.27 mW at ff_hot.

One 300-cycle run in half the time
   The aim was to halve the CPU time of one 300-cycle run against the landed bench. Side by side it takes 53 % of the landed transient (117.2 against 219.3 s, see Simulation time). The rest would have to come from the step control or the tolerances, which the DC transfer's accuracy depends on, so it was left there. The start-up reset's devices then made every transient 1.36 times longer (see Cost of the start-up reset in every transient), so a 300-cycle run now takes about 72 % of the landed bench's, an estimate from the two ratios.

Attempts at missed limits
-------------------------

Peak SNDR (the specification's 58 dB)
   One bit, the (1 - z^-1)^2 noise transfer and OSR 32 give the ideal loop a peak SQNR of 56 to 57.5 dB near -2.5 dBFS over tones from 0.2 to 0.9 MHz (the architecture, section Loop). The ``sndr`` bench reads one tone on bin 257 of 2^16 (251 kHz) and sweeps the amplitude from -8 to -0.5 dBFS in 0.5 dB steps; on that sweep the ideal loop peaks at 55.66 dB, and single-tone figures scatter by about +-0.5 dB from one amplitude, tone or die to the next. The trimmed model with thermal noise reads 55.71 dB at tt, 55.86 dB at ss_cold and 55.59 dB at ff_hot in the CI run of 2026-12-20 on commit 7a6ee08, within 0.1 dB of the ideal loop or above it. The attempts below were made on it; ``make sndr-study`` reran the second and third on the model of each corner's die from that CI run (``build/sndr_study/table.md``, 2026-12-20).

   1. The bank moved down four units and the second integrator loaded as the drawn first one is (commit 188858f, see Bank range at the slow corner and Integrators 5 % apart). Before it, ``signoff sim signoff/moret.toml sndr`` read 55.40 dB at tt (tree of commit 1809ad3) and 55.03 dB at ss_cold (tree of commit 5909882, with C_fix at 30 units; with the plan's 32 the procedure found no code at ss), and a run at ff_hot the same morning, before the change, read 55.85 dB. After it, the CI run reads 55.71, 55.86 and 55.59 dB.
   2. The code picked on the die at the corner's own temperature, as a start-up calibration would: 55.71 dB at tt (the same code, 12), 55.70 dB at ss_cold (code 4 for 3) and 55.48 dB at ff_hot (code 25 for 26). The 3.3 % drift of the integrators with the code held costs nothing measurable.
   3. The loop's timing made ideal (no excess delay, main DAC edge exactly one period after the sample, no summer lag): 55.18, 54.82 and 56.04 dB; and on top of that ideal OTAs (no output limit, no gain loss beyond the fitted bank, no offset, no comparator hysteresis): 55.17, 54.96 and 56.01 dB. Neither lifts the peak beyond the scatter of a single-tone estimate, so the circuit's losses are not what holds it below 58 dB.

   The row stands in ``signoff/pending`` with these figures; the best, 55.86 dB at ss_cold, is 2.14 dB short. No change of the circuit that keeps the specification's noise transfer, one bit and OSR 32 reaches 58 dB.

Start-up of the states (project row, DR-16)
   The project's row ``startup_states`` is missed, and the attempts below were made on it, on 2026-12-20, each on a copy of the start-up deck that ``signoff sim signoff/moret.toml startup`` wrote at tt, -40 C (500 ns ramp, run to 2 us), and for the third also at ff_hot, -40 C and 85 C (20 ns ramp). Without a change the states are not settled within the run (845 ns read against the last 32 cycles).

   1. Output common-mode keepers. An lvt pfet (8/0.5) from vcm to each OTA output, gated by that OTA's common-mode sense, to hold the outputs up when their common mode falls below about 0.45 V: 552 ns. The outputs still reach 0 V on one side, because the keepers act only once the common mode is already low and the virtual grounds are already below the input pair's range.
   2. Virtual-ground keepers. 30 kohm from each virtual ground to vcm: 349 ns; 15 kohm: 499 ns. The latch still happens (outputs near 0 V for about 100 ns), and the figure moves with where the ring-down starts, not with the keepers' strength. The resistors would also raise the OTA's noise gain and add their own noise, so they are not used. For comparison, with the references ramped with the supply, which the bench does not do (DR-10), the figure is 344 ns, for the same reason.
   3. A differential reset, studied with ideal switches across each integrator's outputs and across its virtual grounds, released at a set time after the supply settles. Released 450 ns after a 20 ns ramp at ff_hot, -40 C and 85 C, the states never leave their settled range, and the common modes settle in 489 and 476 ns. Released at 300 ns, before the common modes have settled, the states need 686 and 512 ns. At tt, -40 C with the 500 ns ramp, release at 200 ns gives 726 ns, and at 300 ns 444 ns. A reset released between about 450 and 650 ns after the supply settles therefore meets the row at these corners. It needs a supply detector and a cycle counter in transistors, which are not built in this step.

   The row stays in ``signoff/pending`` with the figures of the CI run above (see Start-up overload). It is not out of reach: the third attempt shows the mend, which comes in a later step.

   4. The start-up reset built in transistors (``moret_reset``, see Start-up reset), with the states' band of DR-30. At tt, -40 C it released 240.5 ns (20 ns ramp) and 291.8 ns (500 ns ramp) after the supply settled, the common modes were within 25 mV after 271.6 and 323.8 ns, and the states never left the band (states figure 0 ns, peaks 0.27 and 0.26 V after release; ``signoff sim signoff/moret.toml startup --corner tt -j 2``, 2026-12-20, on the first cut of the cell before commit bc62c75, figures read from its waveforms after a slip in the bench's column indexing). At tt, 85 C the same run released twice, which is mended above (Reset released twice at 85 C). With that mend, ``signoff sim signoff/moret.toml startup --corner tt -j 2`` of 2026-12-20 on commit e8dc161 meets all three rows at tt: the states never leave the band (0 ns at -40 C, 85 C and at 1.89 V, -40 C, peaks after release 0.09 to 0.28 V), the reset releases once after each ramp, 282.9 to 452.4 ns after the supply settles, and the common modes settle within 332.7 to 495.4 ns (worst at 85 C, 20 ns ramp). Each run took 129 to 145 CPU-s for both ramps and the block runs. ss_cold, ff_hot and the crossed corners were not run on this cell yet.

   5. The reset's second cut, with its window edges taken from a resistor ratio (see Reset not released at ss_cold, -40 C, and late at ff_hot, 85 C). ``signoff sim signoff/moret.toml startup --corner tt,ss_cold,ff_hot -j 2`` of 2026-12-20 on the tree of commit 86e7667 reads 0 ns for the states at every corner, both temperature ends and at 1.89 V, -40 C, with peaks after release of 0.20 to 0.29 V, so the row is met there. The first cut had met it at tt only and had not released at ss_cold, -40 C.
