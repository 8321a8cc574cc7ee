import argparse
import dataclasses
from pathlib import Path

from . import model, performance, trim

ATTEMPTS = ("as built", "code picked at the corner's temperature", "no loop-delay error", "ideal OTAs")


def variants(die, code, folder):
    """The die as built and the changes that could lift its SNDR, each with its code."""
    yield ATTEMPTS[0], die, code
    yield ATTEMPTS[1], die, trim.pick_on_model(die, folder / "retrim").code
    timed = dataclasses.replace(die, excess1_s=0.0, excess2_s=0.0, main_delay_s=0.0, summer_tau_s=0.0)
    yield ATTEMPTS[2], timed, code
    ideal = dataclasses.replace(timed, gain1=1e12, gain2=1e12, limit1_v=1e6, limit2_v=1e6, offset1_v=0.0, offset2_v=0.0,
                                comparator_offset_v=0.0, comparator_hysteresis_v=0.0)
    yield ATTEMPTS[3], ideal, code


def main():
    parser = argparse.ArgumentParser(description="peak SNDR of each corner's die as built and with the changes that could lift it")
    parser.add_argument("runs", nargs="+", help="sndr bench run folders, each holding sweep/*.params")
    parser.add_argument("--out", default="build/sndr_study")
    args = parser.parse_args()

    lines = ["| Corner run | Change | Code | Peak SNDR (dB) | At (dBFS) |", "|---|---|---|---|---|"]
    for run in args.runs:
        files = sorted(Path(run, "sweep").glob("*.params"))
        if not files:
            parser.error(f"{run} holds no sweep/*.params")
        die, code = model.read_parameters(files[0])
        folder = Path(args.out) / Path(run).name
        for name, changed, used in variants(die, code, folder):
            figures = performance.sndr_sweep(changed, used, folder / name.replace(" ", "_").replace("'", ""))
            best, where = performance.peak(performance.AMPLITUDES_DBFS, figures)
            lines.append(f"| {Path(run).name} | {name} | {used} | {best:.2f} | {where:.1f} |")
            print(lines[-1], flush=True)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
