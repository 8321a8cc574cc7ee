import importlib.util
import json
import os
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("cpu_times", Path(__file__).resolve().parent.parent / ".ci" / "cpu_times.py")
cpu_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_times)

BIRTH = 1_000_000.0


def fake_birth(path):
    return BIRTH


def no_birth(path):
    return None


def command_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def deck_run(folder, seconds, post=None):
    folder.mkdir(parents=True)
    log = folder / "run.log"
    log.write_text("No. of Data Rows : 1\nugf_mhz = 111.9\n")
    os.utime(log, (BIRTH + seconds, BIRTH + seconds))
    if post is not None:
        (folder / "post.log").write_text(post)


def report(folder, checks):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"checks": {name: {"seconds": value} for name, value in checks.items()}}))


def tree(root):
    moret = root / "moret"
    command_run(moret / "spec/dc_transfer/tt_vin_fs_0", "code = 12\ncpu_s = 120.0\n")
    command_run(moret / "spec/dc_transfer/ff_hot_vin_fs_0", "code = 9\ncpu_s = 60.0\n")
    deck_run(moret / "spec/loop2/tt_temp_85", 30)
    report(moret, {"lock": 6, "spec": 900, "faults": 300})
    fault = moret / "faults/test_resistor_short"
    command_run(fault / "run/spec/trim/tt_temp_27_sample_1", "cpu_s = 90\n")
    report(fault / "run", {"spec": 95})
    (fault / "build.log").write_text("built\n")
    os.utime(fault / "build.log", (BIRTH + 12, BIRTH + 12))
    return root


def test_totals_add_printed_wall_and_faults(tmp_path):
    lines = []
    total = cpu_times.report(tree(tmp_path), fake_birth, lines.append)
    # 120 + 60 + 30 (deck) + 6 (lock) + 90 (fault's bench) + 12 (fault's build)
    assert total == pytest.approx(318)
    text = "\n".join(lines)
    assert "moret dc_transfer: 2 runs, 3.0 min, longest 2.0 min (tt_vin_fs_0)" in text
    assert "loop2: 1 run, 0.5 min (wall time of the decks' logs)" in text
    assert "test_resistor_short: trim 1 run, 1.5 min; build 0.2 min (wall)" in text
    assert "the faults' reruns 1.7 min" in text


@pytest.mark.parametrize("order", [(10.0, 250.0), (250.0, 10.0)])
def test_longest_run_is_found_in_either_order(tmp_path, order):
    for index, seconds in enumerate(order):
        command_run(tmp_path / "startup" / f"point_{seconds:g}", f"cpu_s = {seconds}\n")
    runs = cpu_times.bench_runs(tmp_path, fake_birth)["startup"]
    assert "longest 4.2 min (point_250)" in cpu_times.summary(runs)


def test_post_figure_wins_over_log_time(tmp_path):
    deck_run(tmp_path / "tt", 500, post="tone_fs = 0.5\ncpu_s = 42.5\n")
    assert cpu_times.run_time(tmp_path / "tt", fake_birth) == ("printed", 42.5)


def test_deck_without_creation_time_is_named_not_counted(tmp_path):
    root = tree(tmp_path)
    lines = []
    cpu_times.report(root, no_birth, lines.append)
    assert "Not counted" in lines[-1] and "moret loop2 tt_temp_85" in lines[-1]


@pytest.mark.parametrize("text", ["code = 12\n", "cpu_s = fast\n", "cpu_s = nan\n", "cpu_s = -3\n"])
def test_command_without_a_cpu_time_fails(tmp_path, text):
    command_run(tmp_path / "tt", text)
    with pytest.raises(cpu_times.CostError):
        cpu_times.run_time(tmp_path / "tt", fake_birth)


def test_run_without_log_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(cpu_times.CostError, match="neither"):
        cpu_times.run_time(tmp_path / "tt", fake_birth)


def test_fault_without_rerun_report_fails(tmp_path):
    root = tree(tmp_path)
    (root / "moret/faults/test_resistor_short/run/report.json").unlink()
    with pytest.raises(cpu_times.CostError, match="rerun"):
        cpu_times.report(root, fake_birth, lambda line: None)


def test_garbled_report_fails(tmp_path):
    root = tree(tmp_path)
    (root / "moret/report.json").write_text('{"checks": {"lock": {}}}')
    with pytest.raises(cpu_times.CostError, match="check times"):
        cpu_times.report(root, fake_birth, lambda line: None)


def test_no_run_at_all_fails(tmp_path):
    with pytest.raises(cpu_times.CostError, match="no sign-off run"):
        cpu_times.report(tmp_path / "signoff", fake_birth, lambda line: None)


def test_birth_time_of_a_new_file_is_recent(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("x\n")
    born = cpu_times.birth_time(path)
    assert born is None or abs(born - path.stat().st_mtime) < 5


def test_each_configuration_has_its_own_sum(tmp_path):
    root = tree(tmp_path)
    command_run(root / "moret_front/spec/trim/tt_temp_27_sample_1", "cpu_s = 600\n")
    report(root / "moret_front", {"drc": 30})
    lines = []
    assert cpu_times.report(root, fake_birth, lines.append) == pytest.approx(318 + 630)
    assert "Each configuration with its faults: moret 5.3 min, moret_front 10.5 min" in lines


def test_only_the_named_configurations_are_read(tmp_path):
    root = tree(tmp_path)
    # an extraction's folder beside the configurations, with no report of its own
    (root / "moret_front_extract.extract.moret_front/cells").mkdir(parents=True)
    with pytest.raises(cpu_times.CostError, match="no report.json"):
        cpu_times.report(root, fake_birth, lambda line: None)
    assert cpu_times.report(root, fake_birth, lambda line: None, ["moret"]) == pytest.approx(318)
    with pytest.raises(cpu_times.CostError, match="no sign-off run of moret_front"):
        cpu_times.report(root, fake_birth, lambda line: None, ["moret", "moret_front"])


def test_configurations_leave_out_the_locked_limits(tmp_path):
    for name in ("moret.toml", "moret.limits.toml", "moret_front.toml", "moret_front.limits.toml"):
        (tmp_path / name).write_text("")
    assert cpu_times.configurations(tmp_path) == ["moret", "moret_front"]
