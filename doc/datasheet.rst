MORET datasheet
===============

MORET is a second-order continuous-time delta-sigma modulator macro for SKY130 at 1.8 V. It converts a 1 MHz baseband channel at 64 MHz with a one-bit quantizer, an oversampling ratio of 32. The loop filter is two active-RC integrators in a feedback structure, and a 5-bit MIM bank behind each integrator capacitor is set once per die from a test-tone reading, so the integrators' unity-gain frequencies land within a few percent of design over process.

Design
------

The noise transfer function is (1 - z^-1)^2. The sampled loop filter is z^-1 (2 + (3z - 2)/(z - 1)^2): one full period of loop delay, a direct path of gain 2 summed passively at the comparator input, and the impulse-invariant image of 2.5/(sT) + 1/(sT)^2 for an NRZ pulse.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Contents
   * - Integrator 1
     - Fully differential two-stage Miller OTA with continuous-time CMFB, R_in = R_d1 = 30 kohm, C1 = 28 fixed units plus the bank. Drawn and extracted (moret_front).
   * - Integrator 2
     - The same OTA, R_2 = 13.02 kohm from x1, R_d2 = 30 kohm from the main DAC, C2 as C1. Schematic with estimated wire loads.
   * - Bank
     - 1, 2, 4, 8 and 16 units of 68.2 fF per side, lvt switches at the virtual-ground side, the off plates tied to vcm. With the fixed part it spans 0.636 to 1.341 of the design capacitance of 44 units; one code serves both integrators.
   * - Quantizer
     - StrongARM comparator clocked D after clk, NAND SR latch, master-slave retiming latch on clk, dout buffer.
   * - DAC
     - Main NRZ driver from the retiming latch into both integrators; direct driver of gain 2 from the SR latch into the summer.
   * - Summer
     - R_a from x2, R_b from the direct DAC and R_t from the test pins, with the test path tied to vcm when test_en is low. The test and tie pfets have their n-wells at vrefp, so the pins draw no current into an unpowered supply.
   * - Start-up reset
     - Switches across each integrator's outputs and from its virtual grounds to vcm, held on from power-up until both common modes have settled, then released for good by a set-only latch.

The main DAC switches one period after the comparator samples. The StrongARM is clocked by clk delayed by D, which matches the retiming latch's clock-to-output, the DAC driver, the OTAs' excess delay and the summing node's lag, so the effective loop delay stays within 0.5 ns of one period at every corner. D has a gate part, which tracks the transistors, and an RC part of the loop filter's own resistor and capacitor types, which tracks the passives.

Pins and operating conditions
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 16 12 22 50

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
     - analog, clock and logic supply
   * - vinp, vinn
     - input
     - vcm +- 0.5 V
     - input; full scale (FS) is +-1.0 V differential, equal to vrefp - vrefn
   * - vrefp, vrefn
     - input
     - 1.40 V, 0.40 V
     - DAC references
   * - vcm
     - input
     - 0.90 V
     - common mode for the CMFB, the banks and the test path
   * - ibias
     - input
     - 20 uA into the pin
     - master bias
   * - clk
     - input
     - CMOS, 64 MHz, 50 %
     - sampling clock
   * - trim0 to trim4
     - input
     - CMOS
     - bank code, trim0 the least significant bit; code 0 is the smallest capacitance
   * - test_en
     - input
     - CMOS
     - high connects testp and testn to the summing node
   * - testp, testn
     - input
     - vcm +- 0.5 V
     - test tone
   * - dout
     - output
     - CMOS
     - retimed bitstream, 1 for a positive input; it changes just after the rising edge of clk and is read on the falling edge

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply vdd
     - 1.71 to 1.89 V
   * - Power-up order
     - vrefp, vrefn, vcm and the ibias current present before vdd starts to rise
   * - Junction temperature
     - -40 to 85 C
   * - Reference source impedance
     - at most 10 ohm on vrefp and vrefn, 10 ohm on vcm
   * - Input source impedance
     - 50 ohm per side (each ohm adds 0.0033 % of gain error against R_in)
   * - Clock
     - 64 MHz, 50 % duty, edges of about 100 ps
   * - dout load
     - about 50 fF

Electrical characteristics
--------------------------

Every figure below comes from the CI run of 2026-12-20 on commit b2784e4 (``signoff run signoff/moret.toml`` and ``signoff/moret_front.toml``). Corners are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low); rows marked -40 and 85 C were run at both ends at each corner, and the trim rows at 27 C. The source says what was simulated: the model; the extracted front (the drawn first integrator alone, or the whole modulator whose front is extracted); transistors (the whole modulator with the front extracted and the other blocks as schematics); or a schematic block.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 12 12 10 9 7

   * - Parameter
     - Condition
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source
     - Bench
   * - Peak SNDR in 1 MHz, trimmed at 27 C, with thermal noise
     - tone 251 kHz, -8 to -0.5 dBFS
     - 55.60 dB at -5.0 dBFS
     - 55.83 dB at -5.5 dBFS
     - 55.73 dB at -5.5 dBFS
     - at least 58 dB, not met
     - model
     - ``sndr``
   * - Code picked by the procedure
     - 27 C, four seeds
     - 12
     - 3
     - 26, 27
     - 
     - model
     - ``trim``
   * - Integrator 1 unity-gain frequency after trim
     - 27 C, four seeds
     - +1.66 to +1.92 %
     - +1.01 to +1.26 %
     - -0.97 to +1.11 %
     - -4 to 4 %
     - extracted
     - ``trim``
   * - Integrator 2 unity-gain frequency after trim
     - 27 C, four seeds
     - -0.12 to +0.40 %
     - -1.96 to -1.46 %
     - -0.22 to +1.48 %
     - -4 to 4 %
     - schematic
     - ``trim``
   * - Integrator 1 and 2 before trim, nominal code 16
     - 27 C, four seeds
     - -7.7 and -8.5 %
     - -28.3 and -28.9 %
     - +23.5 and +22.6 %
     - 
     - extracted, schematic
     - ``trim``
   * - Drift to either temperature end, code held
     - from 27 C
     - -3.3 and -3.4 %
     - -3.3 and -3.4 %
     - -3.3 and -3.3 %
     - 
     - extracted, schematic
     - ``trim``
   * - DC transfer error, sinc2 mean of 256 of 300 cycles
     - -0.5, 0, +0.5 FS
     - -0.024 to +0.061 % FS
     - -0.073 to +0.024 % FS
     - -0.037 to +0.037 % FS
     - -1 to 1 % FS
     - transistors
     - ``dc_transfer``
   * - DC transfer error with mismatch
     - +-0.5 FS, four seeds
     - -0.232 to +0.305 % FS
     - 
     - 
     - -1 to 1 % FS
     - transistors
     - ``dc_transfer``
   * - Model DC transfer minus the transistors'
     - -0.5, 0, +0.5 FS
     - -0.134 to +0.098 % FS
     - -0.085 to +0.134 % FS
     - -0.122 to +0.110 % FS
     - -0.5 to 0.5 % FS
     - model, transistors
     - ``dc_transfer``
   * - Tone amplitude error
     - -6 dBFS, 250 kHz, 1024 cycles
     - +0.104 % FS
     - 
     - 
     - -1 to 1 % FS
     - transistors
     - ``sine``
   * - SNDR of that record (1024 samples)
     - 
     - 55.1 dB
     - 
     - 
     - 
     - transistors
     - ``sine``
   * - Power, net of all pins
     - 0 FS
     - 4.00 mW
     - 3.73 mW
     - 4.27 mW
     - at most 10 mW at tt
     - transistors
     - ``dc_transfer``
   * - OTA 1 loop unity-gain frequency
     - codes 0 and 31, -40 and 85 C
     - 
     - 111.5 MHz
     - 
     - at least 100 MHz
     - extracted
     - ``loop1``
   * - OTA 1 phase margin, differential and common mode
     - -40 and 85 C
     - 67.4 and 63.5 deg
     - 72.2 and 66.7 deg
     - 63.7 and 59.4 deg
     - at least 55 deg
     - extracted
     - ``loop1``
   * - OTA 2 loop unity-gain frequency
     - codes 0 and 31, -40 and 85 C
     - 
     - 130.6 MHz
     - 
     - at least 100 MHz
     - schematic
     - ``loop2``
   * - OTA 2 phase margin, differential and common mode
     - -40 and 85 C
     - 70.3 and 68.2 deg
     - 66.4 and 71.0 deg
     - 67.2 and 64.6 deg
     - at least 55 deg
     - schematic
     - ``loop2``
   * - Clock edge to main DAC output settled within 1 %
     - -40 and 85 C
     - 0.67 ns
     - 0.83 ns
     - 0.56 ns
     - at most 3.9 ns
     - extracted
     - ``dac_timing``
   * - Effective loop-delay error, summing node's lag included
     - -40 and 85 C
     - -0.286 to +0.040 ns
     - -0.090 to +0.366 ns
     - -0.366 to -0.102 ns
     - -0.5 to 0.5 ns
     - transistors
     - ``dac_timing``
   * - Rising clk to dout, rising and falling, 20 fF
     - -40 and 85 C
     - 0.48 to 0.49 and 0.45 to 0.46 ns
     - 0.62 and 0.58 ns
     - 0.38 to 0.40 and 0.36 to 0.38 ns
     - 
     - transistors
     - ``dac_timing``
   * - Supply settled to both output common modes within 25 mV
     - references first, 20 and 500 ns ramps, -40 and 85 C
     - 482 ns
     - 443 ns
     - 647 ns
     - at most 687.5 ns
     - transistors
     - ``startup``
   * - Supply settled to both integrators' states inside +-0.65 V
     - 20 and 500 ns ramps, -40 and 85 C
     - 0 ns
     - 0 ns
     - 0 ns
     - at most 687.5 ns
     - transistors
     - ``startup``
   * - Release of the start-up reset after the supply settles
     - references first, 20 and 500 ns ramps, -40 and 85 C
     - 252 to 436 ns
     - 198 to 615 ns
     - 281 to 589 ns
     - 
     - transistors
     - ``startup``
   * - Reference droop, 10 ohm source
     - -40 and 85 C
     - 0.40 mV
     - 0.36 mV
     - 0.47 mV
     - at most 1 mV
     - transistors
     - ``dac_timing``
   * - Input-referred noise density, integrator 1 (estimate from .noise)
     - 100 kHz and 1 MHz, 27 C
     - 46 nV/rtHz
     - 49 nV/rtHz
     - 43 nV/rtHz
     - 
     - extracted
     - ``trim``

Curves
------

The curves are drawn by ``make plots`` (``python3 -m moret.plots datasheet``) from the bench output of the CI run on commit b2784e4; the layout by ``layout/plot.py``.

.. figure:: sndr_amplitude.png

   SNDR in 1 MHz against input amplitude at each corner, on the model trimmed at 27 C, with thermal noise (CI run of 2026-12-20 on commit b2784e4, ``sndr``).

.. figure:: spectrum_tt.png

   Output spectrum at tt: the transistor record of ``sine`` (1024 samples, front extracted) and the model's record at -6 dBFS beside it (CI run of 2026-12-20 on commit b2784e4, ``sine`` and ``sndr``).

.. figure:: trim_readings.png

   Test-tone reading against code on each corner's model at 27 C, with the target and the picked code (CI run of 2026-12-20 on commit b2784e4, ``trim``).

.. figure:: trim_error.png

   Each integrator's unity-gain frequency error before trim (nominal code) and after trim (picked code), at each corner and mismatch seed, on transistors with the front extracted (CI run of 2026-12-20 on commit b2784e4, ``trim``).

.. figure:: moret_front_layout.png

   moret_front, the drawn first integrator: OTA lower right, the MIM array with C_fix and both banks at the top, R_in and R_d1 below it and the DAC drivers to the left.

Trim procedure
--------------

The code is set once per die on a tester. The procedure reads the noise transfer function at one frequency from a tone injected at the comparator input, and steps the code down from 31 until the reading reaches that of the ideal loop.

1. Hold vin at a DC level of 27.1 mV differential (vinp = 0.91355 V, vinn = 0.88645 V). Its idle tone lies at 867 kHz, 643 bins from the test tone. A round level such as 20 or 30 mV locks the loop into a periodic pattern and moves the reading by 0.14 to 0.26 dB.
2. Set test_en high and drive testp - testn with a sine of 1 V amplitude differential (0.5 V per pin about vcm) at 1531 fs / 2^16 = 1.4951 MHz. The bin is odd, so the tone meets the clock at every phase over the capture, and the reading does not depend on the tone's phase.
3. For each code, from 31 down: set trim0 to trim4, wait at least 1024 clock periods, and capture 2^16 samples of dout on the falling edge of clk. Store each capture in a bitstream file (``moret-bitstream 1 samples=65536 fs=64000000`` on the first line, then the bits as 0 and 1, 64 a line).
4. Run ``python3 -m moret.trim 31=die_code31.bits 30=die_code30.bits ...``. It reads each capture's tone level at bin 1531 (Hann window) over the tone's amplitude, prints each reading and the picked code as ``code = N``, and exits with status 2 and a one-line reason on a short, garbled or missing capture. A tester may stop capturing at the first code whose reading is at or below the target; the command reads only the codes that the scan reaches.
5. Program the picked code into trim0 to trim4 and set test_en low.

The target is -33.249 dB, the reading of the ideal loop at the same capture. The scan returns the nearer, in dB, of the first code at or below the target and the code above it. It fails, and the die is rejected, when no code reaches the target (including code 31 already at or below it), when a reading is not finite, when all readings are equal, or when a capture holds more than 15 equal bits in a row, which marks an overloaded loop. Codes whose effective RC falls below about 0.7 of design make the loop unstable, and their readings can land near target, so the scan never starts from the low end.

The tester's stimulus must hold these tolerances, which a model study of the whole scan on six dies over the three corners found to keep the worst trimmed error at 1.96 %, its value with an exact stimulus (design notes, Tester's tolerances on the test tone).

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Quantity
     - Tolerance
     - Effect outside it
   * - Tone level, testp - testn
     - 1 V +-1 %, source impedance included
     - 2 % high moved an ss_cold die one code and its first integrator to +4.57 %. Each pin's source impedance adds to the 144 kohm test resistor, so 1.45 kohm costs 1 %.
   * - Tone frequency
     - locked to clk, within half a bin (488 Hz) of 1.4951 MHz
     - none seen up to half a bin off
   * - DC level at vin
     - 27.1 mV, any level from 0 to 60 mV
     - none seen in that range

Application notes
-----------------

References and common mode
   The main DAC draws about 50 uA from vrefp and into vrefn in every period, switching at each decision. A 10 ohm source keeps the settled droop under 0.5 mV at every corner, and a decoupling capacitor at the pins absorbs the switching glitch. Any droop is a gain error of the whole converter: 1 mV on each reference is 0.2 % FS. vcm sets the common mode of both integrators, the banks' off plates and the test path, and carries little current; a 10 ohm source is enough.

Bias
   ibias takes 20 uA into the pin from a current source referred to vdd. Every bias current of both OTAs and their CMFB amplifiers is mirrored from it, so its tolerance moves the OTAs' speed but no coefficient of the loop.

Input
   The input sees R_in = 30 kohm per side into a virtual ground. The driver's source impedance adds to R_in and scales the converter's gain by R_in / (R_in + R_source).

Power-up
   A start-up reset inside the macro holds both integrators' states at zero and their virtual grounds at vcm from the moment the supply starts to rise. It releases them two or three clock periods after both common modes have come within about 20 mV of vcm, 198 to 615 ns after the supply reaches its value at the three corners, or after about 64 clock periods in any case, and it needs the clock running to do so. Both common modes are within 25 mV of vcm 647 ns after the supply settles at worst (ff_hot, 85 C), and the states never leave their settled range after the release. Data from the first 700 ns after the supply reaches its value should be discarded. These figures hold in the power-up order of the operating conditions. When the references, vcm and ibias ramp together with vdd, the reset releases later, and at ss_cold, 85 C it was seen releasing after 700 ns.

Limits not met
--------------

Peak SNDR, 58 dB
   Out of reach. One bit, the (1 - z^-1)^2 noise transfer and an oversampling ratio of 32 give the ideal loop a peak of 56 to 57.5 dB before any circuit loss, and 55.66 dB on the ``sndr`` bench's own sweep. The trimmed model reads 55.60 to 55.83 dB over the corners, within 0.1 dB of the ideal loop or above it. Picking the code at the corner's temperature, ideal loop timing and ideal OTAs were tried on the model and lift nothing beyond the scatter of a single-tone figure (design notes, Attempts at missed limits).

Plan targets
   The first OTA's loop unity-gain frequency is 111.5 MHz against the plan's 125 MHz target (the row's 100 MHz is met). The power, 3.998 mW at tt, is now inside the plan's 4 mW target.
