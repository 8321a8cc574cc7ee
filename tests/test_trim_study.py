import dataclasses

import pytest

from moret import design, model, trim, trim_study


def scaled(factor):
    parameters = model.design()
    terms = {field.name: getattr(parameters, field.name) * factor
             for field in dataclasses.fields(parameters) if field.name.startswith(("rc1_", "rc2_"))}
    return dataclasses.replace(parameters, **terms)


def test_design_die_is_on_design_at_the_nominal_code():
    assert trim_study.errors_pct(model.design(), design.NOMINAL_CODE) == pytest.approx((0.0, 0.0), abs=1e-9)


@pytest.mark.parametrize("factor", [0.9, 1.1])
def test_errors_follow_the_time_constant(factor):
    first, second = trim_study.errors_pct(scaled(factor), design.NOMINAL_CODE)
    assert first == pytest.approx(100 * (1 / factor - 1))
    assert second == pytest.approx(first)


def test_one_more_code_lowers_the_frequency():
    low, _ = trim_study.errors_pct(model.design(), design.NOMINAL_CODE)
    high, _ = trim_study.errors_pct(model.design(), design.NOMINAL_CODE + 1)
    assert high == pytest.approx(100 * (design.DESIGN_UNITS / (design.DESIGN_UNITS + 1) - 1))
    assert high < low


def test_variants_move_one_thing_each():
    nominal = trim.stimulus()
    for variant in trim_study.variants():
        changed = [field.name for field in dataclasses.fields(nominal)
                   if getattr(variant.stimulus, field.name) != getattr(nominal, field.name)]
        assert len(changed) == (0 if variant.name == "nominal" else 1)


def test_a_louder_tone_picks_a_lower_code(tmp_path):
    # a louder tone reads higher at every code, so the scan stops later and lands on a lower code
    nominal = trim_study.pick(model.design(), trim.stimulus(), tmp_path / "nominal").code
    louder = dataclasses.replace(trim.stimulus(), test_v=1.1 * trim.TEST_V)
    assert nominal == design.NOMINAL_CODE
    assert trim_study.pick(model.design(), louder, tmp_path / "louder").code < nominal


def test_summary_counts_moved_codes_and_the_worst_error():
    rows = {
        "a": [("nominal", 1.0, 12, 0.5, -1.0, ""), ("tone level", 1.1, 11, 2.5, 1.0, ""), ("tone level", 0.9, None, None, None, "no crossing")],
        "b": [("nominal", 1.0, 3, 1.0, -2.0, ""), ("tone level", 1.1, 3, 1.0, -2.0, ""), ("tone level", 0.9, 4, -1.5, -4.5, "")],
    }
    for order in (rows, dict(reversed(list(rows.items())))):
        table = trim_study.summary(order)
        assert table["nominal", 1.0] == (0, 2.0)
        assert table["tone level", 1.1] == (1, 2.5)
        assert table["tone level", 0.9] == (2, 4.5)
