import math

import numpy as np
import pytest

from moret import blocks, design, ngspice


def integrator_table(first_hz, second_hz):
    frequency = np.logspace(5, 8, 121)
    first = first_hz / frequency
    second = first * second_hz / frequency
    return np.column_stack([frequency, first, second])


def test_unity_crossings_of_ideal_integrators():
    one, two = blocks.unity_crossings(integrator_table(1.7684e6, 4.0744e6))
    assert one == pytest.approx(1.7684e6, rel=1e-9)
    assert two == pytest.approx(4.0744e6, rel=1e-9)


def test_crossing_needs_exactly_one_fall_through_unity():
    frequency = np.logspace(5, 8, 31)
    with pytest.raises(ngspice.SimulationError):
        blocks.crossing(frequency, np.full(31, 0.5))
    with pytest.raises(ngspice.SimulationError):
        blocks.crossing(frequency, np.full(31, math.nan))


def test_design_frequencies():
    first, second = design.design_ugf_hz()
    assert first == pytest.approx(1 / (2 * math.pi * 30e3 * 44 * 68.18e-15), rel=1e-12)
    assert second / first == pytest.approx(30e3 / 13.02e3, rel=1e-12)


def ugfs_with_errors(errors):
    first, second = design.design_ugf_hz()
    return {code: (first * (1 + one / 100), second * (1 + two / 100)) for code, (one, two) in errors.items()}


def test_nearest_code_in_both_orders():
    errors = {10: (2.0, 2.5), 11: (0.4, -0.5), 12: (-1.5, -2.5)}
    assert blocks.nearest_code(ugfs_with_errors(errors)) == 11
    reversed_errors = dict(reversed(list(errors.items())))
    assert blocks.nearest_code(ugfs_with_errors(reversed_errors)) == 11
    assert blocks.nearest_code(ugfs_with_errors({3: (-0.3, 0.2), 4: (3.0, 3.0)})) == 3
    assert blocks.nearest_code(ugfs_with_errors({4: (3.0, 3.0), 3: (-0.3, 0.2)})) == 3


def test_nearest_code_refuses_missing_readings():
    with pytest.raises(ngspice.SimulationError):
        blocks.nearest_code({})
    with pytest.raises(ngspice.SimulationError):
        blocks.nearest_code({1: (math.nan, 1e6)})


def test_largest_drift_in_both_orders():
    assert blocks.largest_drift_pct(100.0, [97.0, 101.0]) == pytest.approx(-3.0)
    assert blocks.largest_drift_pct(100.0, [101.0, 97.0]) == pytest.approx(-3.0)
    assert blocks.largest_drift_pct(100.0, [104.0, 99.0]) == pytest.approx(4.0)
    with pytest.raises(ngspice.SimulationError):
        blocks.largest_drift_pct(100.0, [math.inf])


def test_code_bits():
    assert design.code_bits(12) == [0, 0, 1, 1, 0]
    assert design.code_bits(31) == [1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        design.code_bits(32)


def test_excess_delay_from_the_phase_lag():
    assert blocks.excess_delay_ns(-93.6, 10e6) == pytest.approx(1.0)
    assert blocks.excess_delay_ns(-90.0, 10e6) == pytest.approx(0.0)
    assert blocks.excess_delay_ns(-97.2, 20e6) == pytest.approx(1.0)


def test_excess_delay_fails_on_a_sign_slip_or_a_missing_value():
    for phase, frequency in ((86.4, 10e6), (float("nan"), 10e6), (-93.6, 0.0), (93.6, 10e6)):
        with pytest.raises(ngspice.SimulationError):
            blocks.excess_delay_ns(phase, frequency)


def test_loop_excess_weights_the_second_integrator_more():
    assert blocks.loop_excess_ns(1.0, 0.5) == pytest.approx((1.5 + 2.5 * 0.5) / 3.5)
    assert blocks.loop_excess_ns(0.5, 1.0) == pytest.approx((1.5 + 2.5 * 1.0) / 3.5)
    assert blocks.loop_excess_ns(1.0, 1.0) == pytest.approx(2 * 1.0 / 3.5 + 2.5 / 3.5)


def test_loop_delay_error_takes_every_lag_off_the_clock_delay():
    assert blocks.loop_delay_error_ns(2.5, 0.3, 0.2, 1.4, 0.3) == pytest.approx(0.3)
    assert blocks.loop_delay_error_ns(2.0, 0.3, 0.2, 1.4, 0.6) == pytest.approx(-0.5)
    assert blocks.loop_delay_error_ns(2.5, 0.3, 0.2, 1.4, 0.6) < blocks.loop_delay_error_ns(2.5, 0.3, 0.2, 1.4, 0.3)


def test_loop_delay_error_refuses_a_missing_or_garbled_part():
    for parts in ((2.5, 0.3, 0.2, 1.4, float("nan")), (2.5, 0.3, 0.2, 1.4, 0.0), (2.5, -0.3, 0.2, 1.4, 0.3),
                  (float("inf"), 0.3, 0.2, 1.4, 0.3)):
        with pytest.raises(ngspice.SimulationError):
            blocks.loop_delay_error_ns(*parts)


def test_excess_delays_read_the_sweep_at_ten_megahertz(tmp_path):
    frequency = np.logspace(5, 8, 121)
    table = np.column_stack([frequency, 1e6 / frequency, 4e6 / frequency, -90 - 3.6e-7 * frequency, -90 - 7.2e-7 * frequency])
    np.savetxt(tmp_path / "integrators_7.txt", table, header="frequency m1 m2 p1 p2", comments="")
    first, second = blocks.excess_delays(tmp_path, 7)
    assert first == pytest.approx(1.0)
    assert second == pytest.approx(2.0)
    np.savetxt(tmp_path / "integrators_8.txt", table[:60], header="frequency m1 m2 p1 p2", comments="")
    with pytest.raises(ngspice.SimulationError):
        blocks.excess_delays(tmp_path, 8)


def die_ugfs(first_rc, second_rc, codes=design.CODES):
    """Integrator frequencies of a die whose time constants are first_rc and second_rc times design."""
    first, second = design.design_ugf_hz()
    return {code: (first / (first_rc * (design.FIXED_UNITS + code) / design.DESIGN_UNITS),
                   second / (second_rc * (design.FIXED_UNITS + code) / design.DESIGN_UNITS)) for code in codes}


@pytest.mark.parametrize("first_rc", [0.70, 0.75, 0.85, 1.0, 1.02, 1.15, 1.31, 1.45])
@pytest.mark.parametrize("split", [0.97, 1.0, 1.03])
def test_search_finds_the_code_of_a_full_sweep(first_rc, split):
    full = die_ugfs(first_rc, first_rc * split)
    coarse = {code: full[code] for code in blocks.COARSE_CODES}
    swept = coarse | {code: full[code] for code in blocks.near_codes(coarse)}
    assert blocks.nearest_code(swept) == blocks.nearest_code(full)
    assert len(swept) <= 16


def test_near_codes_bracket_the_sign_change():
    coarse = die_ugfs(1.0, 1.0, blocks.COARSE_CODES)
    assert {14, 15, 17, 18} <= set(blocks.near_codes(coarse))
    # 1.25 times design reaches design at code 7.2, between the swept 4 and 8
    slow = die_ugfs(1.25, 1.25, blocks.COARSE_CODES)
    assert blocks.near_codes(slow) == [2, 3, 5, 6, 7, 9, 10]


@pytest.mark.parametrize("rc, expected", [(0.5, [29, 30]), (2.0, [1, 2])])
def test_near_codes_without_a_sign_change_take_the_nearer_end(rc, expected):
    assert blocks.near_codes(die_ugfs(rc, rc, blocks.COARSE_CODES)) == expected


def test_near_codes_fail_on_bad_sweeps():
    coarse = die_ugfs(1.0, 1.0, blocks.COARSE_CODES)
    with pytest.raises(ngspice.SimulationError):
        blocks.near_codes({0: coarse[0]})
    with pytest.raises(ngspice.SimulationError):
        blocks.near_codes(coarse | {8: (math.nan, 1e6)})
    bumpy = dict(coarse)
    bumpy[24] = (2 * coarse[24][0], 2 * coarse[24][1])
    with pytest.raises(ngspice.SimulationError):
        blocks.near_codes(bumpy)
