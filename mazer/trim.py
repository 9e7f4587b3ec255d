"""Production trim of the integration capacitor."""

from dataclasses import dataclass

import numpy as np

TRIM_CODES = (48, 63)
FULL_SCALE_A = 1e-6
TARGET_MOHM = 1.0
CODE_MAX = 63
TRIM_VDD = 1.8
TRIM_TEMP = 27
ENDS = ((1.71, -40), (1.71, 85), (1.89, -40), (1.89, 85))
TOLERANCE_PCT = 1.5
# the tester averages this many frames for each reading
TESTER_FRAMES = 64


class TrimError(ValueError):
    """Readings that cannot give a trim code."""


class OutOfRange(TrimError):
    """Sound readings of a part that no code brings to the target."""


@dataclass
class TrimResult:
    code: int
    predicted_mohm: float
    intercept: float
    slope: float


def transimpedance_mohm(zero_v, full_v, current_a=FULL_SCALE_A):
    """Transimpedance from the held output at zero and at full-scale current."""
    step = full_v - zero_v
    if not step > 0:
        raise TrimError(f"full-scale reading {full_v:.4f} V is not above the zero reading {zero_v:.4f} V")
    return step / current_a / 1e6


def choose_code(readings, current_a=FULL_SCALE_A, target_mohm=TARGET_MOHM):
    """Pick the code nearest the target from readings {code: (zero_v, full_v)}.

    1/Rt is proportional to Cf, which is linear in the code, so a straight line
    through the two trim codes measures the bits against the fixed plates.
    """
    missing = [code for code in TRIM_CODES if readings.get(code) is None or None in readings[code]]
    if missing:
        raise TrimError(f"no reading at code {missing}")
    low, high = TRIM_CODES
    conductance = {code: 1.0 / transimpedance_mohm(*readings[code], current_a) for code in TRIM_CODES}
    slope = (conductance[high] - conductance[low]) / (high - low)
    if not slope > 0:
        raise TrimError("transimpedance does not fall with the code; readings or codes are swapped")
    intercept = conductance[low] - slope * low
    exact = (1.0 / target_mohm - intercept) / slope
    code = int(round(exact))
    if not 0 <= code <= CODE_MAX:
        raise OutOfRange(f"target needs code {exact:.1f}, outside 0 to {CODE_MAX}")
    return TrimResult(code, 1.0 / (intercept + slope * code), intercept, slope)


# Trim over a population

@dataclass
class PartResult:
    code: int
    errors_pct: dict
    passed: bool


def production_reader(transimpedance_ohm, baseline_v, noise_v, rng, current_a=FULL_SCALE_A):
    """The tester's zero and full-scale readings at a code, each with its own noise.

    transimpedance_ohm(code) is the part's at the tester's supply and temperature.
    """
    def read(code):
        zero = baseline_v + noise_v * rng.standard_normal()
        full = baseline_v + transimpedance_ohm(code) * current_a + noise_v * rng.standard_normal()
        return zero, full
    return read


def trim_part(read, check, ends=ENDS, tolerance_pct=TOLERANCE_PCT, target_mohm=TARGET_MOHM):
    """Trim one part from the tester's readings and check it at every end.

    read(code) gives (zero_v, full_v) at the tester, check(code, vdd, temp) the
    part's transimpedance in ohm. A part that no code reaches fails; readings that
    are missing or swapped raise, because they are a fault of the tester.
    """
    readings = {code: read(code) for code in TRIM_CODES}
    try:
        result = choose_code(readings)
    except OutOfRange:
        return PartResult(-1, {}, False)
    errors = {}
    for vdd, temp in ends:
        rt_mohm = check(result.code, vdd, temp) / 1e6
        if not np.isfinite(rt_mohm) or rt_mohm <= 0:
            raise TrimError(f"no transimpedance at code {result.code}, {vdd} V, {temp} C")
        errors[(vdd, temp)] = 100 * (rt_mohm / target_mohm - 1)
    passed = all(abs(error) <= tolerance_pct for error in errors.values())
    return PartResult(result.code, errors, passed)


def trimmed_yield_pct(results):
    if not results:
        raise TrimError("no parts in the population")
    return 100.0 * sum(result.passed for result in results) / len(results)
