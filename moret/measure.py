import numpy as np

DC_BINS = 2
LOBE = 1


def full_scale(bits):
    """Samples in full-scale units: integer 0/1 bitstreams map to -1/+1, and -1/+1 or real samples pass."""
    values = np.asarray(bits)
    if values.ndim != 1 or len(values) == 0:
        raise ValueError("samples must be a non-empty one-dimensional sequence")
    if values.dtype.kind in "biu":
        if np.all((values == 0) | (values == 1)):
            return 2.0 * values - 1.0
        if np.all(np.abs(values) == 1):
            return values.astype(float)
        raise ValueError("an integer bitstream must hold only 0/1 or only -1/+1")
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise ValueError("samples must be finite")
    return values


def sinc2_mean(bits, length=256):
    """sinc^2-filtered mean of the last `length` samples, in full-scale units.

    The weights are the convolution of two boxcars of length/2, a triangle of length - 1 taps, so the
    oldest of the `length` samples carries no weight.
    """
    values = full_scale(bits)
    if length < 2 or length % 2:
        raise ValueError(f"length {length} must be even and at least 2")
    if len(values) < length:
        raise ValueError(f"{len(values)} samples, fewer than the filter length {length}")
    half = length // 2
    weights = np.convolve(np.ones(half), np.ones(half))
    return float(values[-len(weights):] @ weights) / half**2


def spectrum(bits):
    """Power in each FFT bin of the Hann-windowed record, scaled so a full-scale sine's lobe sums to 0.5."""
    values = full_scale(bits)
    window = np.hanning(len(values) + 1)[:-1]
    power = np.abs(np.fft.rfft(values * window)) ** 2
    return 2 * power / (len(values) * np.sum(window**2))


def _lobe(count, tone_bin):
    if tone_bin - LOBE < DC_BINS or tone_bin + LOBE >= count // 2:
        raise ValueError(f"tone bin {tone_bin} must clear the DC bins and the Nyquist bin")
    return slice(tone_bin - LOBE, tone_bin + LOBE + 1)


def tone(bits, fs, tone_bin):
    """Amplitude of the tone on an FFT bin, in full-scale units (a full-scale sine reads 1.0)."""
    power = spectrum(bits)
    return float(np.sqrt(2 * np.sum(power[_lobe(len(bits), tone_bin)])))


def sndr(bits, fs, band_hz, tone_bin):
    """SNDR in dB over 0 to band_hz, leaving out the DC bins and the tone's own window bins."""
    power = spectrum(bits)
    lobe = _lobe(len(bits), tone_bin)
    top = int(np.floor(band_hz * len(bits) / fs + 1e-9))
    if lobe.stop - 1 > top:
        raise ValueError(f"tone bin {tone_bin} lies outside the {band_hz:g} Hz band")
    noise = power[DC_BINS:top + 1].sum() - power[lobe].sum()
    if noise <= 0:
        raise ValueError("no noise in the band, SNDR is unbounded")
    return float(10 * np.log10(power[lobe].sum() / noise))
