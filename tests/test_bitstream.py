from pathlib import Path

import numpy as np
import pytest

from moret import bitstream

CASES = Path(__file__).parent / "cases"


def test_round_trip(tmp_path):
    bits = np.random.default_rng(7).integers(0, 2, 1000)
    bitstream.write(tmp_path / "record.bits", bits, 64e6)
    read, fs = bitstream.read(tmp_path / "record.bits")
    assert np.array_equal(read, bits)
    assert fs == 64e6


def test_header_and_lines(tmp_path):
    bitstream.write(tmp_path / "record.bits", [1, 0] * 50, 64e6)
    lines = (tmp_path / "record.bits").read_text().splitlines()
    assert lines[0] == "moret-bitstream 1 samples=100 fs=64000000"
    assert [len(line) for line in lines[1:]] == [64, 36]


def test_plus_minus_one_is_stored_as_zero_one(tmp_path):
    bitstream.write(tmp_path / "record.bits", [1, -1, -1, 1], 1e6)
    read, _ = bitstream.read(tmp_path / "record.bits")
    assert read.tolist() == [1, 0, 0, 1]


def test_kept_good_file():
    read, fs = bitstream.read(CASES / "good.bits")
    assert read.tolist() == [1 if (k * 37 % 11) > 4 else 0 for k in range(100)]
    assert fs == 64e6


@pytest.mark.parametrize("name, words", [
    ("truncated.bits", "truncated"),
    ("extra.bits", "beyond"),
    ("garbled_header.bits", "garbled header"),
    ("bad_character.bits", "line 3"),
    ("wrong_version.bits", "version 2"),
])
def test_kept_bad_files_fail(name, words):
    with pytest.raises(bitstream.BitstreamError, match=words):
        bitstream.read(CASES / name)


def test_error_is_a_value_error():
    assert issubclass(bitstream.BitstreamError, ValueError)


def test_cut_file_fails(tmp_path):
    path = tmp_path / "record.bits"
    bitstream.write(path, np.ones(200, dtype=int), 64e6)
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(bitstream.BitstreamError, match="truncated, 192 of 200"):
        bitstream.read(path)


@pytest.mark.parametrize("header", [
    "",
    "moret-bitstream 1 samples=4",
    "moret-bitstream 1 samples=4 fs=0",
    "moret-bitstream 1 samples=4 fs=fast",
    "moret-bitstream 1 samples=-4 fs=64000000",
    "other-format 1 samples=4 fs=64000000",
])
def test_bad_headers_fail(tmp_path, header):
    path = tmp_path / "record.bits"
    path.write_text(header + "\n1010\n" if header else "")
    with pytest.raises(bitstream.BitstreamError):
        bitstream.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bitstream.read(tmp_path / "absent.bits")


@pytest.mark.parametrize("bits, fs", [([0, -1, 1], 64e6), ([0, 2], 64e6), ([0, 1], 0), ([[0, 1]], 64e6)])
def test_write_refuses_bad_input(tmp_path, bits, fs):
    with pytest.raises(bitstream.BitstreamError):
        bitstream.write(tmp_path / "record.bits", bits, fs)
