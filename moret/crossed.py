import argparse
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "benches/crossed.toml"
CORNERS = ["ss_high_supply", "ff_low_supply", "sf", "fs", "ff_passives_high", "ss_passives_low"]
BENCHES = ["loop1", "loop2", "dac_timing", "retime", "capbank", "summer", "quantizer", "timing_offset", "ota_dc", "ota_noise", "ota_startup", "startup"]
ROW = re.compile(r"^row (\w+), (met|missed|measured|not measured)[^:]*: (.*)$")


def run(bench, corner, folder):
    """One signoff sim of a bench at a crossed corner; returns [(row, status, text)], or a failure.

    A bench that no row uses gives its printed figures, one entry for each run, marked as printed.
    """
    # one core a run, so that --jobs is the number of simulations side by side
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-D", f"run={bench}_{corner}", "-j", "1"]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{bench}_{corner}.log").write_text(done.stdout + done.stderr)
    return parse(bench, corner, done.stdout, done.returncode)


def parse(bench, corner, output, code):
    lines = output.splitlines()
    rows = [match.groups() for match in map(ROW.match, lines) if match]
    if not rows:
        rows = [("(figures)", "printed", line.split(": ", 1)[1]) for line in lines if line.startswith(f"{bench} {corner}") and ": " in line]
    if not rows:
        return [("(bench)", "failed", f"exit code {code}, no rows or figures; see {bench}_{corner}.log")]
    return rows


def table(results):
    lines = ["| Bench | Corner | Row | Status | Worst figure |", "|---|---|---|---|---|"]
    for (bench, corner), rows in results.items():
        lines += [f"| {bench} | {corner} | {row} | {status} | {text} |" for row, status, text in rows]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="run each block's bench at the crossed corners and tabulate the rows")
    parser.add_argument("--out", default="build/crossed")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--bench", action="append", help="only these benches")
    args = parser.parse_args()

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    cases = [(bench, corner) for bench in args.bench or BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip(cases, pool.map(lambda case: run(*case, folder), cases)))
    (folder / "table.md").write_text(table(results))
    print(table(results), end="")
    failed = [case for case, rows in results.items() if any(status in ("missed", "failed") for _, status, _ in rows)]
    print(f"crossed corners: {len(cases)} runs, {len(failed)} with a missed row or a failed run")
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
