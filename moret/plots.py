import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def spectrum(bits, fs, path, title):
    """Hann-windowed output spectrum in dB relative to a full-scale sine."""
    values = 2.0 * np.asarray(bits, dtype=float) - 1.0 if set(np.unique(bits)) <= {0, 1} else np.asarray(bits, float)
    window = np.hanning(len(values))
    power = np.abs(np.fft.rfft(values * window)) / (np.sum(window) / 2)
    frequency = np.arange(len(power)) * fs / len(values)
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.semilogx(frequency[1:], 20 * np.log10(np.maximum(power[1:], 1e-12)), linewidth=0.8)
    axes.axvline(1e6, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-140, 10)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    import argparse

    from . import bitstream

    parser = argparse.ArgumentParser(description="plot the spectrum of a bitstream file")
    parser.add_argument("bits")
    parser.add_argument("png")
    parser.add_argument("--skip", type=int, default=0, help="settling samples to drop first")
    parser.add_argument("--title", default="MORET output spectrum")
    args = parser.parse_args()
    bits, fs = bitstream.read(args.bits)
    spectrum(bits[args.skip:], fs, args.png, args.title)


if __name__ == "__main__":
    main()
