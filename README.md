# MORET

MORET is a second-order continuous-time delta-sigma modulator hard macro in SKY130 for the receive path of a low-IF radio. It converts a 1 MHz baseband channel at 64 MHz with a single-bit quantizer. The loop filter is two active-RC integrators in a feedback structure, each built on a fully differential two-stage Miller OTA. A 5-bit MIM bank behind each integrator capacitor covers the +-25 % spread of the RC time constants, and the bank code is set once per die by software: a tester injects a tone at the quantizer input through the test pins, reads the noise transfer function from the tone's level in the bitstream, and steps the code down from 31 until the reading reaches that of the ideal loop. A real-number SystemVerilog model of the loop, whose parameters come from block simulations at each corner, picks the code in simulation, sweeps the SNDR and is checked against the transistors on the DC transfer.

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

The target noise transfer function is (1 - z^-1)^2. The main DAC switches on clk from the retiming latch, so the loop delay is one full period. The StrongARM samples on clk delayed by D, which matches the main path's delay (retiming clock-to-output, DAC driver, the OTAs' excess delay and the summing node's lag); D has a gate part and an RC part, so it follows both the transistors and the passives. The direct DAC, driven from the SR latch, supplies the z^-1 term of gain 2 at the comparator input, and the integrator gains come from the impulse-invariant image of (3z - 2)/(z - 1)^2 for an NRZ pulse. A start-up reset (moret_reset) holds both integrators' states at zero and their virtual grounds at vcm from power-up until both OTAs' common modes have settled, then releases them for good, so the loop never starts from an overload.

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

The figures come from the CI run of 2026-12-20 (`.ci/run` on a clean clone of commit b2784e4 with `../shared` beside it and an empty HOME), whose tables are `build/signoff/moret/spec/table.md` and `build/signoff/moret_front/spec/table.md`. Every figure but the states' start-up is also that of the run before it on commit e2eacb4, which differed only in the states' band (design notes, States' settled band) and in the CPU script. It ended with `SIGNOFF OPEN` for `moret` (what failed is on `signoff/pending`) and `SIGNOFF PASS` for `moret_front`. Two configurations are judged:

- `signoff/moret.toml` runs the whole modulator on transistors and the real-number model: moret_front drawn and extracted (capacitance only, parallel fingers merged), and the other blocks as xschem schematics with their estimated wire loads. The model's parameters come from block runs in the same bench, at the same corner and seed.
- `signoff/moret_front.toml` runs the drawn first integrator alone on its extracted netlist, and checks its DRC (KLayout and Magic), LVS (netgen) and extraction.

Corners are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low). The rows that run at both temperature ends were run at -40 C and 85 C at each corner, and the trim rows at 27 C with four mismatch seeds at each corner. Each row gives its worst figure, where it occurs, and its margin to the limit. Rows marked "project" are the project's own, in `signoff/moret.toml`; the others are the specification's, in the locked `signoff/moret.limits.toml` and `signoff/moret_front.limits.toml`. moret_front's rows read the same in both configurations.

| Figure | Limit | Result | Source | Worst case | Margin | Bench |
|---|---|---|---|---|---|---|
| First integrator's frequency after trim, at the code the procedure picks on each die's model | -4 to 4 % | -0.97 to +1.92 % | extracted front, both configurations | tt, seed 2 | 2.09 % | `trim` |
| Second integrator's frequency after trim, at the same code | -4 to 4 % | -1.96 to +1.48 % | schematic | ss_cold, seed 2 | 2.04 % | `trim` |
| Peak SNDR in 1 MHz with thermal noise, trimmed at 27 C | at least 58 dB | **missed, out of reach**: 55.60 (tt), 55.83 (ss_cold), 55.73 dB (ff_hot); the ideal loop on the same sweep 55.66 dB | model | tt | -2.40 dB | `sndr` |
| Model DC transfer minus the transistors' at -0.5, 0 and +0.5 FS | -0.5 to 0.5 % FS | -0.134 to +0.134 % FS | model against transistors | tt, -0.5 FS | 0.37 % FS | `dc_transfer` |
| First OTA's loop unity-gain frequency, codes 0 and 31 | at least 100 MHz at ss_cold | 111.5 MHz | extracted | ss_cold, 85 C, code 0 | 11.5 MHz | `loop1` |
| First OTA's differential phase margin | at least 55 deg | 63.7 deg | extracted | ff_hot, 85 C | 8.7 deg | `loop1` |
| First OTA's CMFB loop phase margin | at least 55 deg | 59.4 deg | extracted | ff_hot, 85 C | 4.4 deg | `loop1` |
| Clock edge to the main DAC output settled within 1 % | at most 3.9 ns | 0.83 ns | extracted | ss_cold, 85 C | 3.07 ns | `dac_timing` |
| Second OTA's loop unity-gain frequency, codes 0 and 31 | at least 100 MHz at ss_cold | 130.6 MHz | schematic | ss_cold, 85 C, code 0 | 30.6 MHz | `loop2` |
| Second OTA's differential phase margin | at least 55 deg | 66.4 deg | schematic | ss_cold, -40 C | 11.4 deg | `loop2` |
| Second OTA's CMFB loop phase margin | at least 55 deg | 64.6 deg | schematic | ff_hot, 85 C | 9.6 deg | `loop2` |
| Tone amplitude in the bitstream against the input, -6 dBFS near 250 kHz, 1024 cycles | -1 to 1 % FS | +0.104 % FS | transistors | tt, code 12 | 0.90 % FS | `sine` |
| SNDR of that record in 1 MHz (1024 samples, printed only) | | 55.1 dB | transistors | tt | | `sine` |
| DC transfer, sinc2 mean of the last 256 of 300 cycles at -0.5, 0 and +0.5 FS | -1 to 1 % FS | -0.073 to +0.061 % FS | transistors | ss_cold, -0.5 FS | 0.93 % FS | `dc_transfer` |
| DC transfer with mismatch, 4 seeds at tt, +-0.5 FS | -1 to 1 % FS | -0.232 to +0.305 % FS | transistors | +0.5 FS, seed 2 | 0.69 % FS | `dc_transfer` |
| Power from every supply and reference pin, net, at 0 FS | at most 10 mW at tt | 4.00 mW (3.73 at ss_cold, 4.27 at ff_hot, printed) | transistors | tt | 6.00 mW | `dc_transfer` |
| Supply at its value to both OTA output common modes within 25 mV of vcm, references first, worst of a 20 ns and a 500 ns ramp | at most 687.5 ns | 646.8 ns | transistors | ff_hot, 85 C, 20 ns ramp | 40.8 ns | `startup` |
| Supply at its value to both integrators' states inside +-0.65 V (project, DR-16, DR-30) | at most 687.5 ns | 0 ns at every corner and end | transistors | | 687.5 ns | `startup` |
| The same at ss, 1.89 V, -40 C (project, a crossed corner) | at most 687.5 ns | 0 ns | transistors | | 687.5 ns | `startup` |
| Release of the start-up reset after the supply settles, references first (printed) | | 197.9 to 615.3 ns, once after every ramp | transistors | | | `startup` |
| Effective loop-delay error with the summing node's lag, each integrator's excess delay measured at the corner (project, DR-17, DR-20) | -0.5 to 0.5 ns | -0.366 to +0.366 ns | transistors | ss_cold, -40 C | 0.134 ns | `dac_timing` |
| D, excess delay of integrator 1, of integrator 2, the two weighted as the comparator sees them, and the summing node's lag (printed) | | 1.62 to 2.68, 0.96 to 1.52, 0.79 to 1.22, 1.06 to 1.66, 0.19 to 0.31 ns | transistors | | | `dac_timing` |
| Rising clk to dout, rising and falling, 20 fF load (printed) | | 0.38 to 0.62 and 0.36 to 0.58 ns | transistors | ss_cold (slow), ff_hot (fast) | | `dac_timing` |
| Retiming faults in 200 periods (project) | 0 | 0 | schematic | every corner | | `retime` |
| Main DAC rising against falling edge (project) | -50 to 50 ps | 1.07 ps | transistors | ss_cold, -40 C | 48.9 ps | `dac_timing` |
| Settled reference droop under the DAC current, 10 ohm source (project) | at most 1 mV | 0.47 mV | transistors | ff_hot, -40 C | 0.53 mV | `dac_timing` |
| Largest bank bit, on-resistance times capacitance (project) | at most 78 ps | 64.6 ps | schematic | ss_cold, -40 C | 13.4 ps | `capbank` |
| Summing-node time constant with the comparator as its load (project) | at most 0.5 ns | 0.31 ns | schematic | ss_cold, 85 C | 0.19 ns | `summer` |
| Test path's weight at the summing node, the model parameter that scales the trim reading (project) | 0.0560 to 0.0589 | 0.05738 to 0.05747 | schematic | ss_cold | 0.0014 | `summer` |
| Largest pin current of the summer with vdd at 0 V and the pins up (project, DR-21) | at most 10 uA | 1.98 uA | schematic | ff_hot, 85 C | 8.0 uA | `summer` |
| Test tone's gain at its 0.4 and 1.4 V peaks against its small-signal weight (project, DR-21) | -0.5 to 0.5 % | +0.148 % | schematic | ss_cold, -40 C | 0.35 % | `summer` |
| Start-up reset: off capacitance on a virtual ground, off leakage of a tie and of a state switch, released power, step at release (project) | 5 fF, 1 nA, 1 nA, 20 uW, 1 mV at most | 1.63 fF, 1.4 pA, 5.0 pA, 18.8 uW, 0.55 mV | schematic | ss_cold 85 C, tt 85 C, ss_cold 85 C, ff_hot -40 C, ff_hot 85 C | 1.2 uW on power | `reset_switches`, `reset` |
| Start-up reset: farther edge of the common-mode band from vcm, and with mismatch, 4 seeds (project) | at most 25 mV | 21.1 and 21.7 mV | schematic | ff_hot, 85 C; tt, seed 2 | 3.3 mV | `reset_switches` |
| Integrator frequency before trim, nominal code, integrator 1 and 2 (printed) | | -28.3 to +23.5 % and -28.9 to +22.6 % | transistors | ss_cold (low) and ff_hot (high) | | `trim` |
| Drift from 27 C to either temperature end with the code held, integrator 1 and 2 (printed) | | -3.3 and -3.4 % | transistors | | | `trim` |

"Transistors" means the whole modulator with the front extracted and the other blocks as schematics; "extracted" a row of the drawn front alone. Both trim rows also meet the stretch limit of +-2 %. The procedure picks code 12 at tt, 3 at ss_cold and 26 or 27 at ff_hot. The code that each whole-circuit bench other than `trim` and `sndr` uses comes from AC block runs of both integrators at its own corner (12 at tt); `trim` and `sndr` use the code that the procedure picks on the die's model. The crossed corners (ss at 1.89 V, ff at 1.71 V, sf, fs, and the passives against the transistors) were rerun on this release outside CI, with every row met but the retiming faults at ff_passives_high, 85 C (design notes, Crossed corners).

Under a mismatch seed the judged die is the netlist that the bench simulates. In the `trim` bench the row reads the integrators' AC sweep, and the model's bank time constants and excess delays come from that same sweep, and its DAC path ratios, offsets and noise from decks that list the bias, both integrators and the summer as that sweep does, so they are the judged die's. In `dc_transfer` the judged die is the whole modulator, which lists the same blocks in the same order ahead of the quantizer, clock and reset; that this gives the same draws for them was not checked by a run. Each OTA's gain and output limit, the DAC's levels and edges, the summer's weights and the comparator's offset and hysteresis come from block decks with instances of their own, whose draws are not the judged die's.

The peak SNDR row asks for more than this loop can give: one bit, the (1 - z^-1)^2 noise transfer and an oversampling ratio of 32 peak at 56 to 57.5 dB before any circuit loss. The `sndr` bench sweeps the ideal loop with the same tone and grid (55.66 dB), and the trimmed model of each corner lies within 0.1 dB of it or above it. Three attempts to raise the figure are in the design notes, and the locked row carries them as its out-of-reach records; it stands in `signoff/pending`. The sign-off command reads each of those records as the name of a file and reports, for the first, that there is no file `analysis`, so the row shows as an error on the pending list rather than as a recorded out-of-reach row.

Two figures of this release are not met and stand in `signoff/pending`: the retiming latch at the ff_passives_high crossing, 85 C (two faulty periods of 200, outside CI), and the CI's CPU time (below).

The datasheet, `doc/datasheet.rst`, gives the electrical characteristics over the corners, the trim procedure as a tester runs it with the tolerances on its stimulus, and the curves drawn from this CI run's bench output by `make plots`.

![output spectrum at tt](doc/spectrum_tt.png)

## Layout

moret_front, the first integrator, is drawn by one Magic script (`layout/moret_front.tcl`, with `common.tcl`, `ota.tcl`, `array.tcl`, `resistors.tcl` and `dac.tcl`), which places every device and every straight wire itself. It measures 56,499 um^2 (the CI run's `moret_front.area_um2`).

![moret_front layout](doc/moret_front_layout.png)

- The OTA (145.1 x 83 um, lower right) has its input pair as a common-centroid quad with dummies, mirrors and loads beside their references, and its two halves, with their Miller capacitors and nulling resistors, mirrored about the centre line.
- C_fix (28 units a side) and both trim banks form one array of 5.69 um MIM units (top) with a ring of dummy units; the ten array positions that they leave free hold shorted spares. The two sides are interleaved in common centroid, each binary bit is spread across the array, and the bank switches sit in a row below it, beside their bits.
- R_in and R_d1 are res_high_po segments of 1.41 um, interdigitated, with dummies at both ends (lower middle), and the DAC drivers sit next to them (left).

The layout is built into `build/layout/` by `make layout` and never committed; the PNG is drawn by `layout/plot.py` (`make doc/moret_front_layout.png`).

## Planted faults

Each is a patch in `tests/faults/` that signoff's faults check applies to a copy of the project; the check passes only if the named row or check then fails.

| Fault | Where | Caught by |
|---|---|---|
| `miller_cap_on_first_stage`: the OTA's Miller capacitors strapped to xp and xn, past the nulling resistors, in schematic and layout alike | `moret_front.toml` | `ota_pm_int1` (38 deg at ff_hot, -40 C on the extracted front, in a run of 2026-12-20) |
| `ota_quarter_miller_cap`: the Miller capacitors a quarter of their area in the schematic only | `moret_front.toml` | LVS of the drawn front |
| `resistor_ends_swapped`: R_d1's vg ends taken in the wrong order in the layout script | `moret_front.toml` | LVS |
| `delay_line_loads`: the MOS loads of the delay line's gate part at 1.4 um in place of 4.4 um, so D shrinks from about 2.04 to 1.35 ns at tt | `moret.toml` | `loop_delay_error` (-0.64 and -1.00 ns at tt, -40 and 85 C, on a patched copy, 2026-12-20) |
| `test_resistor_short`: the last of the eight test-path resistor segments on each side at 3.71 um in place of 37.10 um, so the test tone reaches the summing node about 1 dB louder, and the model, which takes the test path's weight from the summer's block run, carries it into the procedure's code | `moret.toml` | `test_weight`, the model's test weight (0.0640 at tt against at most 0.0589, on a patched copy, 2026-12-20); before the row existed, a run at tt on the tree before commit 188858f showed the procedure picking code 7 in place of 10 and integrator 2 at +9.4 % |

## Commands

| Command | What it does |
|---|---|
| `make modulator` | the main job: sets up its Python environment, builds the netlists and the extracted front, and runs the `sine` bench at tt through `signoff sim`, the whole modulator on transistors with the code picked from an AC block run of both integrators, converting a -6 dBFS tone near 250 kHz for 1024 cycles. It prints its progress once a minute and what it simulated, gives the tone level, SNDR and power beside the datasheet rows they match, and writes `build/modulator/spectrum.png` |
| `make test` | the tests: sets up the Python environment, builds the netlists, layout and model, runs the Python tests, then `signoff run` on each configuration in `signoff/`, the two side by side |
| `make layout` | draws moret_front in Magic and extracts it into `build/extracted/` |
| `make crossed` | each block's bench once at the crossed corners, outside CI; writes `build/crossed/table.md` |
| `make testtone` | reads the test tone through the whole modulator at tt (1024 cycles, outside CI; its reading is noise-limited, DR-19) |
| `make model` | builds the real-number model `build/model/moret_model` from `model/moret_model.sv` with Verilator |
| `python3 -m moret.trim CODE=FILE ...` | the trim procedure as a tester runs it: reads one capture a code, prints the readings and `code = N` (datasheet, Trim procedure) |
| `make tracking` | reads the test tone on transistors at tt at the picked code and four codes to each side, beside the model, outside CI (DR-19); writes `build/tracking/table.md` |
| `make sndr-study` | reruns each corner's die from the CI run's `sndr` bench on the model, as built and with the changes that could lift its peak SNDR, outside CI |
| `make trim-study` | runs the trim procedure's whole scan on the model of each die of the CI run's `trim` bench, with the tester's tone level, DC level and tone frequency moved one at a time, outside CI (DR-23); writes `build/trim_study/table.md` |
| `make plots` | draws the datasheet's curves into `doc/` from the CI run's bench output |

From a fresh clone of commit 7ebefbf with an empty HOME, `make modulator` exited 0 in 863 s on 2026-12-20, with other simulations running beside it on this machine. After the build lines it printed the following (its block-run line named codes 0 to 31, while the bench already swept every fourth code and then the codes near the best; the line now says so):

```
MORET at tt (1.80 V, 27 C) on transistors: the sine bench of signoff/moret.toml, as CI runs it
block run: AC sweep of both integrators at codes 0 to 31, to pick the code
transient: code 12, 64 + 1024 cycles (17 us) at tt
  transient running, 0.6 CPU-min so far
  ...
  transient running, 12.6 CPU-min so far
simulated: moret_front extracted, the other blocks schematic, tt, code 12, the code nearest design in the block run of both integrators
figure                this run                    compare with the datasheet's row
tone amplitude error  +0.104 % FS (-6.00 dBFS)    Tone amplitude error (sine, tt; limit -1 to 1 % FS)
SNDR in 1 MHz         55.1 dB                     SNDR of that record (sine, tt)
power                 3.98 mW                     Power, net of all pins (dc_transfer at tt and 0 FS; this is the tone's record)
spectrum: /tmp/freshmod/moret/build/modulator/spectrum.png
```

These are the `sine` figures of the CI run above.

`make test` is what CI runs. `.ci/run` installs its packages first, checks that every tool is present, prints `signoff/pending`, and ends with its time, the CPU time of every bench and of every planted fault's rerun, and the total.

## Tools

The project needs ngspice, xschem, Magic, netgen, KLayout, Verilator with a C++ compiler, the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every bench against the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`. Python 3 with numpy, pytest, matplotlib and Pillow runs the benches' measurements and the tests. The Makefile makes `build/venv` once, a virtual environment of `/usr/bin/python3` with the system's packages, and installs from PyPI any of the four that it lacks, because the python3 first on PATH on this machine has no matplotlib.

## Simulation time

The CI run of commit b2784e4 took 1846 s on this 8-core machine, and `.ci/cpu_times.py` printed 218.6 CPU-minutes in all: 208.2 in the benches and checks of both configurations and 10.4 in the planted faults' reruns. The benches that print their CPU time took `dc_transfer` 17 runs and 94.0 minutes (the longest 6.8 minutes, ss_cold at -0.5 FS), `trim` 12 runs in each configuration, 16.2 and 20.4 minutes, `startup` 7 runs and 17.6 minutes, `sine` one run of 17.2 minutes, `dac_timing` 7.6 and 8.6 minutes, and `sndr` 3 runs and 6.7 minutes; the decks, timed from their logs, took 19.2 minutes, `retime` 7.8 of them. The faults' reruns took 6.7 minutes for `delay_line_loads` (six `dac_timing` runs), 3.0 for `miller_cap_on_first_stage`, and under a minute for each of the other three. The run before it, on commit e2eacb4, printed 227.5 CPU-minutes in 1915 s for the same benches. The aim was to stay below the first release's 188 CPU-minutes without its faults; this release does not, and the row stands in `signoff/pending`.

The cause is the start-up reset: its 117 devices stay in every whole-modulator run, released, and make each transient 1.36 times longer (204.1 against 150.6 s of analysis side by side, design notes). The cuts made in this release, each shown side by side on one core, are:

| Cut | Landed | New | Ratio |
|---|---|---|---|
| The test-path fault caught by `test_weight` on the summer bench, in place of 12 `trim` reruns | about 1300 CPU-s | about 1 s | 0.001 |
| No model built in the DC transfer's mismatch samples (two samples at tt, 0.5 FS, on commit 96bb705 against its successor) | 305.4 and 270.5 CPU-s | 206.4 and 223.1 CPU-s | 0.75 |
| The code searched in two AC sweeps, 14 to 16 codes, where a bench needs only the code (start-up, sine, loop delay, mismatch samples) | 23.2 and 27.1 CPU-s | 13.3 and 15.6 CPU-s | 0.57 |
| The model's timing and comparator block runs on longer steps, in every model build | 31.0 and 24.0 CPU-s | 18.4 and 13.4 CPU-s | 0.59 and 0.56 |
| Start-up runs of the ramp and 60 periods in place of 2 us, with the reset in | about 180 CPU-s a run | 121 to 199 CPU-s a run | about 0.8 |

On a 2-core machine this CI would take about 110 minutes or more (218.6 CPU-minutes on two cores, with the builds and the Python tests on top), an estimate and not a run, which leaves almost nothing of the 120-minute limit.

A 300-cycle run at tt took 117 s of transient analysis before the reset, against 219 s for the first landed bench beside it: 53 %, short of the half that was aimed at. With the reset it takes about 72 % (an estimate from the two ratios, listed in `signoff/pending`). Where the steps and device evaluations go is in the design notes.

## Layout of the tree

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: moret_ota, moret_bias, moret_capbank, moret_dac, moret_quantizer, moret_summer, moret_clock, moret_reset |
| `spice/` | hand-written levels above the leaves: moret_front, moret_int2, moret |
| `layout/` | the Magic script that draws moret_front, its extraction settings and the plot of the layout |
| `benches/` | ngspice decks and the command benches that run the whole modulator |
| `model/` | the real-number SystemVerilog model of the loop |
| `moret/` | Python: bitstream files, sinc2 mean and SNDR, ngspice runs, the integrator block runs, the model's parameters from block runs and its driver, the trim procedure, the merging of extracted fingers, the crossed corners, the datasheet's plots |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, their cases, and the planted faults |
| `doc/` | datasheet, design review, design notes, plots |
