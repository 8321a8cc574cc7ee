import argparse
import dataclasses
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import design, model, trim

# the tester's tone level, DC level and tone frequency against the procedure's, each moved alone
AMPLITUDES = (0.90, 0.95, 0.98, 0.99, 0.995, 1.005, 1.01, 1.02, 1.05, 1.10)
DC_LEVELS_V = (0.0, 0.0135, 0.020, 0.0241, 0.0261, 0.0281, 0.0301, 0.035, 0.040, 0.0467, 0.060)
BIN_OFFSETS = (0.05, 0.1, 0.25, 0.5)


@dataclasses.dataclass(frozen=True)
class Variant:
    name: str
    value: float
    stimulus: model.Stimulus


def variants():
    nominal = trim.stimulus()
    yield Variant("nominal", 1.0, nominal)
    for factor in AMPLITUDES:
        yield Variant("tone level", factor, dataclasses.replace(nominal, test_v=trim.TEST_V * factor))
    for level in DC_LEVELS_V:
        yield Variant("dc level (V)", level, dataclasses.replace(nominal, vin_v=level))
    for offset in BIN_OFFSETS:
        hertz = (trim.TONE_BIN + offset) * design.FS_HZ / trim.CAPTURE
        yield Variant("tone offset (bins)", offset, dataclasses.replace(nominal, test_hz=hertz))


def bank_tau(die, stage, code):
    """The die's integrator time constant at a code, from its bank fit, which model.Parameters holds."""
    bits = design.code_bits(code)
    return getattr(die, f"rc{stage}_fixed_s") + sum(getattr(die, f"rc{stage}_bit{bit}_s") for bit, on in enumerate(bits) if on)


def errors_pct(die, code):
    """Each integrator's unity-gain frequency against design at a code, in %, from the die's bank fit."""
    designs = (design.R_IN * design.C_DESIGN, design.R_2 * design.C_DESIGN)
    return tuple(100 * (designs[stage - 1] / bank_tau(die, stage, code) - 1) for stage in (1, 2))


def pick(die, stimulus, folder):
    """The procedure's scan on the die's model with a tester whose stimulus differs from the procedure's."""
    def reader(code):
        bits = model.run(die, code, stimulus, trim.CAPTURE, trim.SETTLE, 1, folder, f"code{code:02d}").bits
        return trim.reading_db(bits)

    return trim.scan(reader)


def study(die, folder):
    rows = []
    for variant in variants():
        try:
            code = pick(die, variant.stimulus, folder).code
            first, second = errors_pct(die, code)
            rows.append((variant.name, variant.value, code, first, second, ""))
        except trim.TrimError as error:
            rows.append((variant.name, variant.value, None, None, None, str(error)))
    return rows


def summary(results):
    """For each change of the tester's, the dies whose code moved and the worst error of either integrator.

    results holds {die: rows of study()}; a rejected die counts as moved, with no error.
    """
    table = {}
    for rows in results.values():
        nominal = next(row[2] for row in rows if row[0] == "nominal")
        for change, value, code, first, second, _ in rows:
            moved, worst = table.get((change, value), (0, 0.0))
            errors = [abs(first), abs(second)] if code is not None else []
            table[change, value] = (moved + (code != nominal), max([worst, *errors]))
    return table


def main():
    parser = argparse.ArgumentParser(description="picked code against the tester's tone level, DC level and tone frequency")
    parser.add_argument("runs", nargs="+", help="trim bench run folders, each holding captures/*.params")
    parser.add_argument("--out", default="build/trim_study")
    parser.add_argument("--jobs", type=int, default=1, help="dies studied side by side")
    args = parser.parse_args()

    lines = ["| Die | Tester's change | Value | Code | Integrator 1 (%) | Integrator 2 (%) |", "|---|---|---|---|---|---|"]
    dies = {}
    for run in args.runs:
        files = sorted(Path(run, "captures").glob("*.params"))
        if not files:
            parser.error(f"{run} holds no captures/*.params")
        dies[Path(run).name] = model.read_parameters(files[0])[0]
    with ThreadPoolExecutor(args.jobs) as pool:
        studied = pool.map(lambda name: study(dies[name], Path(args.out) / name), dies)
        results = dict(zip(dies, studied))
    for name, rows in results.items():
        for change, value, code, first, second, failure in rows:
            if code is None:
                lines.append(f"| {name} | {change} | {value:g} | rejected | {failure} | |")
            else:
                lines.append(f"| {name} | {change} | {value:g} | {code} | {first:+.2f} | {second:+.2f} |")
            print(lines[-1], flush=True)
    lines += ["", f"| Tester's change | Value | Dies whose code moved, of {len(results)} | Worst error of either integrator (%) |",
              "|---|---|---|---|"]
    for (change, value), (moved, worst) in summary(results).items():
        lines.append(f"| {change} | {value:g} | {moved} | {worst:.2f} |")
    print("\n".join(lines[-len(summary(results)) - 2:]))
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "table.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
