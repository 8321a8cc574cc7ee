import math

FS_HZ = 64e6
PERIOD = 1 / FS_HZ
BAND_HZ = 1e6

VCM = 0.9
VREFP = 1.4
VREFN = 0.4
FULL_SCALE = VREFP - VREFN

R_IN = 30e3
R_2 = 13.02e3
UNIT_CAP = 68.18e-15
FIXED_UNITS = 28
DESIGN_UNITS = 44
CODES = range(32)
NOMINAL_CODE = DESIGN_UNITS - FIXED_UNITS
C_DESIGN = DESIGN_UNITS * UNIT_CAP

K1 = PERIOD / (R_IN * C_DESIGN)
K2 = PERIOD / (R_2 * C_DESIGN)

# main DAC into integrator 2, in units where k1 k2 = 1
K3 = 2.5


def design_ugf_hz():
    """Unity-gain frequency k fs / (2 pi) of each integrator."""
    return K1 * FS_HZ / (2 * math.pi), K2 * FS_HZ / (2 * math.pi)


def code_bits(code):
    if code not in CODES:
        raise ValueError(f"trim code {code} is outside 0 to 31")
    return [(code >> bit) & 1 for bit in range(5)]
