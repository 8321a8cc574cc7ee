import numpy as np
import pytest

from moret import design, model, performance


def test_peak_picks_the_largest_in_either_order():
    amplitudes = np.array([-6.0, -4.0, -2.0])
    assert performance.peak(amplitudes, [50.0, 55.5, 53.0]) == (55.5, -4.0)
    assert performance.peak(amplitudes[::-1], [53.0, 55.5, 50.0]) == (55.5, -4.0)


@pytest.mark.parametrize("figures", [[], [50.0, float("nan"), 51.0], [50.0, 51.0]])
def test_peak_fails_on_a_bad_sweep(figures):
    with pytest.raises(ValueError):
        performance.peak(np.array([-6.0, -4.0, -2.0]), figures)


def test_sweep_of_the_ideal_loop_lies_in_its_range(tmp_path):
    amplitudes = np.array([-20.0, -3.0])
    figures = performance.sndr_sweep(model.design(), design.NOMINAL_CODE, tmp_path, amplitudes)
    assert 40 < figures[0] < 47
    assert 54 < figures[1] < 58


def test_parameter_file_round_trip(tmp_path):
    die = model.design()
    model.write_parameters(tmp_path / "die.params", die, 7, model.Stimulus(vin_v=0.1), 100, 10, 3)
    assert model.read_parameters(tmp_path / "die.params") == (die, 7)


@pytest.mark.parametrize("change", [lambda text: text.replace("gain1 ", "gain3 "), lambda text: text.replace("code 7", "code"),
                                    lambda text: text.replace("weight_x2 1.0", "weight_x2 one")])
def test_parameter_file_garbled_or_short_fails(tmp_path, change):
    model.write_parameters(tmp_path / "die.params", model.design(), 7, model.Stimulus(), 100, 10, 3)
    path = tmp_path / "die.params"
    path.write_text(change(path.read_text()))
    with pytest.raises(model.ModelError):
        model.read_parameters(path)
