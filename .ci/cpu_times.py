import json
import math
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^cpu_s = (.*)$", re.M)
ROOT = Path("build/signoff")


class CostError(RuntimeError):
    pass


def birth_time(path):
    """When the file was created, from statx; None where the file system keeps no creation time."""
    done = subprocess.run(["stat", "-c", "%W", str(path)], capture_output=True, text=True)
    if done.returncode:
        raise CostError(f"{path}: stat failed: {done.stderr.strip()}")
    value = float(done.stdout.strip() or 0)
    return value if value > 0 else None


def printed_cpu(path):
    """The last cpu_s a log prints, in seconds; None if it prints none."""
    found = FIGURE.findall(path.read_text(errors="replace"))
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        raise CostError(f"{path}: cpu_s = {found[-1].strip()} is no number") from None
    if not math.isfinite(value) or value < 0:
        raise CostError(f"{path}: cpu_s = {found[-1].strip()} is no CPU time")
    return value


def wall_time(path, birth=birth_time):
    """Seconds from a log's creation to its last write; None without a creation time."""
    start = birth(path)
    if start is None:
        return None
    seconds = path.stat().st_mtime - start
    if seconds < 0:
        raise CostError(f"{path}: last written before it was created")
    return seconds


def run_time(folder, birth=birth_time):
    """One run's time and how it was read: ('printed', s), ('wall', s) or ('unknown', None).

    A command bench must print cpu_s. A deck that prints none (nor does its post) is timed by its log, which
    bounds a one-thread ngspice run's CPU time from above.
    """
    command, deck, post = folder / "command.log", folder / "run.log", folder / "post.log"
    if command.is_file():
        value = printed_cpu(command)
        if value is None:
            raise CostError(f"{command}: the command bench printed no cpu_s")
        return "printed", value
    if not deck.is_file():
        raise CostError(f"{folder}: a run with neither command.log nor run.log")
    if post.is_file():
        value = printed_cpu(post)
        if value is not None:
            return "printed", value
    times = [wall_time(log, birth) for log in (deck, post) if log.is_file()]
    if any(value is None for value in times):
        return "unknown", None
    return "wall", sum(times)


def bench_runs(spec, birth=birth_time):
    """{bench: [(point, how, seconds)]} for every run folder under a spec folder."""
    runs = defaultdict(list)
    if not spec.is_dir():
        return runs
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        points = sorted(path for path in bench.iterdir() if path.is_dir())
        if not points:
            raise CostError(f"{bench}: a bench with no run")
        for point in points:
            runs[bench.name].append((point.name, *run_time(point, birth)))
    return runs


def check_seconds(report, skip=("spec", "faults")):
    """{check: wall seconds} of the checks that a report.json lists, but those in skip."""
    try:
        checks = json.loads(report.read_text())["checks"]
        found = {name: float(check["seconds"]) for name, check in checks.items() if name not in skip}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CostError(f"{report}: no check times ({error})") from None
    for name, value in found.items():
        if not math.isfinite(value) or value < 0:
            raise CostError(f"{report}: check {name} took {value} s")
    return found


def configuration(folder, birth=birth_time):
    """Bench runs, fault reruns and other checks of one configuration's sign-off folder."""
    report = folder / "report.json"
    if not report.is_file():
        raise CostError(f"{folder}: no report.json, so the run did not finish")
    found = {"benches": bench_runs(folder / "spec", birth), "faults": {}, "checks": check_seconds(report)}
    faults = folder / "faults"
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()) if faults.is_dir() else []:
        rerun = fault / "run" / "report.json"
        if not rerun.is_file():
            raise CostError(f"{fault}: the fault's rerun left no report.json")
        build = fault / "build.log"
        found["faults"][fault.name] = {
            "benches": bench_runs(fault / "run" / "spec", birth),
            "checks": check_seconds(rerun),
            "build": wall_time(build, birth) if build.is_file() else 0.0,
        }
    return found


def minutes(seconds):
    return f"{seconds / 60:.1f} min"


def summary(runs):
    """Runs, minutes and how they were read, for one bench's list of (point, how, seconds)."""
    known = [(seconds, point) for point, how, seconds in runs if seconds is not None]
    hows = {how for _, how, _ in runs}
    text = f"{len(runs)} run{'s' if len(runs) != 1 else ''}, {minutes(sum(seconds for seconds, _ in known))}"
    if "wall" in hows:
        text += " (wall time of the decks' logs)"
    if "unknown" in hows:
        text += f", {sum(how == 'unknown' for _, how, _ in runs)} runs not counted"
    if known and len(runs) > 1:
        longest, where = max(known)
        text += f", longest {minutes(longest)} ({where})"
    return text


def configurations(folder=Path("signoff")):
    """The names of the sign-off configurations, whose runs CI makes; extraction leaves folders of its own beside them."""
    return sorted(path.stem for path in folder.glob("*.toml") if not path.name.endswith(".limits.toml"))


def report(root=ROOT, birth=birth_time, out=print, names=None):
    if names is None:
        folders = sorted(path for path in root.glob("*") if path.is_dir()) if root.is_dir() else []
    else:
        folders = [root / name for name in names]
        missing = [folder for folder in folders if not folder.is_dir()]
        if missing:
            raise CostError(f"no sign-off run of {', '.join(folder.name for folder in missing)} under {root}")
    if not folders:
        raise CostError(f"no sign-off run under {root}")
    found = {folder.name: configuration(folder, birth) for folder in folders}
    totals, configs = defaultdict(float), defaultdict(float)
    uncounted = []

    def add(kind, how, seconds, name):
        totals[kind, how] += seconds
        configs[name] += seconds

    def add_runs(kind, runs, name, where):
        for point, how, seconds in runs:
            if seconds is None:
                uncounted.append(f"{where} {point}")
            else:
                add(kind, how, seconds, name)

    out("CPU time of each bench, all its runs, from the cpu_s line each prints (ngspice and the model); a deck that prints "
        "none is timed from its log's creation to its last write, which bounds a one-thread run's CPU time from above")
    for name, config in found.items():
        for bench, runs in sorted(config["benches"].items(), key=lambda item: -sum(s or 0 for _, _, s in item[1])):
            out(f"  {name} {bench}: {summary(runs)}")
            add_runs("benches", runs, name, f"{name} {bench}")

    out("Planted faults' reruns")
    for name, config in found.items():
        for fault, rerun in config["faults"].items():
            parts = [f"{bench} {summary(runs)}" for bench, runs in sorted(rerun["benches"].items())]
            parts += [f"{check} {minutes(seconds)} (wall)" for check, seconds in sorted(rerun["checks"].items())]
            if rerun["build"] is None:
                uncounted.append(f"{name} {fault} build")
            else:
                parts.append(f"build {minutes(rerun['build'])} (wall)")
                add("faults", "wall", rerun["build"], name)
            for bench, runs in rerun["benches"].items():
                add_runs("faults", runs, name, f"{name} {fault} {bench}")
            add("faults", "wall", sum(rerun["checks"].values()), name)
            out(f"  {name} {fault}: {'; '.join(parts)}")

    out("Other checks, wall time from report.json")
    for name, config in found.items():
        checks = ", ".join(f"{check} {minutes(seconds)}" for check, seconds in sorted(config["checks"].items()))
        out(f"  {name}: {checks or 'none'}")
        add("checks", "wall", sum(config["checks"].values()), name)

    printed = sum(value for (_, how), value in totals.items() if how == "printed")
    wall = sum(value for (_, how), value in totals.items() if how == "wall")
    faults = sum(value for (kind, _), value in totals.items() if kind == "faults")
    out(f"Each configuration with its faults: {', '.join(f'{name} {minutes(value)}' for name, value in configs.items())}")
    out(f"Total with the faults' reruns: {minutes(printed + wall)} ({minutes(printed)} printed as cpu_s, "
        f"{minutes(wall)} wall time of decks, builds and checks; the faults' reruns {minutes(faults)})")
    if uncounted:
        out(f"Not counted, because the file system keeps no creation time for their logs and they print no cpu_s: "
            f"{', '.join(uncounted)}")
    return printed + wall


def main():
    try:
        report(names=configurations())
    except CostError as error:
        print(f"cpu_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
