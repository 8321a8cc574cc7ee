# MORET

MORET is a second-order continuous-time delta-sigma modulator hard macro in SKY130 for the receive path of a low-IF radio. It converts a 1 MHz baseband channel at 64 MHz with a single-bit quantizer. The loop filter is two active-RC integrators in a feedback structure, each built on a fully differential two-stage Miller OTA. A 5-bit MIM bank behind each integrator capacitor covers the +-25 % spread of the RC time constants, and the bank code is set once per die by software: a tester injects a tone at the quantizer input through the test pins, reads the noise transfer function from the tone's level in the bitstream and keeps the code whose reading lies closest to target.

```
                  R_in        C1 + bank             R_2       C2 + bank            R_a
 vinp/vinn ---/\/\---+---[ OTA 1 ]---+-- x1 --/\/\---+---[ OTA 2 ]---+-- x2 --/\/\---+
                     |               |               |               |              |   summing   StrongARM   SR     retiming
                     +--||-----------+               +--||-----------+              +-- node ---->[  >  ]---> latch ---> latch ---> dout
                     |                               |                              |     ^        clks        q  |      clkr  r  |
                     +---/\/\--- R_d1                +---/\/\--- R_d2               |     |                       |              |
                                  ^                               ^          R_b    |   R_t  test tone            |              |
                                  |                               |      +--/\/\----+   (testp/testn, test_en)    |              |
                                  +---------- main DAC -----------+      |                                        |              |
                                              (from r, one period of     +---------- direct DAC, gain 2 ----------+              |
                                               loop delay)                            (from q)                                   |
                                                    ^                                                                            |
                                                    +----------------------------------------------------------------------------+
```

The target noise transfer function is (1 - z^-1)^2. The main DAC switches on clk from the retiming latch, so the loop delay is one full period. The StrongARM samples on clk delayed by D, which matches the main path's delay (retiming clock-to-output, DAC driver and the OTAs' excess delay). The direct DAC, driven from the SR latch, supplies the z^-1 term of gain 2 at the comparator input, and the integrator gains come from the impulse-invariant image of (3z - 2)/(z - 1)^2 for an NRZ pulse.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | analog, clock and logic supply |
| vinp, vinn | input | vcm +- 0.5 V | input; full scale is +-1.0 V differential, equal to vrefp - vrefn |
| vrefp, vrefn | input | 1.40 V, 0.40 V | DAC references |
| vcm | input | 0.90 V | common mode for the CMFB, the banks and the test path |
| ibias | input | 20 uA into the pin | master bias |
| clk | input | CMOS, 64 MHz, 50 % | sampling clock |
| trim0 to trim4 | input | CMOS | bank code, trim0 the least significant bit; code 0 is the smallest capacitance |
| test_en | input | CMOS | high connects testp and testn to the summing node; low ties the test resistors to vcm |
| testp, testn | input | vcm +- 0.5 V | test tone |
| dout | output | CMOS | retimed bitstream, 1 for a positive input |

## Results

All figures below are transistor-level simulations of the xschem schematics with estimated wire loads, on SKY130 models in ngspice. They come from the benches named in the last column, in the run of `signoff run signoff/moret.toml` that CI makes (its table is `build/signoff/moret/spec/table.md`), and the same benches run one corner at a time with `signoff sim signoff/moret.toml BENCH --corner C` give the same numbers. Corners are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low). The rows that run at both temperature ends were also run at -40 C and 85 C at each corner. Rows marked as plan budgets are the project's own rows in `signoff/moret.toml`, and the others are the specification's.

| Figure | Limit | Result | Worst case | Bench |
|---|---|---|---|---|
| Tone amplitude in the bitstream against the input, -6 dBFS at 250 kHz, 1024 cycles | -1 to 1 % FS | +0.090 % FS | tt, code 11 | `sine` |
| SNDR of that record in 1 MHz (1024 samples, printed only) | | 55.9 dB | tt | `sine` |
| DC transfer, sinc2 mean of the last 256 of 300 cycles at -0.5, 0 and +0.5 FS | -1 to 1 % FS | -0.061 to +0.073 % FS | +0.5 FS at ss_cold and ff_hot | `dc_transfer` |
| DC transfer with mismatch, 4 seeds at tt, +-0.5 FS | -1 to 1 % FS | -0.22 to +0.22 % FS | -0.5 FS, seed 4 |  `dc_transfer` |
| Power from every supply and reference pin | at most 10 mW at tt | 3.17 mW | tt, 0 FS | `dc_transfer` |
| OTA loop unity-gain frequency, integrator 1 and 2, codes 0 and 31 | at least 100 MHz at ss_cold | 111.1 and 111.1 MHz | ss_cold at 85 C, code 0 | `loop1`, `loop2` |
| OTA differential phase margin, integrator 1 and 2 | at least 55 deg | 60.6 and 60.9 deg | ff_hot at 85 C, code 0 | `loop1`, `loop2` |
| CMFB loop phase margin, integrator 1 and 2 | at least 55 deg | 64.2 and 65.3 deg | ff_hot at 85 C | `loop1`, `loop2` |
| Clock edge to main DAC output settled within 1 % | at most 3.9 ns | 0.94 ns | ss_cold at -40 C | `dac_timing` |
| Supply at its value to both OTA output common modes within 25 mV of vcm | at most 687.5 ns | 625 ns | ss_cold at -40 C | `startup` |
| Effective loop-delay error (plan budget) | -0.5 to 0.5 ns | -0.24 to +0.28 ns | ff_hot at -40 C, ss_cold at 85 C | `dac_timing` |
| Main DAC rising against falling edge (plan budget) | -50 to 50 ps | 0.15 to 0.36 ps | ss_cold at 85 C | `dac_timing` |
| Settled reference droop under the DAC current, 10 ohm source (plan budget) | at most 1 mV | 0.48 mV | ff_hot at -40 C | `dac_timing` |
| Largest bank bit, on-resistance times capacitance (plan budget) | at most 78 ps | 64.5 ps | ss_cold at -40 C | `capbank` |
| Summing-node time constant (plan budget) | at most 0.5 ns | 0.37 ns | ss_cold at 85 C | `summer` |
| Test tone at the summing node read in the bitstream, NTF at 1.5625 MHz (printed only) | | -33.03 dB against -32.58 dB for (1 - z^-1)^2 | tt, code 11, 1024 cycles | `testtone` |
| Integrator frequency spread before trim, code 12, integrator 1 and 2 | printed | -24.2 and -24.9 % at ss_cold, +31.8 and +30.8 % at ff_hot | | `trim` |
| Drift from 27 C to -40 C and 85 C with the code held | printed | -3.4 % | both integrators | `trim` |
| Integrator frequency after trim | -4 to 4 % | not measured: needs the trim procedure and the model | | `trim` |
| Peak SNDR in 1 MHz with thermal noise (model) | at least 58 dB | not measured: needs the model | | |
| Model against transistors on the DC transfer | -0.5 to 0.5 % FS | not measured: needs the model | | |

The code that each whole-circuit bench uses comes from an AC block run of both integrators at its own corner (11 at tt, 2 at ss_cold, 24 at ff_hot). The spectrum of the `sine` record is in `doc/sine_tt_spectrum.png`, drawn by `python3 -m moret.plots` from the bench's bitstream file.

![output spectrum at tt](doc/sine_tt_spectrum.png)

The rows that are not met yet, and the parts that are not built yet (the real-number model, the trim procedure, the drawn core), are listed with their reasons in `signoff/pending`, which CI prints.

## Commands

| Command | What it does |
|---|---|
| `make modulator` | netlists the cells and runs the whole modulator on transistors at tt: picks the code from an AC block run of both integrators, converts a -6 dBFS tone near 250 kHz for 1024 cycles, prints the tone level, SNDR and power, and writes `build/modulator/spectrum.png` |
| `make test` | runs the Python tests, then `signoff run` on each configuration in `signoff/` |

`make test` is what CI runs (`.ci/run`, which installs its packages first).

## Tools

The project needs ngspice, xschem, the SKY130 PDK under `$PDK_ROOT` and the sign-off command `signoff`, which judges every bench against the locked limits in `signoff/moret.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. Python 3 with numpy, pytest and matplotlib runs the benches' measurements and the tests.

One 300-cycle transient of the whole modulator took 223 s of ngspice analysis time on one core at tt (`dc_transfer`, 76,000 time points), about 4.1 minutes with its code sweep and model loading, which is above the plan's 4 minutes per run. The 1088-cycle `sine` record takes about 9 minutes. The whole of CI (`.ci/run`) took 927 s on this 8-core machine.

## Layout of the tree

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: moret_ota, moret_bias, moret_capbank, moret_dac, moret_quantizer, moret_summer, moret_clock |
| `spice/` | hand-written levels above the leaves: moret_front, moret_int2, moret |
| `benches/` | ngspice decks and the command benches that run the whole modulator |
| `moret/` | Python: bitstream files, sinc2 mean and SNDR, ngspice runs, the integrator block runs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their cases, and the planted faults |
| `doc/` | design review, design notes |
