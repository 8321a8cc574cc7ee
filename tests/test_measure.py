import numpy as np
import pytest

from moret import measure

FS = 64e6
BAND = 1e6


def sine(count, tone_bin, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count + phase)


def modulate(signal):
    """Ideal second-order modulator, (1 - z^-1)^2 noise shaping, 0/1 output."""
    first = second = 0.0
    out = np.empty(len(signal), dtype=int)
    for k, value in enumerate(signal):
        decision = 1.0 if second >= 0 else -1.0
        first += value - decision
        second += first - decision
        out[k] = decision > 0
    return out


def test_full_scale_mapping():
    assert measure.full_scale(np.array([0, 1, 1])).tolist() == [-1, 1, 1]
    assert measure.full_scale(np.array([-1, 1])).tolist() == [-1, 1]
    with pytest.raises(ValueError):
        measure.full_scale(np.array([-1, 0, 1]))
    with pytest.raises(ValueError):
        measure.full_scale(np.array([0.5, np.nan]))


def test_sinc2_constants():
    assert measure.sinc2_mean(np.ones(300, dtype=int)) == 1.0
    assert measure.sinc2_mean(np.zeros(300, dtype=int)) == -1.0


@pytest.mark.parametrize("pattern, expected", [([1, 1, 1, 0], 0.5), ([0, 0, 0, 1], -0.5), ([1, 0], 0.0)])
def test_sinc2_periodic_pattern(pattern, expected):
    # each boxcar spans whole periods, so the filter returns the pattern's mean exactly
    bits = np.resize(pattern, 300)
    assert measure.sinc2_mean(bits, 256) == pytest.approx(expected, abs=1e-12)


def test_sinc2_ramp_reads_its_centre():
    assert measure.sinc2_mean(np.arange(300.0), 256) == pytest.approx(300 - 128, abs=1e-9)


def test_sinc2_triangle_weights():
    impulse = np.zeros(300)
    impulse[300 - 128] = 1.0
    assert measure.sinc2_mean(impulse, 256) == pytest.approx(1 / 128, abs=1e-15)
    impulse = np.zeros(300)
    impulse[300 - 255] = 1.0
    assert measure.sinc2_mean(impulse, 256) == pytest.approx(1 / 128**2, abs=1e-15)
    impulse = np.zeros(300)
    impulse[300 - 256] = 1.0
    assert measure.sinc2_mean(impulse, 256) == 0.0


@pytest.mark.parametrize("early, late", [(1, 0), (0, 1)])
def test_sinc2_uses_the_last_samples(early, late):
    bits = np.array([early] * 172 + [late] * 128)
    assert measure.sinc2_mean(bits, 128) == 2.0 * late - 1.0


def test_sinc2_rejects_bad_length():
    with pytest.raises(ValueError):
        measure.sinc2_mean(np.ones(300, dtype=int), 255)
    with pytest.raises(ValueError):
        measure.sinc2_mean(np.ones(200, dtype=int), 256)


@pytest.mark.parametrize("amplitude", [1.0, 0.5, 0.01])
def test_tone_amplitude(amplitude):
    assert measure.tone(sine(4096, 37, amplitude), FS, 37) == pytest.approx(amplitude, rel=1e-3)


def test_tone_of_a_square_bitstream():
    # a +-1 square wave of period P has a fundamental of 4 / (P sin(pi / P))
    period = 256
    bits = (np.arange(4096) % period < period // 2).astype(int)
    expected = 4 / (period * np.sin(np.pi / period))
    assert measure.tone(bits, FS, 4096 // period) == pytest.approx(expected, rel=1e-3)


def test_tone_of_a_modulator_bitstream():
    bits = modulate(sine(16384, 37, 0.5))
    assert measure.tone(bits, FS, 37) == pytest.approx(0.5, rel=3e-3)


def test_sndr_against_known_tones():
    count, tone_bin, amplitude, level = 4096, 37, 0.5, 1e-3
    top = int(BAND * count / FS)
    noise_bins = [k for k in range(4, top, 3) if abs(k - tone_bin) >= 3]
    signal = sine(count, tone_bin, amplitude) + 0.1
    for index, k in enumerate(noise_bins):
        signal += sine(count, k, level, phase=index)
    for k in (top + 3, 300, 1500):
        signal += sine(count, k, 0.2)
    expected = 10 * np.log10(amplitude**2 / (len(noise_bins) * level**2))
    assert measure.sndr(signal, FS, BAND, tone_bin) == pytest.approx(expected, abs=0.1)
    assert measure.tone(signal, FS, tone_bin) == pytest.approx(amplitude, rel=1e-3)


def test_sndr_against_white_noise():
    count, tone_bin, amplitude, sigma = 65536, 601, 0.5, 0.02
    noise = np.random.default_rng(11).normal(0, sigma, count)
    expected = 10 * np.log10((amplitude**2 / 2) / (sigma**2 * 2 * BAND / FS))
    assert measure.sndr(sine(count, tone_bin, amplitude) + noise, FS, BAND, tone_bin) == pytest.approx(expected, abs=0.5)


def test_tone_bins_near_dc_or_outside_band_fail():
    signal = sine(4096, 37, 0.5)
    with pytest.raises(ValueError):
        measure.tone(signal, FS, 2)
    with pytest.raises(ValueError):
        measure.tone(signal, FS, 2048)
    with pytest.raises(ValueError):
        measure.sndr(signal, FS, BAND, 64)
