import math

import pytest

from moret import design, model, ngspice, parameters


def bank_ugfs(fixed, bits):
    return {code: (1 / (2 * math.pi * (fixed + sum(b * t for b, t in zip(design.code_bits(code), bits)))),) * 2
            for code in design.CODES}


def test_bank_fit_recovers_each_bit():
    fixed, bits = 64e-9, [2.1e-9, 4.0e-9, 8.3e-9, 16.1e-9, 33.0e-9]
    taus, misfit = parameters.bank_fit(bank_ugfs(fixed, bits), 0)
    assert taus[0] == pytest.approx(fixed, rel=1e-9)
    assert taus[1:] == pytest.approx(bits, rel=1e-9)
    assert misfit < 1e-6


def test_bank_fit_reports_a_bank_that_is_not_binary():
    ugfs = bank_ugfs(64e-9, [2e-9, 4e-9, 8e-9, 16e-9, 32e-9])
    ugfs[31] = (ugfs[31][0] * 1.05, ugfs[31][1])
    assert parameters.bank_fit(ugfs, 0)[1] > 1


def test_bank_fit_needs_codes_and_finite_values():
    ugfs = bank_ugfs(64e-9, [2e-9, 4e-9, 8e-9, 16e-9, 32e-9])
    with pytest.raises(ngspice.SimulationError):
        parameters.bank_fit({code: ugfs[code] for code in range(5)}, 0)
    ugfs[3] = (float("nan"), 1.0)
    with pytest.raises(ngspice.SimulationError):
        parameters.bank_fit(ugfs, 0)


def write_drives(folder, name, x1_input, x2_input, x1_dac, x2_dac, main, main_input=0.0):
    header = "frequency x1r x1i x2r x2i mr mi"
    for kind, values in (("input", (x1_input, x2_input, main_input)), ("dac", (x1_dac, x2_dac, main))):
        row = [1e5] + [part for value in values for part in (complex(value).real, complex(value).imag)]
        (folder / f"{name}_{kind}.txt").write_text(header + "\n" + " ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.mark.parametrize("first, second, main_input", [(1.02, 0.43, 0), (0.97, 0.45, 0), (1.0, 0.434, 0.027 + 0.028j)])
def test_path_ratios_from_the_drives(tmp_path, first, second, main_input):
    h1, h2, main = -17.7j, -40.7j, 0.82 - 0.02j
    x1_input = h1 * (1 - first * main_input)
    x2_input = h2 * (x1_input - second * main_input)
    x1_dac = -h1 * first * main
    x2_dac = h2 * (x1_dac - second * main)
    write_drives(tmp_path, "drives", x1_input, x2_input, x1_dac, x2_dac, main, main_input)
    assert parameters.path_ratios(tmp_path, "drives") == pytest.approx((first, second), rel=1e-9)


def test_path_ratios_fail_on_a_dac_of_the_wrong_sign(tmp_path):
    h1, h2 = -17.7j, -40.7j
    write_drives(tmp_path, "drives", h1, h1 * h2, h1, h2 * (h1 + 0.43), 1.0)
    with pytest.raises(ngspice.SimulationError, match="polarity"):
        parameters.path_ratios(tmp_path, "drives")


def test_deck_body_drops_title_and_end_and_applies_changes(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench title\n.param span=20m\nr1 a 0 1k\n.end\n")
    assert parameters.deck_body(deck, ((".param span=20m", ".param span=10m"),)) == ".param span=10m\nr1 a 0 1k\n"
    with pytest.raises(ngspice.SimulationError, match="not once"):
        parameters.deck_body(deck, ((".param other=1", ".param other=2"),))


def test_die_takes_every_model_parameter_and_fails_on_a_missing_one():
    values = {name: value for name, value in vars(model.design()).items()} | {"bank1_misfit_pct": 0.1}
    assert parameters.die(values) == model.design()
    del values["weight_test"]
    with pytest.raises(TypeError):
        parameters.die(values)

