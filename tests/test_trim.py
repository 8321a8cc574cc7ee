import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from moret import bitstream, design, model, trim
from reference_loop import modulate

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TARGET = -33.0


def orders(series):
    """The same readings as mappings built in ascending and in descending order of code."""
    return [dict(sorted(series.items())), dict(sorted(series.items(), reverse=True))]


def linear(crossing_db, codes=range(32)):
    """Readings that rise 0.4 dB a code and read crossing_db against target at code 17."""
    return {code: TARGET + 0.4 * (code - 17) + crossing_db for code in codes}


def ff_die():
    # effective RC 0.73 (32 + code) / 44; below 0.7 (codes 0 to 9) the unstable loop reads high again,
    # and code 1 lands closest to target
    series = {code: TARGET + 40 * math.log10(0.73 * (32 + code) / 44) for code in range(32)}
    series.update({9: TARGET - 5.0, 8: TARGET - 3.1, 7: TARGET - 2.0, 6: TARGET - 1.2, 5: TARGET - 0.6,
                   4: TARGET - 0.3, 3: TARGET - 0.1, 2: TARGET - 0.04, 1: TARGET - 0.001, 0: TARGET + 0.5})
    return series


def tone_record(amplitude, phase=0.3):
    """A capture holding the test tone at a known amplitude in full-scale units, over the dither level."""
    k = np.arange(trim.CAPTURE)
    return modulate(trim.DITHER_V + amplitude * np.sin(2 * np.pi * trim.TONE_BIN * k / trim.CAPTURE + phase))


def scaled(factor):
    """The design parameters with every integrator RC term scaled, a die whose RC is off by factor."""
    parameters = model.design()
    terms = {field.name: getattr(parameters, field.name) * factor
             for field in dataclasses.fields(parameters) if field.name.startswith(("rc1_", "rc2_"))}
    return dataclasses.replace(parameters, **terms)


def effective_rc(factor, code):
    return factor * (design.FIXED_UNITS + code) / design.DESIGN_UNITS


def cli(*arguments):
    return subprocess.run([sys.executable, "-m", "moret.trim", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


# constants

def test_tone_and_dither_placement():
    assert trim.TONE_BIN % 2 == 1
    assert trim.TONE_BIN * design.FS_HZ / trim.CAPTURE == pytest.approx(1.5e6, rel=0.02)
    assert trim.TEST_V == 1.0
    assert trim.CAPTURE == 2**16

    # the idle tone and its low harmonics against the test tone and its folded harmonics
    idle = abs(trim.DITHER_V) * trim.CAPTURE / 2
    assert abs(idle - trim.TONE_BIN) >= 50
    for harmonic in range(1, 10):
        folded = harmonic * trim.TONE_BIN % trim.CAPTURE
        folded = min(folded, trim.CAPTURE - folded)
        assert abs(idle - folded) >= 50
        assert abs(harmonic * idle - trim.TONE_BIN) >= 50


# the scan on given readings

@pytest.mark.parametrize("crossing_db, expected", [(-0.1, 17), (-0.3, 18), (0.0, 17), (0.1, 17), (0.3, 16)])
def test_nearer_of_the_bracketing_codes(crossing_db, expected):
    for series in orders(linear(crossing_db)):
        assert trim.pick(series, TARGET).code == expected


def test_tie_goes_to_the_crossing_code():
    series = {code: TARGET + 0.5 * (code - 17) - 0.25 for code in range(32)}
    for mapping in orders(series):
        result = trim.pick(mapping, TARGET)
        assert result.code == 17
        assert result.crossing == {18: TARGET + 0.25, 17: TARGET - 0.25}


def test_u_shaped_series_of_an_ff_die():
    series = ff_die()
    assert min(series, key=lambda code: abs(series[code] - TARGET)) == 1
    for mapping in orders(series):
        result = trim.pick(mapping, TARGET)
        assert result.code == 28
        assert list(result.readings) == list(range(31, 27, -1))


def test_scan_reads_lazily_from_the_top():
    series = ff_die()
    asked = []

    def reader(code):
        asked.append(code)
        return series[code]

    result = trim.scan(reader, TARGET)
    assert asked == [31, 30, 29, 28]
    assert result.code == 28
    assert result.crossing == {29: series[29], 28: series[28]}
    assert result.readings == {code: series[code] for code in asked}


@pytest.mark.parametrize("code", [25, 17, 3])
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_series_with_a_bad_reading_fails(code, value):
    series = linear(-0.1)
    series[code] = value
    for mapping in orders(series):
        with pytest.raises(trim.TrimError, match=f"code {code} reads .* not a finite number"):
            trim.pick(mapping, TARGET)


def test_scan_fails_on_a_bad_reading_it_reaches():
    series = linear(-0.1)
    series[20] = math.nan
    with pytest.raises(trim.TrimError, match="code 20 reads nan"):
        trim.scan(series.__getitem__, TARGET)


@pytest.mark.parametrize("level", [TARGET + 1.0, TARGET - 1.0])
def test_all_equal_series_fails(level):
    series = dict.fromkeys(range(32), level)
    for mapping in orders(series):
        with pytest.raises(trim.TrimError, match="every code reads"):
            trim.pick(mapping, TARGET)
    with pytest.raises(trim.TrimError, match="every code reads" if level > TARGET else "code 31 already"):
        trim.scan(series.__getitem__, TARGET)


def test_series_without_a_crossing_fails():
    series = {code: TARGET + 0.1 + 0.4 * code for code in range(32)}
    for mapping in orders(series):
        with pytest.raises(trim.TrimError, match="no code reads at or below the target"):
            trim.pick(mapping, TARGET)


def test_top_code_already_at_target_fails():
    for offset in (0.0, -0.2):
        series = {code: TARGET + offset - 0.4 * (31 - code) for code in range(32)}
        for mapping in orders(series):
            with pytest.raises(trim.TrimError, match="code 31 already reads"):
                trim.pick(mapping, TARGET)


def test_gaps_above_the_crossing_fail_and_below_it_do_not():
    series = linear(-0.1, range(17, 32))
    assert trim.pick(series, TARGET).code == 17
    del series[20]
    for mapping in orders(series):
        with pytest.raises(trim.TrimError, match="code 20: no reading"):
            trim.pick(mapping, TARGET)


@pytest.mark.parametrize("code", [32, -1, "5"])
def test_codes_outside_the_bank_fail(code):
    series = linear(-0.1)
    series[code] = TARGET
    with pytest.raises(trim.TrimError, match="outside 0 to 31"):
        trim.pick(series, TARGET)


def test_reader_failure_names_the_code():
    def reader(code):
        if code == 29:
            raise trim.TrimError("capture shows overload")
        return TARGET + 1.0

    with pytest.raises(trim.TrimError, match="code 29: capture shows overload"):
        trim.scan(reader, TARGET)


# reading and overload on captures made here

# the one-bit quantizer lifts a tone this near its noise by up to 0.2 dB
@pytest.mark.parametrize("amplitude", [0.5, 0.05, 0.02])
def test_reading_of_a_known_tone(amplitude):
    assert trim.reading_db(tone_record(amplitude)) == pytest.approx(20 * math.log10(amplitude), abs=0.25)


def test_reading_is_over_the_test_level(monkeypatch):
    bits = tone_record(0.5)
    monkeypatch.setattr(trim, "TEST_V", 0.5)
    assert trim.reading_db(bits) == pytest.approx(0.0, abs=0.25)


@pytest.mark.parametrize("count", [trim.CAPTURE - 1, trim.CAPTURE + 1, trim.CAPTURE // 2])
def test_reading_of_a_capture_of_wrong_length_fails(count):
    bits = np.resize(tone_record(0.5), count)
    with pytest.raises(trim.TrimError, match=f"holds {count} samples"):
        trim.reading_db(bits)


def test_reading_refuses_other_values():
    bits = tone_record(0.5)
    with pytest.raises(trim.TrimError, match="other than 0 and 1"):
        trim.reading_db(2 * bits - 1)


def test_overload_threshold_edge():
    bits = tone_record(0.5)
    assert trim.longest_run(bits) < trim.MAX_RUN
    for run in (trim.MAX_RUN, trim.MAX_RUN + 1):
        edited = bits.copy()
        edited[1000:1000 + run] = 1
        edited[999] = edited[1000 + run] = 0
        assert trim.longest_run(edited) == run
        assert trim.overloaded(edited) == (run > trim.MAX_RUN)
    with pytest.raises(trim.TrimError, match=f"overload, {trim.MAX_RUN + 1} equal bits"):
        trim.reading_db(edited)


def test_stuck_capture_is_overloaded():
    assert trim.overloaded(np.ones(trim.CAPTURE, dtype=int))
    assert trim.longest_run(np.zeros(trim.CAPTURE, dtype=int)) == trim.CAPTURE
    assert trim.overloaded(np.ones(trim.CAPTURE, dtype=bool))


# command line on files

def write_series(folder, amplitudes):
    arguments = []
    for code, amplitude in amplitudes.items():
        path = folder / f"code{code:02d}.bits"
        bitstream.write(path, tone_record(amplitude), design.FS_HZ)
        arguments.append(f"{code}={path}")
    return arguments


def test_cli_picks_from_files(tmp_path):
    # code 17 reads 0.05 dB under target and code 18 0.75 dB over it
    levels = {code: trim.TARGET_DB + 0.8 * (code - 17) - 0.05 for code in range(31, 14, -1)}
    arguments = write_series(tmp_path, {code: 10 ** (level / 20) for code, level in levels.items()})
    done = cli(*reversed(arguments))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == f"target_db = {trim.TARGET_DB:.3f}"
    assert lines[-1] == "code = 17"
    readings = dict(line.split(" = ") for line in lines[1:-1])
    assert list(readings)[:15] == [f"reading_{code}_db" for code in range(31, 16, -1)]
    for name, text in readings.items():
        code = int(name.split("_")[1])
        assert float(text) == pytest.approx(levels[code], abs=0.25)


def test_cli_short_file_fails(tmp_path):
    arguments = write_series(tmp_path, {31: 0.5, 30: 0.4})
    path = tmp_path / "code30.bits"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    done = cli(*arguments)
    assert done.returncode == 2
    assert "truncated" in done.stderr and len(done.stderr.splitlines()) == 1
    with pytest.raises(trim.TrimError, match="truncated"):
        trim.load(path)


@pytest.mark.parametrize("name, words", [
    ("truncated.bits", "truncated, 100 of 128"),
    ("garbled_header.bits", "garbled header"),
    ("bad_character.bits", "line 3"),
    ("good.bits", "100 samples, expected 65536"),
    ("absent.bits", "No such file"),
])
def test_cli_bad_capture_fails(tmp_path, name, words):
    with pytest.raises(trim.TrimError, match=words):
        trim.load(CASES / name)
    arguments = write_series(tmp_path, {31: 0.5})
    done = cli(*arguments, f"30={CASES / name}")
    assert done.returncode == 2
    assert words in done.stderr
    assert len(done.stderr.splitlines()) == 1
    assert "code =" not in done.stdout


def test_cli_reads_only_the_codes_it_reaches(tmp_path):
    # code 30 crosses the target, so the garbled capture of code 5 and the missing one of code 4 are never opened
    levels = {31: trim.TARGET_DB + 0.6, 30: trim.TARGET_DB - 0.2}
    arguments = write_series(tmp_path, {code: 10 ** (level / 20) for code, level in levels.items()})
    done = cli(f"5={CASES / 'garbled_header.bits'}", f"4={tmp_path / 'absent.bits'}", *arguments)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "code = 30"
    assert "reading_5_db" not in done.stdout and "reading_4_db" not in done.stdout

    # the same garbled capture fails the die once the scan reaches it
    levels = {31: trim.TARGET_DB + 0.6, 30: trim.TARGET_DB + 0.2}
    arguments = write_series(tmp_path, {code: 10 ** (level / 20) for code, level in levels.items()})
    done = cli(*arguments, f"29={CASES / 'garbled_header.bits'}")
    assert done.returncode == 2
    assert "code 29" in done.stderr and "garbled header" in done.stderr


def test_cli_wrong_sample_rate_fails(tmp_path):
    path = tmp_path / "slow.bits"
    bitstream.write(path, tone_record(0.5), 32e6)
    done = cli(f"31={path}")
    assert done.returncode == 2
    assert "sample rate 3.2e+07 Hz" in done.stderr


@pytest.mark.parametrize("arguments, words", [
    ((), "no captures"),
    (("31",), "not CODE=FILE"),
    (("32=x.bits",), "not CODE=FILE"),
    (("-1=x.bits",), "-1=x.bits"),
    (("a=x.bits",), "not CODE=FILE"),
    (("31=",), "not CODE=FILE"),
    (("31=x.bits", "31=y.bits"), "given twice"),
    (("--fast",), "unrecognized arguments"),
    (("--target", "31=x.bits"), "takes no captures"),
])
def test_cli_bad_arguments_fail(arguments, words):
    done = cli(*arguments)
    assert done.returncode == 2
    assert words in done.stderr
    assert len(done.stderr.splitlines()) == 1


def test_cli_failed_scan_fails(tmp_path):
    # code 31 already under target, and the overloaded capture at code 31 of a stuck comparator
    arguments = write_series(tmp_path, {31: 10 ** ((trim.TARGET_DB - 1) / 20)})
    done = cli(*arguments)
    assert done.returncode == 2
    assert "code 31 already reads" in done.stderr
    stuck = tmp_path / "stuck.bits"
    bitstream.write(stuck, np.ones(trim.CAPTURE, dtype=int), design.FS_HZ)
    done = cli(f"31={stuck}")
    assert done.returncode == 2
    assert "code 31: capture shows overload" in done.stderr


# on the model

@pytest.fixture(scope="module")
def picks(tmp_path_factory):
    """Picks on the model for a die (RC factor) at a tone phase, each run once for the module."""
    done = {}

    def pick(factor, phase=0.0):
        if (factor, phase) not in done:
            folder = tmp_path_factory.mktemp(f"die{factor}")
            done[factor, phase] = trim.pick_on_model(scaled(factor), folder, phase=phase), folder
        return done[factor, phase]

    return pick


def test_target_is_the_ideal_reading(tmp_path):
    assert trim.ideal_reading(tmp_path / "function") == pytest.approx(trim.TARGET_DB, abs=0.05)
    done = cli("--target", "--out", tmp_path / "command")
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("target_db = ")
    assert float(done.stdout.split(" = ")[1]) == pytest.approx(trim.TARGET_DB, abs=0.05)


def test_ideal_reading_follows_the_noise_transfer(picks):
    # the ideal loop's NTF is (1 - z^-1)^2, which a one-bit quantizer follows within a few tenths of a dB
    result, _ = picks(1.0)
    expected = 40 * math.log10(2 * math.sin(math.pi * trim.TONE_BIN / trim.CAPTURE))
    assert result.readings[design.NOMINAL_CODE] == pytest.approx(expected, abs=0.3)


def test_ideal_die_picks_the_design_code(picks):
    result, _ = picks(1.0)
    assert result.code in (design.NOMINAL_CODE - 1, design.NOMINAL_CODE, design.NOMINAL_CODE + 1)
    assert list(result.readings) == list(range(31, min(result.crossing) - 1, -1))
    assert list(result.readings.values()) == sorted(result.readings.values(), reverse=True)


@pytest.mark.parametrize("factor", [0.9, 1.1])
def test_pick_brings_the_loop_to_design_rc(picks, factor):
    # one code step is 1.6 to 3.2 % of RC
    result, _ = picks(factor)
    assert effective_rc(factor, result.code) == pytest.approx(1.0, abs=0.035)


def test_high_rc_picks_a_lower_code(picks):
    assert picks(1.1)[0].code < picks(0.9)[0].code


def test_one_code_at_every_tone_phase(picks):
    results = [picks(0.9, phase)[0] for phase in np.arange(4) * np.pi / 2]
    assert len({result.code for result in results}) == 1
    # readings of one code agree within 3/4 of a code step near design
    for code in set.intersection(*(set(result.readings) for result in results)):
        values = [result.readings[code] for result in results]
        assert max(values) - min(values) < 0.3


@pytest.mark.parametrize("effective, code, overload", [
    (1.045, 31, False),
    (1.876, 31, False),
    (0.75, 12, False),
    (0.6, 12, True),
    (0.52, 0, True),
])
def test_overload_on_model_captures(tmp_path, effective, code, overload):
    # code 31 of the fast and slow corner dies (RC 0.73 and 1.31), and dies read where the loop is unstable
    bits = trim.capture(scaled(effective / effective_rc(1.0, code)), code, tmp_path)
    assert trim.overloaded(bits) == overload
    if overload:
        with pytest.raises(trim.TrimError, match="overload"):
            trim.reading_db(bits)
    else:
        assert math.isfinite(trim.reading_db(bits))


def test_cli_on_model_captures(picks):
    result, folder = picks(1.0)
    arguments = [f"{code}={folder / f'trim_code{code:02d}.bits'}" for code in result.readings]
    done = cli(*arguments)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[-1] == f"code = {result.code}"
    assert lines[1:-1] == [f"reading_{code}_db = {value:.3f}" for code, value in result.readings.items()]


def test_short_model_capture_fails(picks, tmp_path):
    result, folder = picks(1.0)
    bits, _ = bitstream.read(folder / "trim_code31.bits")
    with pytest.raises(trim.TrimError, match=f"holds {trim.CAPTURE - 1} samples"):
        trim.reading_db(bits[:-1])
    path = tmp_path / "short.bits"
    lines = (folder / "trim_code31.bits").read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    done = cli(f"31={path}", f"30={folder / 'trim_code30.bits'}")
    assert done.returncode == 2
    assert f"truncated, {trim.CAPTURE - 64} of {trim.CAPTURE}" in done.stderr
