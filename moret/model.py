import math
import re
import subprocess
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from moret import bitstream
from moret.design import FIXED_UNITS, K1, K2, PERIOD, R_2, R_IN, UNIT_CAP
from moret.ngspice import ROOT, values

BINARY = ROOT / "build/model/moret_model"
OUTPUTS = ("x1_peak_v", "x2_peak_v", "clipped1", "clipped2")
FATAL = re.compile(r"%Fatal: .*?: (?:Assertion failed in \S+: )?(.*)$")


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Parameters:
    """One die's loop, in volts, seconds and plain ratios; rcN at a code adds the bits set in it to rcN_fixed_s."""
    rc1_fixed_s: float
    rc1_bit0_s: float
    rc1_bit1_s: float
    rc1_bit2_s: float
    rc1_bit3_s: float
    rc1_bit4_s: float
    gain1: float
    excess1_s: float
    limit1_v: float
    offset1_v: float
    dac1_ratio: float
    noise1_v_rthz: float
    rc2_fixed_s: float
    rc2_bit0_s: float
    rc2_bit1_s: float
    rc2_bit2_s: float
    rc2_bit3_s: float
    rc2_bit4_s: float
    gain2: float
    excess2_s: float
    limit2_v: float
    offset2_v: float
    dac2_ratio: float
    noise2_v_rthz: float
    main_high_v: float
    main_low_v: float
    main_delay_s: float
    direct_high_v: float
    direct_low_v: float
    direct_delay_s: float
    weight_x2: float
    weight_direct: float
    weight_test: float
    summer_tau_s: float
    comparator_offset_v: float
    comparator_hysteresis_v: float
    period_s: float = PERIOD
    steps: int = 64


@dataclass(frozen=True)
class Stimulus:
    vin_v: float = 0.0
    tone_v: float = 0.0
    tone_hz: float = 0.0
    tone_phase_rad: float = 0.0
    test_v: float = 0.0
    test_hz: float = 0.0
    test_phase_rad: float = 0.0


@dataclass(frozen=True)
class Result:
    """bits as 0/1; clipped counts the steps either state spent at its limit; comparator_input is None unless traced."""
    bits: np.ndarray
    x1_peak_v: float
    x2_peak_v: float
    clipped: int
    comparator_input: np.ndarray | None


def design():
    """The ideal loop: plan values, no leak, lag, limit, offset, delay or noise."""
    banks = {}
    for stage, resistor in ((1, R_IN), (2, R_2)):
        banks[f"rc{stage}_fixed_s"] = resistor * FIXED_UNITS * UNIT_CAP
        banks |= {f"rc{stage}_bit{bit}_s": resistor * 2**bit * UNIT_CAP for bit in range(5)}
    stages = {}
    for stage in (1, 2):
        stages |= {f"gain{stage}": 1e12, f"excess{stage}_s": 0.0, f"limit{stage}_v": 1e6,
                   f"offset{stage}_v": 0.0, f"noise{stage}_v_rthz": 0.0}
    return Parameters(
        **banks, **stages, dac1_ratio=1.0, dac2_ratio=R_2 / R_IN,
        main_high_v=1.0, main_low_v=-1.0, main_delay_s=0.0,
        direct_high_v=1.0, direct_low_v=-1.0, direct_delay_s=0.0,
        weight_x2=1.0, weight_direct=2 * K1 * K2, weight_test=K1 * K2, summer_tau_s=0.0,
        comparator_offset_v=0.0, comparator_hysteresis_v=0.0)


def lines(parameters, prefix=""):
    return [f"{prefix}{field.name} = {getattr(parameters, field.name):.6g}" for field in fields(parameters)]


def write_parameters(path, parameters, code, stimulus, samples, settle, seed):
    table = asdict(parameters) | asdict(stimulus) | {"code": code, "settle": settle, "samples": samples, "seed": seed}
    text = []
    for name, value in table.items():
        if name in ("steps", "code", "settle", "samples", "seed"):
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
                raise ModelError(f"{name} must be a non-negative integer, not {value!r}")
            text.append(f"{name} {int(value)}")
        else:
            try:
                number = float(value)
            except (TypeError, ValueError):
                number = math.nan
            if not math.isfinite(number):
                raise ModelError(f"{name} is not a finite number: {value!r}")
            text.append(f"{name} {number!r}")
    Path(path).write_text("\n".join(text) + "\n")


def read_parameters(path):
    """The die and the code of a parameter file that run wrote: (Parameters, code)."""
    table = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        parts = line.split()
        if len(parts) != 2:
            raise ModelError(f"{path}: line {number} is not 'name value'")
        try:
            table[parts[0]] = float(parts[1])
        except ValueError:
            raise ModelError(f"{path}: line {number} holds no number") from None
    names = [field.name for field in fields(Parameters)]
    missing = [name for name in names + ["code"] if name not in table]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    die = {name: int(table[name]) if name == "steps" else table[name] for name in names}
    return Parameters(**die), int(table["code"])


def simulate(parameter_file, out, trace=None):
    """Run the binary on a written parameter file; ModelError names whatever failed."""
    if not BINARY.is_file():
        raise ModelError(f"the model binary {BINARY} is missing (make model)")
    for path in (out, trace):
        if path:
            Path(path).unlink(missing_ok=True)
    command = [str(BINARY), f"+params={parameter_file}", f"+out={out}"] + ([f"+trace={trace}"] if trace else [])
    done = subprocess.run(command, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode:
        reasons = [FATAL.search(line)[1] for line in log.splitlines() if FATAL.search(line)]
        raise ModelError(f"the model failed: {reasons[0] if reasons else f'exit code {done.returncode}'}")

    found = values(log)
    missing = [name for name in OUTPUTS if name not in found]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)} for {parameter_file}")
    try:
        bits, _ = bitstream.read(out)
    except (OSError, bitstream.BitstreamError) as error:
        raise ModelError(f"the model's record is unreadable: {error}") from None

    comparator_input = None
    if trace:
        try:
            comparator_input = np.loadtxt(trace, ndmin=1)
        except (OSError, ValueError) as error:
            raise ModelError(f"the model's trace {trace} is unreadable: {error}") from None
        if len(comparator_input) != len(bits):
            raise ModelError(f"the trace {trace} holds {len(comparator_input)} values for {len(bits)} samples")
    return Result(bits, found["x1_peak_v"], found["x2_peak_v"], int(found["clipped1"] + found["clipped2"]),
                  comparator_input)


def run(parameters, code, stimulus, samples, settle, seed, folder, name, trace=False):
    """Capture `samples` bits after `settle` periods; writes FOLDER/NAME.params, .bits and, if traced, .trace."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = folder / f"{name}.params"
    write_parameters(parameter_file, parameters, code, stimulus, samples, settle, seed)
    return simulate(parameter_file, folder / f"{name}.bits", folder / f"{name}.trace" if trace else None)
