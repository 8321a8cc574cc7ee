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

The figures come from the CI run of 2026-12-20 (`.ci/run` on a clean clone of commit 7a6ee08, with `../shared` beside it; a second run on commit 155a35f, which changed no circuit or bench figure, gave the same tables to the digit), whose tables are `build/signoff/moret/spec/table.md` and `build/signoff/moret_front/spec/table.md`. It ended with `SIGNOFF OPEN` for `moret` (everything that failed is on `signoff/pending`) and `SIGNOFF PASS` for `moret_front`. Two configurations are judged:

- `signoff/moret.toml` runs the whole modulator on transistors and the real-number model: moret_front drawn and extracted (capacitance only, parallel fingers merged), and the other blocks as xschem schematics with their estimated wire loads. The model's parameters come from block runs in the same bench, at the same corner and seed.
- `signoff/moret_front.toml` runs the drawn first integrator alone on its extracted netlist, and checks its DRC (KLayout and Magic), LVS (netgen) and extraction.

Corners are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low). The rows that run at both temperature ends were run at -40 C and 85 C at each corner, and the trim rows at 27 C with four mismatch seeds at each corner. Each row gives its worst figure, where it occurs, and its margin to the limit. Rows marked "project" are the project's own, in `signoff/moret.toml`; the others are the specification's, in the locked `signoff/moret.limits.toml` and `signoff/moret_front.limits.toml`. moret_front's rows read the same in both configurations.

| Figure | Limit | Result | Source | Worst case | Margin | Bench |
|---|---|---|---|---|---|---|
| First integrator's frequency after trim, at the code the procedure picks on each die's model | -4 to 4 % | -0.97 to +1.92 % | extracted front, both configurations | tt, seed 2 | 2.09 % | `trim` |
| Second integrator's frequency after trim, at the same code | -4 to 4 % | -1.96 to +1.49 % | schematic | ss_cold, seed 2 | 2.04 % | `trim` |
| Peak SNDR in 1 MHz with thermal noise, trimmed at 27 C | at least 58 dB | **missed, out of reach**: 55.71 (tt), 55.86 (ss_cold), 55.59 dB (ff_hot); the ideal loop on the same sweep 55.66 dB | model | ff_hot | -2.41 dB | `sndr` |
| Model DC transfer minus the transistors' at -0.5, 0 and +0.5 FS | -0.5 to 0.5 % FS | -0.147 to +0.122 % FS | model against transistors | ff_hot, -0.5 FS | 0.35 % FS | `dc_transfer` |
| First OTA's loop unity-gain frequency, codes 0 and 31 | at least 100 MHz at ss_cold | 111.9 MHz | extracted | ss_cold, 85 C, code 0 | 11.9 MHz | `loop1` |
| First OTA's differential phase margin | at least 55 deg | 63.8 deg | extracted | ff_hot, 85 C | 8.8 deg | `loop1` |
| First OTA's CMFB loop phase margin | at least 55 deg | 61.4 deg | extracted | ff_hot, 85 C | 6.4 deg | `loop1` |
| Clock edge to the main DAC output settled within 1 % | at most 3.9 ns | 0.83 ns | extracted | ss_cold, 85 C | 3.07 ns | `dac_timing` |
| Second OTA's loop unity-gain frequency, codes 0 and 31 | at least 100 MHz at ss_cold | 131.2 MHz | schematic | ss_cold, 85 C, code 0 | 31.2 MHz | `loop2` |
| Second OTA's differential phase margin | at least 55 deg | 66.2 deg | schematic | ss_cold, -40 C | 11.2 deg | `loop2` |
| Second OTA's CMFB loop phase margin | at least 55 deg | 66.5 deg | schematic | ff_hot, 85 C | 11.5 deg | `loop2` |
| Tone amplitude in the bitstream against the input, -6 dBFS near 250 kHz, 1024 cycles | -1 to 1 % FS | +0.103 % FS | transistors | tt, code 12 | 0.90 % FS | `sine` |
| SNDR of that record in 1 MHz (1024 samples, printed only) | | 54.6 dB | transistors | tt | | `sine` |
| DC transfer, sinc2 mean of the last 256 of 300 cycles at -0.5, 0 and +0.5 FS | -1 to 1 % FS | -0.085 to +0.049 % FS | transistors | ss_cold, -0.5 FS | 0.91 % FS | `dc_transfer` |
| DC transfer with mismatch, 4 seeds at tt, +-0.5 FS | -1 to 1 % FS | -0.256 to +0.293 % FS | transistors | +0.5 FS, seed 2 | 0.71 % FS | `dc_transfer` |
| Power from every supply and reference pin, net (vdd 3.959, vrefp 0.069, vrefn -0.020, vcm 0.000 mW) | at most 10 mW at tt | 4.01 mW | transistors | tt, 0 FS | 5.99 mW | `dc_transfer` |
| Supply at its value to both OTA output common modes within 25 mV of vcm, worst of a 20 ns and a 500 ns ramp | at most 687.5 ns | 434 ns | transistors | ff_hot, 85 C, 20 ns ramp | 253 ns | `startup` |
| Supply at its value to both integrators' states back inside their settled range (project, DR-16) | at most 687.5 ns | **missed**: 1054.9 ns at ss_cold, 85 C; 714.1 ns at tt, -40 C; 689.9 ns at ff_hot, 85 C | transistors | ss_cold, 85 C, 20 ns ramp | -367 ns | `startup` |
| The same at ss, 1.89 V, -40 C (project, a crossed corner) | at most 687.5 ns | 643.2 ns | transistors | 20 ns ramp | 44 ns | `startup` |
| Effective loop-delay error, with each integrator's excess delay measured at the corner (project, DR-17) | -0.5 to 0.5 ns | -0.287 to +0.254 ns | transistors | ff_hot, 85 C | 0.21 ns | `dac_timing` |
| Excess delay of integrator 1, integrator 2, and the two weighted as the comparator sees them (printed) | | 0.96 to 1.52, 0.79 to 1.22, 1.06 to 1.66 ns | transistors | | | `dac_timing` |
| Retiming faults in 200 periods (project) | 0 | 0 | schematic | every corner | | `retime` |
| Main DAC rising against falling edge (project) | -50 to 50 ps | 1.08 ps | transistors | ss_cold, -40 C | 48.9 ps | `dac_timing` |
| Settled reference droop under the DAC current, 10 ohm source (project) | at most 1 mV | 0.47 mV | transistors | ff_hot, -40 C | 0.53 mV | `dac_timing` |
| Largest bank bit, on-resistance times capacitance (project) | at most 78 ps | 64.6 ps | schematic | ss_cold, -40 C | 13.4 ps | `capbank` |
| Summing-node time constant (project) | at most 0.5 ns | 0.37 ns | schematic | ss_cold, 85 C | 0.13 ns | `summer` |
| Integrator frequency before trim, nominal code, integrator 1 and 2 (printed) | | -28.3 to +23.5 % and -28.9 to +22.6 % | transistors | ss_cold (low) and ff_hot (high) | | `trim` |
| Drift from 27 C to either temperature end with the code held, integrator 1 and 2 (printed) | | -3.3 and -3.4 % | transistors | | | `trim` |

"Transistors" means the whole modulator with the front extracted and the other blocks as schematics; "extracted" a row of the drawn front alone. Both trim rows also meet the stretch limit of +-2 %. The code that each whole-circuit bench other than `trim` and `sndr` uses comes from an AC block run of both integrators at its own corner (12 at tt); `trim` and `sndr` use the code that the procedure picks on the die's model. The crossed corners (ss at 1.89 V, ff at 1.71 V, sf, fs, and the passives against the transistors) are run outside CI by `make crossed`; their table in `doc/design_notes.rst` predates the bank change of commit 188858f and was not rerun.

The peak SNDR row asks for more than this loop can give: one bit, the (1 - z^-1)^2 noise transfer and an oversampling ratio of 32 peak at 56 to 57.5 dB before any circuit loss. The `sndr` bench sweeps the ideal loop with the same tone and grid, and the trimmed model of each corner lies within 0.1 dB of it or above it. Three attempts to raise the figure are in the design notes; the row stands in `signoff/pending` as out of reach. The states' start-up row is the circuit figure of this release that is missed: when the OTAs' common-mode loops take hold after the supply ramp, the outputs fall and drag the virtual grounds below the input pair's range, and the one-bit loop then rings down from that overload. A study with ideal switches shows that a reset of the integrators' states, released after the common modes settle, meets the row; it is not built yet.

The datasheet, `doc/datasheet.rst`, gives the electrical characteristics over the corners, the trim procedure as a tester runs it, and the curves drawn from this run by `make plots`.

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

`make test` is what CI runs. `.ci/run` installs its packages first, checks that every tool is present, prints `signoff/pending`, and ends with its time, the CPU time of every bench and of every planted fault's rerun, and the total.

## Tools

The project needs ngspice, xschem, Magic, netgen, KLayout, Verilator with a C++ compiler, the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every bench against the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`. Python 3 with numpy, pytest, matplotlib and Pillow runs the benches' measurements and the tests. The Makefile makes `build/venv` once, a virtual environment of `/usr/bin/python3` with the system's packages, and installs from PyPI any of the four that it lacks, because the python3 first on PATH on this machine has no matplotlib.

## Simulation time

The CI run above took 1638 s on this 8-core machine, 188 CPU-minutes in all. Its benches printed, in CPU time of ngspice and the model: `dc_transfer` 17 runs and 66.1 minutes in all (the longest 4.6 minutes, ss_cold at 0 FS), `startup` 7 runs and 21.4 minutes, `trim` 12 runs in each configuration, 16.0 and 19.5 minutes, `sine` one run of 13.2 minutes, the longest single bench run, `dac_timing` 6.3 and 7.5 minutes, and `sndr` 3 runs and 6.6 minutes. The model's own runs take seconds; its block runs take about 50 CPU-seconds at each corner and seed. The second run, on commit 155a35f, took 2002 s and 230 CPU-minutes for the same simulations: the unchanged `sine` deck alone took 17.0 CPU-minutes against 13.2, so the machine ran about a quarter slower that hour. On a 2-core machine CI would take about 95 to 120 minutes by these two runs, an estimate from their CPU time and not a run, so the 120-minute limit has little margin left on a slow host.

One 300-cycle run at tt takes 117 s of transient analysis, against 219 s for the landed bench run beside it on the same machine: 53 % of it, short of the half that was aimed at (listed in `signoff/pending`). Where the steps and device evaluations go is in the design notes.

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
