import argparse
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import design, measure, model, modulator, ngspice, parameters, trim

# 4096 periods at twice the procedure's tone: the model puts the reading's spread over dither levels and
# phases at 0.07 dB, against 0.3 to 0.5 dB a code
RECORD = 4096
SETTLE = 64
TONE_BIN = 97
TEST_V = 2.0
STEP = 4


def context_with_front(folder):
    """The typical corner with the drawn front's extracted netlist ahead of the schematics, so it is the one used."""
    context = ngspice.Context(folder, "tt")
    extracted = ngspice.ROOT / "build/extracted/moret_front_merged.spice"
    if not extracted.is_file():
        raise ngspice.SimulationError(f"{extracted} is missing (make layout)")
    context.netlist.write_text(extracted.read_text() + context.netlist.read_text())
    return context


def reading_db(bits):
    return 20 * math.log10(measure.tone(bits, design.FS_HZ, TONE_BIN) / TEST_V)


def transistor_reading(context, code):
    params = {"code": code, "vin_fs": trim.DITHER_V / design.FULL_SCALE, "test_en": 1, "test_fs": TEST_V,
              "test_hz": TONE_BIN * design.FS_HZ / RECORD}
    bits, found = modulator.transient(context, SETTLE + RECORD, params, name=f"tone_code{code}")
    return reading_db(bits[SETTLE:]), found["cpu_s"]


def main():
    parser = argparse.ArgumentParser(description="read the test tone on transistors at three codes and on the model beside them")
    parser.add_argument("--out", default="build/tracking")
    args = parser.parse_args()
    folder = Path(args.out).resolve()

    context = context_with_front(folder)
    die = parameters.die_at(context)
    picked = trim.pick_on_model(die, folder / "captures").code
    codes = [max(picked - STEP, 0), picked, min(picked + STEP, 31)]

    stimulus = model.Stimulus(vin_v=trim.DITHER_V, test_v=TEST_V, test_hz=TONE_BIN * design.FS_HZ / RECORD)
    modelled = {code: reading_db(model.run(die, code, stimulus, RECORD, SETTLE, 1, folder, f"model_code{code}").bits)
                for code in codes}
    with ThreadPoolExecutor(len(codes)) as pool:
        measured = dict(zip(codes, pool.map(lambda code: transistor_reading(context, code), codes)))

    lines = [f"Test-tone reading at tt, transistors (front extracted) against the model, {RECORD} periods, "
             f"tone bin {TONE_BIN} at {TEST_V:g} V, dc input {trim.DITHER_V} V; picked code {picked}", "",
             "| Code | Transistors (dB) | Model (dB) | Difference (dB) | ngspice CPU (s) |", "|---|---|---|---|---|"]
    for code in codes:
        reading, cpu = measured[code]
        lines.append(f"| {code} | {reading:.3f} | {modelled[code]:.3f} | {reading - modelled[code]:+.3f} | {cpu:.0f} |")
    low, high = codes[0], codes[-1]
    lines += ["", f"slope over codes {low} to {high}: transistors {(measured[high][0] - measured[low][0]) / (high - low):.3f} dB a code, "
              f"model {(modelled[high] - modelled[low]) / (high - low):.3f} dB a code"]
    (folder / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
