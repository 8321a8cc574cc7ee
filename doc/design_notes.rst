Design notes
============

Each entry gives a failure met while the first transistor-level cut was built, its cause and its fix. Attempts at a missed limit of the specification are recorded at the end, one line each, with the change, the figure and the run that made it.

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

Bank and summer
---------------

Bank switch size
   At ss, -40 C and 1.71 V an lvt switch with its source at 0.9 V has little overdrive. Holding R_on C_bit at 0.005 T takes a 288 um switch for bit 4, which puts 0.26 to 1.14 pF of channel and junction capacitance on the virtual ground. It lowers the feedback factor, and ``loop1`` and ``loop2`` carry it at codes 0 and 31.

Test and tie gates of the summer
   Standard nfet and pfet gates barely conduct at 0.9 V at ss, -40 C. They are lvt devices.

Summing-node time constant
   With one-piece resistors the poly capacitance put 0.62 ns on the summing node at ss_cold. The long resistors are split into 18 kohm segments, and all summer resistors are 0.69 um wide, which gives 0.37 ns at ss, 85 C. The weights are unchanged, because every summer resistor has the same width.

Simulator behaviour
   Without ``set ngbehavior=hsa`` ngspice ignores the m = 0.5 of the kit's resistor parasitic capacitors, which doubles them, and reads the OTA's crossover about 7 % low. signoff and ``moret.ngspice`` both set it.

Quantizer, clock and DAC
------------------------

Hysteresis of the comparator
   With the NAND latch directly on the StrongARM outputs, the state-dependent load gave more than 1 mV of hysteresis and a wrong decision at -1 mV. Each StrongARM output now drives two inverters, so its load is the same in every state.

Slow decision with the wire load
   20 fF on q raised the decision time at ss_cold to 0.97 ns. The NAND gates were widened to 2/2 um, which gives 0.76 ns for 1 mV.

Comparator offset
   A 4/0.15 input pair put two of four samples beyond 6 mV. An 8/0.3 pair gives about 3.4 mV sigma over six samples at tt, which the loop shapes away.

Spread of the delay D
   A first delay chain of minimum inverters with MIM loads spread by 0.70 to 1.57 times over the corners, which gave loop-delay errors of -0.47 and +0.87 ns. n1/p2 inverters loaded by MOS gate capacitors track the retiming latch and the DAC drivers, and the error is now -0.24 to +0.28 ns at every corner and temperature. D is 1.92 ns at tt.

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

Whole modulator
---------------

Start-up margin
   At ss_cold and -40 C both OTA output common modes settle 625 ns after the supply reaches 1.71 V, against 687.5 ns. The outputs follow vdd for about 150 ns after the ramp while the sink bias line charges through its 50 kohm isolation resistor, and the loop then recovers from overload with both integrators clipping. The row is met, with 9 % margin.

Plan targets not met
--------------------

OTA loop unity-gain frequency, target 125 MHz
   The worst case is 111 MHz (``loop1``, ss_cold at 85 C, code 0). The binding row (100 MHz) is met. More crossover needs a larger nulling resistor, which fails the code 31 case above, or more second-stage current.

Attempts at missed limits
-------------------------

None yet. The rows that are not met stand in ``signoff/pending`` because their part is not built.
