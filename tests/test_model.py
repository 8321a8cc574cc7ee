import dataclasses

import numpy as np
import pytest

from moret import design, measure, model, ngspice

FS = design.FS_HZ
COUNT = 2**16
SETTLE = 1024
CODE = design.NOMINAL_CODE
IDEAL = model.design()
UNIT = design.K1 * design.K2
TONE_BIN = 257
TEST_BIN = 1537
TOLERANCE = 10 ** (0.1 / 20) - 1


def capture(folder, parameters=IDEAL, stimulus=model.Stimulus(), samples=COUNT, settle=SETTLE, seed=1, trace=False,
            name="capture"):
    return model.run(parameters, CODE, stimulus, samples, settle, seed, folder, name, trace)


def hann(count):
    return np.hanning(count + 1)[:-1]


def noise_transfer(result, hz, half=4):
    """Mean over the bins around hz of S / (S - V), where s - v is the quantizer's error in normalised units."""
    decisions = 2.0 * result.bits - 1
    error = decisions - result.comparator_input / UNIT
    window = hann(len(decisions))
    output, quantizer = np.fft.rfft(decisions * window), np.fft.rfft(error * window)
    centre = round(hz * len(decisions) / FS)
    bins = slice(centre - half, centre + half + 1)
    return np.mean(output[bins] / quantizer[bins])


def sampled_loop(level, count):
    """The sampled loop in normalised units for a DC input, with k3 = R_2 C / T as the ideal parameters give it."""
    k3 = design.R_2 * design.C_DESIGN / design.PERIOD
    x1 = x2 = 0.0
    last = 1.0
    bits, inputs = np.empty(count, dtype=int), np.empty(count)
    for k in range(count):
        inputs[k] = x2 - 2 * last
        decision = 1.0 if inputs[k] > 0 else -1.0
        bits[k] = decision > 0
        x2 += x1 + (level - last) / 2 - k3 * last
        x1 += level - last
        last = decision
    return bits, inputs


# ideal loop

def test_ideal_loop_follows_the_sampled_equations(tmp_path):
    result = capture(tmp_path, stimulus=model.Stimulus(vin_v=0.1234), samples=4096, settle=0, trace=True)
    bits, inputs = sampled_loop(0.1234, 4096)
    assert np.array_equal(result.bits, bits)
    # the gain of 1e12 leaks a little of x1, and x2 sums that, so the two drift apart slowly
    assert np.max(np.abs(result.comparator_input / UNIT - inputs)) < 1e-6


# The phase is checked as well as the magnitude: a swapped sign on the main DAC into integrator 2 or a main DAC
# one period late leave |NTF| within 0.01 dB in band and move only its phase.
@pytest.mark.parametrize("steps", [32, 64])
def test_noise_transfer_is_second_order(tmp_path, steps):
    # 0.1 V puts the idle tone at 3.2 MHz, out of band
    result = capture(tmp_path, dataclasses.replace(IDEAL, steps=steps), model.Stimulus(vin_v=0.1), trace=True)
    for hz in (0.25e6, 0.5e6, 1e6):
        ratio = noise_transfer(result, hz) / (1 - np.exp(-2j * np.pi * hz / FS)) ** 2
        assert abs(ratio - 1) < TOLERANCE, \
            f"{hz / 1e6} MHz: {20 * np.log10(abs(ratio)):+.3f} dB, {np.degrees(np.angle(ratio)):+.2f} deg from (1 - z^-1)^2"


# The sampled-domain loop reads 55.1 dB on this tone; over tones from 0.2 to 0.9 MHz and their phases
# it reads 53.1 to 56.7 dB at -3 dBFS.
def test_sndr_at_minus_3_dbfs(tmp_path):
    stimulus = model.Stimulus(tone_v=10 ** (-3 / 20), tone_hz=TONE_BIN * FS / COUNT)
    result = capture(tmp_path, stimulus=stimulus)
    assert 54 < measure.sndr(result.bits, FS, design.BAND_HZ, TONE_BIN) < 58
    assert 3.0 < result.x1_peak_v / design.K1 < 4.0
    assert 7.0 < result.x2_peak_v / UNIT < 10.0
    assert result.clipped == 0


def test_dc_input_reads_back(tmp_path):
    result = capture(tmp_path, stimulus=model.Stimulus(vin_v=0.25), samples=4096)
    assert measure.sinc2_mean(result.bits) == pytest.approx(0.25, abs=0.002)


# noise

def test_seed_sets_the_noise(tmp_path):
    noisy = dataclasses.replace(IDEAL, noise1_v_rthz=20e-9, noise2_v_rthz=20e-9)
    first, again, other = (capture(tmp_path, noisy, model.Stimulus(vin_v=0.1), 4096, seed=seed, name=f"seed{index}")
                           for index, seed in enumerate((5, 5, 6)))
    assert np.array_equal(first.bits, again.bits)
    assert not np.array_equal(first.bits, other.bits)


def test_input_noise_density(tmp_path):
    density = 20e-6
    noisy = dataclasses.replace(IDEAL, noise1_v_rthz=density)
    result = capture(tmp_path, noisy, model.Stimulus(vin_v=0.1), seed=3)
    top = int(design.BAND_HZ * COUNT / FS)
    found = measure.spectrum(result.bits)[measure.DC_BINS:top + 1].sum()
    assert found == pytest.approx(density**2 * (top + 1 - measure.DC_BINS) * FS / COUNT, rel=0.1)


# signs of the paths

def test_low_main_level_raises_the_dc_transfer(tmp_path):
    low = dataclasses.replace(IDEAL, main_high_v=0.99)
    result = capture(tmp_path, low, model.Stimulus(vin_v=0.25), samples=2**15)
    # the main DAC's mean follows the input, so mean(s) = (0.25 - (0.99 - 1) / 2) / ((0.99 + 1) / 2)
    assert np.mean(2.0 * result.bits - 1) == pytest.approx(0.2563, abs=0.001)


# The one-bit quantizer's effective gain lifts the tone about 0.2 dB above |NTF| at this level.
def test_test_path_adds_at_the_comparator(tmp_path):
    tone_hz = TEST_BIN * FS / COUNT
    stimulus = model.Stimulus(vin_v=0.1, test_v=1.0, test_hz=tone_hz, test_phase_rad=0.4)
    result = capture(tmp_path, stimulus=stimulus)
    times = (SETTLE + np.arange(COUNT)) / FS
    window = hann(COUNT)
    tone = np.fft.rfft(np.sin(2 * np.pi * tone_hz * times + 0.4) * window)[TEST_BIN]
    output = np.fft.rfft((2.0 * result.bits - 1) * window)[TEST_BIN]
    expected = (1 - np.exp(-2j * np.pi * tone_hz / FS)) ** 2
    assert abs(output / tone / expected - 1) < 0.05


def test_hysteresis_holds_the_last_decision(tmp_path):
    offset, hysteresis = 0.1 * UNIT, 0.4 * UNIT
    comparator = dataclasses.replace(IDEAL, comparator_offset_v=offset, comparator_hysteresis_v=hysteresis)
    result = capture(tmp_path, comparator, model.Stimulus(vin_v=0.1), samples=4096, trace=True)
    last = 2.0 * result.bits[:-1] - 1
    inputs = result.comparator_input[1:]
    assert np.array_equal(result.bits[1:], inputs > offset - hysteresis / 2 * last)
    assert np.mean(np.abs(inputs - offset) < hysteresis / 2) > 0.05


def test_main_edge_inside_a_step_counts_by_its_fraction(tmp_path):
    step = design.PERIOD / IDEAL.steps
    runs = {}
    for delay in (0.0, 0.1 * step, 0.2 * step, -0.1 * step, -0.2 * step):
        late = dataclasses.replace(IDEAL, main_delay_s=delay)
        runs[delay] = capture(tmp_path, late, model.Stimulus(vin_v=0.1), samples=8, settle=0, trace=True,
                              name=f"delay{delay:.3g}")
    assert all(np.array_equal(run.bits, runs[0.0].bits) for run in runs.values())
    shift = {delay: run.comparator_input - runs[0.0].comparator_input for delay, run in runs.items()}
    for sign in (1, -1):
        assert np.max(np.abs(shift[sign * 0.1 * step])) > 1e-5 * UNIT
        assert shift[sign * 0.2 * step] == pytest.approx(2 * shift[sign * 0.1 * step], rel=0.01, abs=1e-12)


def test_states_clip_at_the_limit(tmp_path):
    limit = 1.0 * design.K1
    clipped = dataclasses.replace(IDEAL, limit1_v=limit)
    result = capture(tmp_path, clipped, model.Stimulus(tone_v=10 ** (-3 / 20), tone_hz=TONE_BIN * FS / COUNT),
                     samples=4096)
    assert result.x1_peak_v == pytest.approx(limit, rel=1e-6)
    assert result.clipped > 0


# failures

def test_lines_name_every_parameter():
    found = ngspice.values("\n".join(model.lines(IDEAL)))
    assert set(found) == {field.name for field in dataclasses.fields(model.Parameters)}
    assert found["weight_direct"] == pytest.approx(2 * UNIT, rel=1e-5)


@pytest.mark.parametrize("name, line, words", [
    ("gain2", "", "missing parameter gain2"),
    ("gain2", "gain 2 1e12", "expected a name and a value"),
    ("gain1", "gain1 1e12\ngain3 1.0", "unknown parameter gain3"),
    ("gain1", "gain1 1e12\ngain1 1.0", "gain1 given twice"),
    ("gain1", "gain1 1e12x", "gain1 is not a number"),
    ("seed", "seed 1.5", "seed is not a non-negative integer"),
    ("code", "code 32", "code must lie in 0 to 31"),
])
def test_bad_parameter_files_fail(tmp_path, name, line, words):
    path = tmp_path / "bad.params"
    model.write_parameters(path, IDEAL, CODE, model.Stimulus(), 64, 0, 1)
    text = [line if old.split()[0] == name else old for old in path.read_text().splitlines()]
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(model.ModelError, match=words):
        model.simulate(path, tmp_path / "bad.bits")


def test_bad_values_fail_before_the_run(tmp_path):
    with pytest.raises(model.ModelError, match="offset1_v is not a finite number"):
        capture(tmp_path, dataclasses.replace(IDEAL, offset1_v=float("nan")), samples=64)
    with pytest.raises(model.ModelError, match="seed must be a non-negative integer"):
        capture(tmp_path, samples=64, seed=-1)


def test_missing_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "BINARY", tmp_path / "absent")
    with pytest.raises(model.ModelError, match="absent is missing"):
        capture(tmp_path, samples=64)
