import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bitstream, design, measure, model

CAPTURE = 2**16
SETTLE = 1024

# 1.495 MHz; an odd bin shares no factor with the capture, so the tone meets the clock at every phase
TONE_BIN = 1531
TEST_V = 1.0

# idle tone on bin 888 (867 kHz); a round level such as 0.02 or 0.03 V locks the ideal loop into a
# periodic pattern whose reading sits 0.14 to 0.26 dB above that of a level 0.1 mV away
DITHER_V = 0.0271

# the ideal loop's reading at the design code, from python3 -m moret.trim --target
TARGET_DB = -33.249

# the longest run of equal bits in model captures of the ideal loop with every RC scaled, at four tone
# phases: 3 at 1.0, 7 at 0.8, 9 at 0.75, 12 at 0.7, 15 to 17 at 0.675, 23 to 26 at 0.65, 86 to 97 at 0.6
# and over 250 at 0.55
MAX_RUN = 15


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Pick:
    """The picked code, the readings of the code above the crossing and of the crossing code, and every
    reading taken, code 31 first."""
    code: int
    crossing: dict
    readings: dict


def longest_run(bits):
    values = np.asarray(bits)
    edges = np.flatnonzero(values[1:] != values[:-1]) + 1
    return int(np.diff(np.concatenate(([0], edges, [len(values)]))).max())


def overloaded(bits):
    """True when a capture holds more than MAX_RUN equal bits in a row."""
    return longest_run(bits) > MAX_RUN


def reading_db(bits):
    """The test tone's level in a 0/1 capture over its level at the summing node, in dB."""
    values = np.asarray(bits)
    if values.ndim != 1 or len(values) != CAPTURE:
        raise TrimError(f"capture holds {values.size} samples, expected {CAPTURE}")
    if not np.all((values == 0) | (values == 1)):
        raise TrimError("capture holds values other than 0 and 1")
    values = values.astype(int)

    run = longest_run(values)
    if run > MAX_RUN:
        raise TrimError(f"capture shows overload, {run} equal bits in a row (at most {MAX_RUN})")

    level = measure.tone(values, design.FS_HZ, TONE_BIN) / TEST_V
    return 20 * math.log10(level) if level > 0 else -math.inf


def scan(reader, target=TARGET_DB):
    """Step down from code 31 until a reading is at or below target, reading each code once (design review DR-1).

    reader(code) returns the code's reading in dB. The nearer of the crossing code and the one above is
    picked; a tie goes to the crossing code.
    """
    readings = {}
    for code in reversed(design.CODES):
        try:
            value = float(reader(code))
        except TrimError as error:
            raise TrimError(f"code {code}: {error}") from None
        if not math.isfinite(value):
            raise TrimError(f"code {code} reads {value} dB, not a finite number")
        readings[code] = value
        if value <= target:
            break
    else:
        if len(set(readings.values())) == 1:
            raise TrimError(f"every code reads {value:.3f} dB, so the bank has no effect on the loop")
        raise TrimError(f"no code reads at or below the target {target:.3f} dB, lowest {min(readings.values()):.3f} dB")

    top = design.CODES[-1]
    if code == top:
        raise TrimError(f"code {top} already reads {value:.3f} dB, at or below the target {target:.3f} dB")
    upper = code + 1
    chosen = upper if abs(readings[upper] - target) < abs(value - target) else code
    return Pick(chosen, {upper: readings[upper], code: value}, readings)


def pick(readings, target=TARGET_DB):
    """Scan a set of readings {code: dB}, such as a tester's; the mapping's order has no effect."""
    table = {}
    for code, value in readings.items():
        if code not in design.CODES:
            raise TrimError(f"code {code!r} is outside 0 to 31")
        table[int(code)] = float(value)

    # judge every reading held, not only those the scan reaches
    bad = [code for code in sorted(table, reverse=True) if not math.isfinite(table[code])]
    if bad:
        raise TrimError(f"code {bad[0]} reads {table[bad[0]]} dB, not a finite number")
    if len(table) > 1 and len(set(table.values())) == 1:
        raise TrimError(f"every code reads {next(iter(table.values())):.3f} dB, so the bank has no effect on the loop")

    def reader(code):
        if code not in table:
            raise TrimError("no reading")
        return table[code]

    return scan(reader, target)


def stimulus(phase=0.0):
    return model.Stimulus(vin_v=DITHER_V, test_v=TEST_V, test_hz=TONE_BIN * design.FS_HZ / CAPTURE,
                          test_phase_rad=phase)


def capture(parameters, code, folder, seed=1, phase=0.0):
    """One capture of the model at a code, as 0/1 bits; the record is kept as FOLDER/trim_codeNN.bits."""
    result = model.run(parameters, code, stimulus(phase), CAPTURE, SETTLE, seed, folder, f"trim_code{code:02d}")
    return result.bits


def pick_on_model(parameters, folder, seed=1, phase=0.0):
    """Run the scan on the model for a die, one capture per code read."""
    return scan(lambda code: reading_db(capture(parameters, code, folder, seed, phase)))


def ideal_reading(folder):
    """The ideal loop's reading at the design code, which TARGET_DB holds."""
    return reading_db(capture(model.design(), design.NOMINAL_CODE, folder))


def load(path):
    """A tester's capture file as 0/1 bits, checked for format, sample rate and length."""
    try:
        bits, fs = bitstream.read(path)
    except OSError as error:
        raise TrimError(f"{path}: {error.strerror or error}") from None
    except bitstream.BitstreamError as error:
        raise TrimError(str(error)) from None
    if fs != design.FS_HZ:
        raise TrimError(f"{path}: sample rate {fs:g} Hz, expected {design.FS_HZ:g} Hz")
    if len(bits) != CAPTURE:
        raise TrimError(f"{path}: {len(bits)} samples, expected {CAPTURE}")
    return bits


def arguments(texts):
    if not texts:
        raise TrimError("no captures given, expected CODE=FILE arguments")
    files = {}
    for text in texts:
        code, equals, path = text.partition("=")
        if not equals or not path or not (code.isascii() and code.isdigit()) or int(code) not in design.CODES:
            raise TrimError(f"argument {text!r} is not CODE=FILE with a code from 0 to 31")
        if int(code) in files:
            raise TrimError(f"code {int(code)} is given twice")
        files[int(code)] = Path(path)
    return files


class Parser(argparse.ArgumentParser):
    # argparse prints its usage and exits; one line on stderr is wanted instead
    def error(self, message):
        raise TrimError(message)


def main(argv=None):
    parser = Parser(prog="python3 -m moret.trim", description="pick the trim code from test-tone captures")
    parser.add_argument("captures", nargs="*", metavar="CODE=FILE", help="a capture file for each code read")
    parser.add_argument("--target", action="store_true", help="print the ideal loop's reading from the model")
    parser.add_argument("--out", default="build/trim", help="folder for the model's files")

    try:
        args = parser.parse_args(argv)
        if args.target:
            if args.captures:
                raise TrimError("--target takes no captures")
            print(f"target_db = {ideal_reading(args.out):.3f}")
            return 0

        files = arguments(args.captures)
        print(f"target_db = {TARGET_DB:.3f}")

        # a capture is opened only when the scan reaches its code, so a file the scan never needs can't reject the die
        def reader(code):
            if code not in files:
                raise TrimError("no capture given")
            value = reading_db(load(files[code]))
            print(f"reading_{code}_db = {value:.3f}")
            return value

        result = scan(reader)
    except (TrimError, model.ModelError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2

    print(f"code = {result.code}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
