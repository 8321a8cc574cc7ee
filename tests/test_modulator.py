import numpy as np
import pytest

from moret import design, modulator, ngspice


def square_dout(pattern, vdd=1.8, points=64):
    """dout switching half a period after each sampling instant, as the bench clocks it."""
    time = np.linspace(0, (len(pattern) + 0.5) * design.PERIOD, points * len(pattern) + 1)
    index = np.clip(np.floor(time / design.PERIOD - 0.5).astype(int), 0, len(pattern) - 1)
    return time, vdd * np.asarray(pattern)[index]


def test_sample_reads_each_period():
    pattern = [1, 0, 0, 1, 1, 1, 0, 1]
    time, volts = square_dout(pattern)
    assert list(modulator.sample(time, volts, len(pattern), 1.8)) == pattern


def test_sample_fails_on_a_short_run_or_a_middle_level():
    time, volts = square_dout([1, 0, 1, 0])
    with pytest.raises(ngspice.SimulationError):
        modulator.sample(time, volts, 6, 1.8)
    with pytest.raises(ngspice.SimulationError):
        modulator.sample(time, np.full_like(volts, 0.9), 4, 1.8)


def test_power_signs_and_levels():
    found = {"vdd_a": -1e-3, "vrefp_a": -50e-6, "vrefn_a": 50e-6, "vcm_a": 0.0}
    assert modulator.power_mw(found, 1.8) == pytest.approx(1.8 + 0.07 - 0.02)
    assert modulator.power_mw(found, 1.71) == pytest.approx(1.71 + 0.07 - 0.02)


def test_pin_power_keeps_each_sign():
    found = {"vdd_a": -1e-3, "vrefp_a": -50e-6, "vrefn_a": 50e-6, "vcm_a": 2e-6}
    pins = modulator.pin_power_mw(found, 1.8)
    assert pins == pytest.approx({"vdd": 1.8, "vrefp": 0.07, "vrefn": -0.02, "vcm": -0.0018})
    assert sum(pins.values()) == pytest.approx(modulator.power_mw(found, 1.8))


def test_swings_pick_the_largest_excursion_in_both_orders():
    found = {f"{stage}{side}_{end}": 0.9 for stage in ("x1", "x2") for side in "pn" for end in ("max", "min")}
    found |= {"x1p_max": 1.2, "x1n_min": 0.5, "x2p_min": 0.75, "x2n_max": 1.0}
    assert modulator.swings(found) == pytest.approx((0.4, 0.15))
    found |= {"x1p_max": 1.35, "x1n_min": 0.6, "x2p_min": 0.85, "x2n_max": 1.1}
    assert modulator.swings(found) == pytest.approx((0.45, 0.2))


def test_settle_time():
    time = np.linspace(0, 1e-6, 1001)
    first = 0.9 + 0.2 * np.exp(-time / 100e-9)
    second = np.where(time < 300e-9, 1.5, 0.9)
    settled = modulator.settle_time(time, [first, second], 0.9, 0.025)
    assert settled == pytest.approx(300e-9, abs=1.1e-9)
    assert modulator.settle_time(time, [second, first], 0.9, 0.025) == settled
    slow = 0.9 + 0.2 * np.exp(-time / 400e-9)
    assert modulator.settle_time(time, [slow, second], 0.9, 0.025) == pytest.approx(400e-9 * np.log(8), abs=1.1e-9)
    with pytest.raises(ngspice.SimulationError):
        modulator.settle_time(time, [np.full(1001, 1.0)], 0.9, 0.025)


def ringing(time, until, overload, idle=0.2):
    """A state toggling each period at +-idle, and at +-overload before until."""
    sign = np.where((time // design.PERIOD) % 2 == 0, 1.0, -1.0)
    return sign * np.where(time < until, overload, idle)


def test_state_settle_time_takes_the_later_state_in_both_orders():
    time = np.linspace(0, 2e-6, 20001)
    late, early = ringing(time, 500e-9, 1.0), ringing(time, 300e-9, 1.8)
    settled = modulator.state_settle_time(time, [late, early], 0.4)
    assert settled == pytest.approx(500e-9, abs=0.2e-9)
    assert modulator.state_settle_time(time, [early, late], 0.4) == settled
    assert modulator.state_settle_time(time, [early], 0.4) == pytest.approx(300e-9, abs=0.2e-9)


def test_state_settle_time_reads_zero_for_a_loop_inside_the_band():
    time = np.linspace(0, 2e-6, 20001)
    slipping = ringing(time, 0, 0, 0.1) * np.where((time > 900e-9) & (time < 1100e-9), 2.7, 1.0)
    assert modulator.state_settle_time(time, [slipping, ringing(time, 0, 0, 0.3)], 0.4) == time[0]
    assert modulator.state_settle_time(time, [slipping], 0.2) == pytest.approx(1100e-9, abs=0.2e-9)


def test_state_settle_time_fails_when_a_state_ends_outside():
    time = np.linspace(0, 2e-6, 20001)
    with pytest.raises(ngspice.SimulationError, match="end of the run"):
        modulator.state_settle_time(time, [ringing(time, 0, 0, 0.3), ringing(time, 3e-6, 1.0)], 0.4)
    late = np.where(time > 1.9e-6, 0.5, ringing(time, 0, 0, 0.1))
    with pytest.raises(ngspice.SimulationError, match="end of the run"):
        modulator.state_settle_time(time, [late], 0.4)


def test_state_settle_time_rejects_missing_or_garbled_input():
    time = np.linspace(0, 2e-6, 20001)
    good = ringing(time, 500e-9, 1.0)
    broken = good.copy()
    broken[100] = np.nan
    for states in ([], [broken], [good[:-1]], [np.zeros_like(good)]):
        with pytest.raises(ngspice.SimulationError):
            modulator.state_settle_time(time, states, 0.4)
    with pytest.raises(ngspice.SimulationError):
        modulator.state_settle_time(time[::-1], [good], 0.4)
    with pytest.raises(ngspice.SimulationError):
        modulator.state_settle_time(time, [good], 0)


def test_state_peaks_after_a_time():
    time = np.linspace(0, 2e-6, 20001)
    first, second = ringing(time, 500e-9, 1.0, 0.2), ringing(time, 300e-9, 1.8, 0.3)
    assert modulator.state_peaks(time, [first, second], 600e-9) == pytest.approx([0.2, 0.3])
    assert modulator.state_peaks(time, [second, first], 400e-9) == pytest.approx([0.3, 1.0])
    with pytest.raises(ngspice.SimulationError):
        modulator.state_peaks(time, [first], 3e-6)


def test_releases_finds_each_rising_edge():
    time = np.linspace(0, 1e-6, 1001)
    once = np.where(time < 600e-9, 0.0, 1.8)
    assert modulator.releases(time, once, 1.8) == [pytest.approx(599.5e-9, abs=1e-9)]
    twice = np.where((time < 300e-9) | ((time > 500e-9) & (time < 700e-9)), 0.0, 1.8)
    assert modulator.releases(time, twice, 1.8) == pytest.approx([299.5e-9, 699.5e-9], abs=1e-9)
    assert modulator.releases(time, np.zeros_like(time), 1.8) == []
    assert modulator.releases(time, np.full_like(time, 1.8), 1.8) == []
    with pytest.raises(ngspice.SimulationError):
        modulator.releases(time, once[:-1], 1.8)
    with pytest.raises(ngspice.SimulationError):
        modulator.releases(time, np.where(time < 600e-9, np.nan, 1.8), 1.8)


# the main job's summary of the sine bench

SINE = {"code": 12, "tone_fs": 0.500515, "amplitude_error_fs_pct": 0.103, "sndr_db": 54.62, "power_mw": 3.9647}


def test_summary_says_what_ran_and_gives_each_figure():
    lines = modulator.summary(SINE, "extracted")
    assert lines[0].startswith("simulated: moret_front extracted") and "code 12" in lines[0]
    assert "+0.103 % FS (-6.01 dBFS)" in lines[2] and "Tone amplitude error" in lines[2]
    assert "54.6 dB" in lines[3] and "3.96 mW" in lines[4]


@pytest.mark.parametrize("change", [{"sndr_db": None}, {"power_mw": None}, {"tone_fs": 0.0}])
def test_summary_fails_on_a_missing_figure_or_tone(change):
    found = {key: value for key, value in (SINE | change).items() if value is not None}
    with pytest.raises(SystemExit):
        modulator.summary(found, "extracted")
