import math

import numpy as np
import pytest

from moret import bitstream, design, plots
from reference_loop import modulate

EXTRACTED = "* The cells of bench x\n* moret_front, extracted by the project\n.subckt moret_front a b\n.ends\n"
SCHEMATIC = "* The cells of bench x\n.subckt moret_ota a b\n.ends\n"


def sine(count, tone_bin, amplitude=0.5):
    return modulate(amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count + 0.3))


def run_folder(spec, bench, name, lines=(), cells=EXTRACTED, temperature=27):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "header.spice").write_text(f"* {name}\n.param MC_MM_SWITCH=0\n.temp {temperature}\n")
    if lines:
        (folder / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in lines))
    return folder


def sndr_lines(peak):
    curve = {"080": peak - 6, "060": peak - 2, "040": peak, "020": peak - 3, "005": peak - 20}
    return [(f"sndr_{key}_db", value) for key, value in curve.items()] + [("ideal_peak_db", 60.1), ("peak_db", peak)]


def trim_lines(code, spread, error, target=-33.249):
    readings = [(f"reading_code{scanned}_db", target + 0.3 * (scanned - code)) for scanned in range(31, code - 2, -1)]
    return [("code", code), *readings, ("crossing_low_code", code - 1), ("crossing_high_code", code),
            ("target_db", target), ("spread1_pct", spread), ("spread2_pct", -spread),
            ("ugf1_error_pct", error), ("ugf2_error_pct", -error)]


@pytest.fixture
def spec(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "sndr", "tt", sndr_lines(58.0))
    run_folder(spec, "sndr", "ff_hot", sndr_lines(56.0), temperature=85)
    (spec / "sndr/tt/sweep").mkdir()
    bitstream.write(spec / "sndr/tt/sweep/sndr_-6.0.bits", sine(4096, 17), design.FS_HZ)
    bitstream.write(run_folder(spec, "sine", "tt") / "sine.bits", sine(1088, 4), design.FS_HZ)
    for sample, code in ((1, 10), (2, 11)):
        run_folder(spec, "trim", f"tt_temp_27_sample_{sample}", trim_lines(code, -7.0 + sample, -3.0 + sample))
    run_folder(spec, "trim", "ss_cold_temp_27_sample_1", trim_lines(24, -27.5, 1.2))
    return spec


def is_small_png(path):
    data = path.read_bytes()
    return data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 60_000


# log reader

def test_log_reads_name_value_lines(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("code = 10\n\nsndr_030_db = 54.465\nmodel_rc1_fixed_s = 6.5e-08\n")
    log = plots.Log(path)
    assert log.integer("code") == 10
    assert log["sndr_030_db"] == 54.465
    assert log["model_rc1_fixed_s"] == 6.5e-08
    assert log.matching(r"sndr_(\d{3})_db") == {"030": 54.465}


@pytest.mark.parametrize("text, message", [
    ("code = 10\ntraceback here\n", "line 2"),
    ("code = ten\n", "not a number"),
    ("code = 10\ncode = 11\n", "twice"),
    ("", "no `name = value`"),
])
def test_log_fails_on_a_garbled_file(tmp_path, text, message):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.Log(path)


def test_log_fails_on_a_missing_or_unusable_figure(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("code = 10.5\ntarget_db = nan\npeak_db = inf\n")
    log = plots.Log(path)
    with pytest.raises(plots.PlotError, match="no sndr_030_db line"):
        log["sndr_030_db"]
    with pytest.raises(plots.PlotError, match="not a finite"):
        log["target_db"]
    with pytest.raises(plots.PlotError, match="not a finite"):
        log.matching(r"(peak)_db")
    with pytest.raises(plots.PlotError, match="not an integer"):
        log.integer("code")
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.Log(tmp_path / "absent.log")


def test_sndr_lines_are_ten_times_minus_the_amplitude(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("sndr_005_db = 37.1\nsndr_080_db = 54.4\nsndr_030_db = 54.5\n")
    amplitudes, values = plots.sndr_points(plots.Log(path))
    assert amplitudes.tolist() == [-8.0, -3.0, -0.5]
    assert values.tolist() == [54.4, 54.5, 37.1]


# run folders and sources

@pytest.mark.parametrize("name, corner, sample", [
    ("tt", "tt", 0), ("ss_cold", "ss_cold", 0), ("ss_cold_temp_27", "ss_cold", 0),
    ("ff_hot_temp_27_sample_3", "ff_hot", 3), ("tt_temp_-40_sample_12", "tt", 12),
])
def test_run_names(tmp_path, name, corner, sample):
    run = plots.Run.of("trim", tmp_path / name)
    assert (run.corner, run.sample) == (corner, sample)


def test_runs_order_and_netlist(spec, tmp_path):
    runs = plots.find_runs([spec], "trim")
    assert [run.label for run in runs] == ["tt sample 1", "tt sample 2", "ss_cold sample 1"]
    assert plots.netlist_of(runs) == "extracted moret_front"
    (runs[0].folder / "cells.spice").write_text(SCHEMATIC)
    assert runs[0].netlist() == "schematic"
    with pytest.raises(plots.PlotError, match="mix netlists"):
        plots.netlist_of(runs)
    (runs[0].folder / "cells.spice").unlink()
    with pytest.raises(plots.PlotError, match="cells.spice: no such file"):
        runs[0].netlist()


def test_run_groups_by_corner_and_temperature(spec):
    runs = plots.find_runs([spec], "sndr")
    labels, palette = plots.groups(runs)
    assert list(labels.values()) == ["tt, 27 C", "ff_hot, 85 C"]
    assert list(palette) == ["tt, 27 C", "ff_hot, 85 C"]
    (runs[1].folder / "header.spice").write_text("* ff_hot\n.temp 85\n.temp 27\n")
    with pytest.raises(plots.PlotError, match="no single .temp line"):
        runs[1].group()
    (runs[1].folder / "header.spice").unlink()
    with pytest.raises(plots.PlotError, match="temperature is unknown"):
        runs[1].group()


def test_a_run_in_two_spec_folders_fails(spec, tmp_path):
    other = tmp_path / "other"
    run_folder(other, "sndr", "tt", sndr_lines(50.0))
    with pytest.raises(plots.PlotError, match="in both"):
        plots.find_runs([spec, other], "sndr")
    with pytest.raises(plots.PlotError, match="no sine runs"):
        plots.find_runs([other], "sine")


def test_trim_limits_are_the_specifications():
    assert plots.spec_limits("trim_ugf_int1", "trim_ugf_int2") == (-4.0, 4.0)


# levels

def test_amplitude_reads_a_sine_in_dbfs():
    count, tone_bin = 1024, 16
    samples = 0.5 * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)
    frequency, level = plots.amplitude_db(samples, design.FS_HZ)
    assert frequency[tone_bin] == pytest.approx(1e6)
    assert level[tone_bin] == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_record_tone_finds_the_tone():
    tone_bin, level, sndr = plots.record_tone(sine(4096, 17))
    assert tone_bin == 17
    assert level == pytest.approx(-6.02, abs=0.2)
    assert 30 < sndr < 80


# plots

def test_each_plot_writes_a_small_png(spec, tmp_path):
    out = tmp_path / "doc"
    out.mkdir()
    plots.sndr_amplitude(plots.find_runs([spec], "sndr"), out / "sndr.png")
    plots.spectrum_tt(plots.find_run([spec], "sine", "tt"), plots.find_run([spec], "sndr", "tt"), out / "spectrum.png")
    trim = plots.find_runs([spec], "trim")
    plots.trim_readings(trim, out / "readings.png")
    plots.trim_error(trim, out / "error.png", (-4.0, 4.0))
    for name in ("sndr", "spectrum", "readings", "error"):
        assert is_small_png(out / f"{name}.png"), name


def test_datasheet_command(spec, tmp_path, capsys):
    out = tmp_path / "doc"
    assert plots.main(["datasheet", str(spec), "--out", str(out)]) == 0
    names = sorted(path.name for path in out.iterdir())
    assert names == ["sndr_amplitude.png", "spectrum_tt.png", "trim_error.png", "trim_readings.png"]
    assert all(is_small_png(out / name) for name in names)


def test_datasheet_fails_on_a_missing_input_and_leaves_no_plot(spec, tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    (out / "spectrum_tt.png").write_bytes(b"old")
    (spec / "sine/tt/sine.bits").unlink()
    assert plots.main(["datasheet", str(spec), "--out", str(out)]) == 1
    assert "sine.bits: no such file" in capsys.readouterr().err
    assert not (out / "spectrum_tt.png").exists()
    assert (out / "sndr_amplitude.png").exists()


def test_datasheet_fails_on_a_folder_that_is_no_spec_folder(tmp_path, capsys):
    assert plots.main(["datasheet", str(tmp_path / "absent"), "--out", str(tmp_path / "doc")]) == 2
    assert "absent: no such folder" in capsys.readouterr().err
    assert plots.main(["datasheet", str(tmp_path), "--out", str(tmp_path / "doc")]) == 2
    assert "no spec folder" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("change, message", [
    (lambda folder: folder.joinpath("command.log").write_text("code = 10\ntarget_db = -33.249\n"), "reading_code"),
    (lambda folder: folder.joinpath("command.log").write_text(
        "".join(f"{key} = {value}\n" for key, value in trim_lines(10, -6, -2) if key != "reading_code10_db")),
     "picked code 10 has no reading"),
    (lambda folder: folder.joinpath("command.log").write_text(
        "".join(f"{key} = {value}\n" for key, value in trim_lines(10, -6, -2, target=-33.0))), "target_db differs"),
])
def test_trim_readings_fail_on_bad_input(spec, tmp_path, change, message):
    change(spec / "trim/tt_temp_27_sample_1")
    with pytest.raises(plots.PlotError, match=message):
        plots.trim_readings(plots.find_runs([spec], "trim"), tmp_path / "readings.png")
    assert not (tmp_path / "readings.png").exists()


def test_plots_fail_on_missing_or_bad_figures(spec, tmp_path):
    (spec / "trim/ss_cold_temp_27_sample_1/command.log").write_text(
        "".join(f"{key} = {value}\n" for key, value in trim_lines(24, -27.5, 1.2) if key != "spread2_pct"))
    with pytest.raises(plots.PlotError, match="no spread2_pct line"):
        plots.trim_error(plots.find_runs([spec], "trim"), tmp_path / "error.png", (-4.0, 4.0))

    (spec / "sndr/ff_hot/command.log").write_text("sndr_080_db = 50.0\nsndr_060_db = nan\nideal_peak_db = 60.1\n")
    with pytest.raises(plots.PlotError, match="sndr_060_db = nan"):
        plots.sndr_amplitude(plots.find_runs([spec], "sndr"), tmp_path / "sndr.png")

    bitstream.write(spec / "sine/tt/sine.bits", sine(1024, 4), design.FS_HZ)
    with pytest.raises(plots.PlotError, match="1024 samples, expected 1088"):
        plots.spectrum_tt(plots.find_run([spec], "sine", "tt"), plots.find_run([spec], "sndr", "tt"), tmp_path / "s.png")
