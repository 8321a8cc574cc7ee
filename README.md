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

The figures come from the CI run of 2026-12-20 (`.ci/run` on a clean clone of commit 132b0ba, with `../shared` beside it; an earlier run on commit 6deb6b1 gave the same tables to the digit), whose tables are `build/signoff/moret/spec/table.md` and `build/signoff/moret_front/spec/table.md`. Two configurations are judged:

- `signoff/moret.toml` runs the whole modulator on transistors: moret_front drawn and extracted (capacitance only, parallel fingers merged), and the other blocks as xschem schematics with their estimated wire loads.
- `signoff/moret_front.toml` runs the drawn first integrator alone on its extracted netlist, and checks its DRC (KLayout and Magic), LVS (netgen) and extraction.

The schematic column for moret_front's rows is `signoff sim signoff/moret_front.toml loop1 dac_timing --schematic`, run on commit 6deb6b1 on 2026-12-20, whose circuit is the same. That schematic has no wire loads, which left it when the layout was drawn. The column "with the front extracted" holds every figure of the CI run: moret_front's rows from either configuration (they agree to the digit), and all other rows from the whole modulator, whose other blocks are schematics. The worst case and the margin are those of that column.

Corners are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low). The rows that run at both temperature ends were run at -40 C and 85 C at each corner. Each row gives its worst figure, where it occurs, and its margin to the limit. Rows marked "project" are the project's own, in `signoff/moret.toml`; the others are the specification's, in the locked `signoff/moret.limits.toml` and `signoff/moret_front.limits.toml`.

| Figure | Limit | Schematic of the front | With the front extracted | Worst case | Margin | Bench |
|---|---|---|---|---|---|---|
| First OTA's loop unity-gain frequency, codes 0 and 31 | at least 100 MHz at ss_cold | 134.4 MHz | 115.5 MHz | ss_cold, 85 C, code 0 | 15.5 MHz | `loop1` |
| First OTA's differential phase margin | at least 55 deg | 65.0 deg | 62.5 deg | ff_hot, 85 C | 7.5 deg | `loop1` |
| First OTA's CMFB loop phase margin | at least 55 deg | 65.2 deg | 60.9 deg | ff_hot, 85 C | 5.9 deg | `loop1` |
| Clock edge to the main DAC output settled within 1 % | at most 3.9 ns | 0.78 ns | 0.83 ns | ss_cold, 85 C | 3.07 ns | `dac_timing` |
| Second OTA's loop unity-gain frequency, codes 0 and 31 | at least 100 MHz at ss_cold | | 132.7 MHz | ss_cold, 85 C, code 0 | 32.7 MHz | `loop2` |
| Second OTA's differential phase margin | at least 55 deg | | 65.8 deg | ss_cold, -40 C | 10.8 deg | `loop2` |
| Second OTA's CMFB loop phase margin | at least 55 deg | | 66.4 deg | ff_hot, 85 C | 11.4 deg | `loop2` |
| Tone amplitude in the bitstream against the input, -6 dBFS near 250 kHz, 1024 cycles | -1 to 1 % FS | | +0.087 % FS | tt, code 10 | 0.91 % FS | `sine` |
| SNDR of that record in 1 MHz (1024 samples, printed only) | | | 55.9 dB | tt | | `sine` |
| DC transfer, sinc2 mean of the last 256 of 300 cycles at -0.5, 0 and +0.5 FS | -1 to 1 % FS | | -0.049 to +0.061 % FS | ss_cold, +0.5 FS | 0.94 % FS | `dc_transfer` |
| DC transfer with mismatch, 4 seeds at tt, +-0.5 FS | -1 to 1 % FS | | -0.281 to +0.269 % FS | -0.5 FS, seed 1 | 0.72 % FS | `dc_transfer` |
| Power from every supply and reference pin, net (vdd 3.954, vrefp 0.069, vrefn -0.020, vcm 0.000 mW) | at most 10 mW at tt | | 4.00 mW | tt, 0 FS | 6.0 mW | `dc_transfer` |
| Supply at its value to both OTA output common modes within 25 mV of vcm, worst of a 20 ns and a 500 ns ramp | at most 687.5 ns | | 439 ns | ff_hot, 85 C, 20 ns ramp | 248 ns | `startup` |
| Supply at its value to both integrators' states back inside their settled range (project, DR-16) | at most 687.5 ns | | **missed**: 720 ns at ff_hot, -40 C; 690 ns at ff_hot, 85 C; no settled range within 2 us at tt, -40 C | ff_hot, -40 C | -33 ns | `startup` |
| The same at ss, 1.89 V, -40 C (project, a crossed corner) | at most 687.5 ns | | **missed**: 690 ns | 20 ns ramp | -2.7 ns | `startup` |
| Effective loop-delay error, with each integrator's excess delay measured at the corner (project, DR-17) | -0.5 to 0.5 ns | | -0.276 to +0.267 ns | ff_hot, 85 C | 0.22 ns | `dac_timing` |
| Excess delay of integrator 1, integrator 2, and the two weighted as the comparator sees them (printed) | | | 0.93 to 1.48, 0.78 to 1.21, 1.05 to 1.63 ns | | | `dac_timing` |
| Retiming faults in 200 periods (project) | 0 | | 0 | every corner | | `retime` |
| Main DAC rising against falling edge (project) | -50 to 50 ps | | 1.08 ps | ss_cold, -40 C | 48.9 ps | `dac_timing` |
| Settled reference droop under the DAC current, 10 ohm source (project) | at most 1 mV | | 0.47 mV | ff_hot, -40 C | 0.53 mV | `dac_timing` |
| Largest bank bit, on-resistance times capacitance (project) | at most 78 ps | | 64.6 ps | ss_cold, -40 C | 13.4 ps | `capbank` |
| Summing-node time constant (project) | at most 0.5 ns | | 0.37 ns | ss_cold, 85 C | 0.13 ns | `summer` |
| Integrator frequency spread before trim, nominal code, integrator 1 and 2 (printed) | | | -28.1 to +24.0 % and -25.3 to +30.9 % | ss_cold (low) and ff_hot (high), 4 seeds each | | `trim` |
| Drift from 27 C to either temperature end with the code held, integrator 1 and 2 (printed) | | | -3.3 and -3.4 % | | | `trim` |
| Integrator frequency after trim, both integrators, both configurations | -4 to 4 % | | not measured: needs the trim procedure and the model | | | `trim` |
| Peak SNDR in 1 MHz with thermal noise (model) | at least 58 dB | | not measured: needs the model | | | |
| Model against transistors on the DC transfer | -0.5 to 0.5 % FS | | not measured: needs the model | | | |

The code that each whole-circuit bench uses comes from an AC block run of both integrators at its own corner (10 at tt). The power is above the plan's 4 mW target by 3 uW, after the second stage of both OTAs was raised by 1.4 times for the drawn bank's load (see the design notes). The crossed corners (ss at 1.89 V, ff at 1.71 V, sf, fs, and the passives against the transistors) are run outside CI by `make crossed`; their table is in `doc/design_notes.rst`. Every block row is met there, and the states' start-up is missed at two of them.

The states' start-up rows are the circuit figures of this step that are missed. When the OTAs' common-mode loops take hold after the supply ramp, the outputs fall and drag the virtual grounds below the input pair's range, both outputs sit near 0 V for about 100 ns, and the loop then rings down from that overload for 25 to 40 periods. A study with ideal switches shows that a reset of the integrators' states, released after the common modes settle, meets the row; it is not built yet. The cause and the three attempts are in the design notes.

![output spectrum at tt](doc/sine_tt_spectrum.png)

The spectrum is that of the `sine` record of the CI run above (64 settling cycles dropped), drawn by `python3 -m moret.plots build/signoff/moret/spec/sine/tt/sine.bits doc/sine_tt_spectrum.png --skip 64`.

## Layout

moret_front, the first integrator, is drawn by one Magic script (`layout/moret_front.tcl`, with `common.tcl`, `ota.tcl`, `array.tcl`, `resistors.tcl` and `dac.tcl`), which places every device and every straight wire itself. It measures 56,499 um^2 (the CI run's `moret_front.area_um2`).

![moret_front layout](doc/moret_front_layout.png)

- The OTA (145.1 x 83 um, lower right) has its input pair as a common-centroid quad with dummies, mirrors and loads beside their references, and its two halves, with their Miller capacitors and nulling resistors, mirrored about the centre line.
- C_fix and both trim banks form one array of 5.69 um MIM units (top) with a ring of dummy units. The two sides are interleaved in common centroid, each binary bit is spread across the array, and the bank switches sit in a row below it, beside their bits.
- R_in and R_d1 are res_high_po segments of 1.41 um, interdigitated, with dummies at both ends (lower middle), and the DAC drivers sit next to them (left).

The layout is built into `build/layout/` by `make layout` and never committed; the PNG is drawn by `layout/plot.py` (`make doc/moret_front_layout.png`).

## Planted faults

Each is a patch in `tests/faults/` that signoff's faults check applies to a copy of the project; the check passes only if the named row or check then fails.

| Fault | Where | Caught by |
|---|---|---|
| `miller_cap_on_first_stage`: the OTA's Miller capacitors strapped to xp and xn, past the nulling resistors, in schematic and layout alike | `moret_front.toml` | `ota_pm_int1` (38 deg at ff_hot, -40 C on the extracted front, in a run of 2026-12-20) |
| `ota_quarter_miller_cap`: the Miller capacitors a quarter of their area in the schematic only | `moret_front.toml` | LVS of the drawn front |
| `resistor_ends_swapped`: R_d1's vg ends taken in the wrong order in the layout script | `moret_front.toml` | LVS |
| `delay_line_loads`: the delay line's MOS loads at 1.3 um in place of 5.3 um, so D shrinks from about 1.8 to 0.7 ns | `moret.toml` | `loop_delay_error` |

## Commands

| Command | What it does |
|---|---|
| `make modulator` | the main job: netlists the cells and runs the whole modulator on transistors at tt, picks the code from an AC block run of both integrators, converts a -6 dBFS tone near 250 kHz for 1024 cycles, prints the tone level, SNDR and power, and writes `build/modulator/spectrum.png` |
| `make test` | the tests: the Python tests, then `signoff run` on each configuration in `signoff/`, the two side by side |
| `make layout` | draws moret_front in Magic and extracts it into `build/extracted/` |
| `make crossed` | each block's bench once at the crossed corners, outside CI; writes `build/crossed/table.md` |
| `make testtone` | reads the test tone through the whole modulator at tt (1024 cycles, outside CI; its reading is noise-limited, DR-19) |

`make test` is what CI runs. `.ci/run` installs its packages first, checks that every tool is present, prints `signoff/pending`, and ends with its time and the CPU time of each bench.

## Tools

The project needs ngspice, xschem, Magic, netgen, KLayout, the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every bench against the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`. Python 3 with numpy, pytest and matplotlib runs the benches' measurements and the tests.

## Simulation time

The CI run above took 1205 s on this 8-core machine. Its benches printed, in CPU time of ngspice: `dc_transfer` 17 runs and 61.2 minutes in all (the longest 4.3 minutes, ss_cold at +0.5 FS), `startup` 7 runs and 25.2 minutes (the longest 4.0), `sine` one run of 12.8 minutes, the longest single bench run, `dac_timing` 9.9 and 6.9 minutes in the two configurations, and `trim` 5.0 minutes. The whole-modulator transients take most of it, and their records cannot be shortened without cutting a row. Those benches add up to about 121 CPU-minutes, so on a 2-core machine CI would take about 70 minutes, an estimate from these figures and not a run, within the 120-minute limit.

One 300-cycle run at tt now takes 117 s of transient analysis, against 219 s for the landed bench run beside it on the same machine: 53 % of it, short of the half that was aimed at (listed in `signoff/pending`). The landed bench ran its record twice; the other gains came from device bypass and a nodeset for the integrators' code sweep, against a heavier extracted front and a larger second stage. Where the steps and device evaluations go is in the design notes.

## Layout of the tree

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: moret_ota, moret_bias, moret_capbank, moret_dac, moret_quantizer, moret_summer, moret_clock |
| `spice/` | hand-written levels above the leaves: moret_front, moret_int2, moret |
| `layout/` | the Magic script that draws moret_front, its extraction settings and the plot of the layout |
| `benches/` | ngspice decks and the command benches that run the whole modulator |
| `moret/` | Python: bitstream files, sinc2 mean and SNDR, ngspice runs, the integrator block runs, the merging of extracted fingers, the crossed corners |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, their cases, and the planted faults |
| `doc/` | design review, design notes, plots |
