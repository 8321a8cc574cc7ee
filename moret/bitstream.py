import re
from pathlib import Path

import numpy as np

FORMAT = "moret-bitstream"
VERSION = 1
LINE = 64
HEADER = re.compile(rf"^{FORMAT} (\d+) samples=(\d+) fs=(\S+)$")


class BitstreamError(ValueError):
    pass


def write(path, bits, fs):
    """Write bits (0/1 or -1/+1) with their sample rate in Hz."""
    values = np.asarray(bits)
    if values.ndim != 1:
        raise BitstreamError("bits must be a one-dimensional sequence")
    if not np.all(np.isin(values, (-1, 0, 1))) or (np.any(values == -1) and np.any(values == 0)):
        raise BitstreamError("bits must be all 0/1 or all -1/+1")
    if not np.isfinite(fs) or fs <= 0:
        raise BitstreamError(f"sample rate {fs} is not a positive number")

    text = "".join("1" if value > 0 else "0" for value in values)
    rate = f"{int(fs)}" if float(fs).is_integer() else repr(float(fs))
    lines = [f"{FORMAT} {VERSION} samples={len(values)} fs={rate}"]
    lines += [text[start:start + LINE] for start in range(0, len(text), LINE)]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Return (bits as a 0/1 int array, fs in Hz); BitstreamError on anything malformed."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise BitstreamError(f"{path}: empty file")

    match = HEADER.match(lines[0].strip())
    if not match:
        raise BitstreamError(f"{path}: garbled header {lines[0][:80]!r}")
    version, count = int(match.group(1)), int(match.group(2))
    if version != VERSION:
        raise BitstreamError(f"{path}: format version {version}, expected {VERSION}")
    try:
        fs = float(match.group(3))
    except ValueError:
        raise BitstreamError(f"{path}: garbled sample rate {match.group(3)!r}") from None
    if not np.isfinite(fs) or fs <= 0:
        raise BitstreamError(f"{path}: sample rate {fs} is not a positive number")

    body = []
    for number, line in enumerate(lines[1:], start=2):
        line = line.strip()
        if line.strip("01"):
            raise BitstreamError(f"{path}: line {number} holds a character other than 0 or 1")
        body.append(line)
    text = "".join(body)
    if len(text) < count:
        raise BitstreamError(f"{path}: truncated, {len(text)} of {count} samples")
    if len(text) > count:
        raise BitstreamError(f"{path}: {len(text) - count} samples beyond the {count} in the header")
    return np.frombuffer(text.encode(), dtype=np.uint8).astype(int) - ord("0"), fs
