"""Model of gain, errors and noise."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CYCLES = 16
BITS = 6


class ModelError(ValueError):
    """A block figure that is missing, garbled or out of its physical range."""


@dataclass
class Array:
    """Feedback capacitance from the summing node to OUT_INT: fixed plates and six binary bits.

    fixed_f is the capacitance at code 0, plates and wiring together, and bit b
    holds 2^b unit cells, so Cf(code) is close to fixed_f + code unit_f.
    """

    fixed_f: float
    bits_f: list

    def __post_init__(self):
        if len(self.bits_f) != BITS:
            raise ModelError(f"{len(self.bits_f)} bit capacitances for {BITS} bits")
        if not all(math.isfinite(value) and value > 0 for value in [self.fixed_f, *self.bits_f]):
            raise ModelError("every plate and bit capacitance must be positive")

    def capacitance(self, code):
        if not 0 <= code < 2 ** BITS:
            raise ModelError(f"code {code} outside 0 to {2 ** BITS - 1}")
        return self.fixed_f + sum(value for bit, value in enumerate(self.bits_f) if code >> bit & 1)

    @property
    def unit_f(self):
        """The unit cell, as the least-squares slope of the bits against their weights."""
        weights = 2.0 ** np.arange(BITS)
        return float(np.dot(weights, self.bits_f) / np.dot(weights, weights))


@dataclass
class Amplifier:
    """Open-loop figures of one amplifier from its ac run."""

    a0: float
    wu: float
    noise_v2hz: float = 0.0
    levels_v: list = field(default_factory=list)
    error_v: list = field(default_factory=list)

    def __post_init__(self):
        if not (math.isfinite(self.a0) and self.a0 > 1):
            raise ModelError(f"dc gain {self.a0} is not above 1")
        if not (math.isfinite(self.wu) and self.wu > 0):
            raise ModelError(f"unity-gain frequency {self.wu} is not positive")
        if not (math.isfinite(self.noise_v2hz) and self.noise_v2hz >= 0):
            raise ModelError(f"noise density {self.noise_v2hz} is negative")
        if len(self.levels_v) != len(self.error_v):
            raise ModelError("static error curve has unequal columns")
        if self.levels_v and np.any(np.diff(self.levels_v) <= 0):
            raise ModelError("static error curve levels must rise")

    @property
    def a0_db(self):
        return 20 * math.log10(self.a0)

    def error(self, level_v):
        """Input error that holds the output at a level, from the dc sweep or from a0."""
        if not self.levels_v:
            return level_v / self.a0
        return float(np.interp(level_v, self.levels_v, self.error_v))


@dataclass
class Blocks:
    """Every figure the model takes from block runs at one corner."""

    fclk: float
    array: Array
    photodiode_f: float
    sum_other_f: float
    integrator_amp: Amplifier
    cs_f: float
    cfb_f: float
    s_total_f: float
    cds_amp: Amplifier
    shunt_ohm: float
    adc_f: float
    temp_c: float = 27.0
    residue_v: float = 0.0
    vref_v: float = 0.5
    # the integrator resets near 2 VREF plus the pedestal
    reset_v: float = 1.4

    def __post_init__(self):
        values = {"fclk": self.fclk, "photodiode_f": self.photodiode_f, "sum_other_f": self.sum_other_f,
                  "cs_f": self.cs_f, "cfb_f": self.cfb_f, "s_total_f": self.s_total_f,
                  "shunt_ohm": self.shunt_ohm, "adc_f": self.adc_f}
        for name, value in values.items():
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"{name} = {value!r} is not a positive number")
        if self.s_total_f < self.cs_f + self.cfb_f:
            raise ModelError("capacitance on S is less than Cs and Cfb together")
        if self.temp_c < -273.15:
            raise ModelError(f"temperature {self.temp_c} C is below absolute zero")

    @property
    def window_s(self):
        return CYCLES / self.fclk

    @property
    def kt(self):
        return BOLTZMANN * (self.temp_c + 273.15)


# Transimpedance terms

def ideal_ohm(blocks, code):
    return blocks.window_s / blocks.array.capacitance(code)


def finite_gain_factor(blocks, code):
    """Charge left on the photodiode, Cj and the amplifier input as SUM moves by Vout/A0."""
    cf = blocks.array.capacitance(code)
    loading = cf + blocks.sum_other_f + blocks.photodiode_f
    return 1 / (1 + loading / (blocks.integrator_amp.a0 * cf))


def ramp_factor(blocks, code):
    """SUM rides (I/Cf)/wu above VREF while ramping, and the photodiode leaves with that charge."""
    cf = blocks.array.capacitance(code)
    return 1 + (cf + blocks.sum_other_f) / (cf * blocks.integrator_amp.wu * blocks.window_s)


def shunt_factor(blocks, code):
    """The photodiode's shunt carries less current as SUM rides above VREF."""
    cf = blocks.array.capacitance(code)
    return 1 - 1 / (blocks.shunt_ohm * cf * blocks.integrator_amp.wu)


def cds_gain(blocks):
    """Cs/Cfb of the inverting subtractor, less ota_cds's finite gain."""
    return blocks.cs_f / blocks.cfb_f / (1 + blocks.s_total_f / (blocks.cds_amp.a0 * blocks.cfb_f))


def quantisation_pct(blocks, code):
    """Half a code step of the transimpedance at a code, in percent."""
    upper = min(code + 1, 2 ** BITS - 1)
    lower = upper - 1
    step = blocks.array.capacitance(upper) - blocks.array.capacitance(lower)
    return 50 * step / blocks.array.capacitance(code)


def transimpedance_ohm(blocks, code):
    return (ideal_ohm(blocks, code) * finite_gain_factor(blocks, code) * ramp_factor(blocks, code)
            * shunt_factor(blocks, code) * cds_gain(blocks))


def terms_pct(blocks, code):
    """Each correction to T/Cf, in percent."""
    return {
        "finite_gain": 100 * (finite_gain_factor(blocks, code) - 1),
        "ramp": 100 * (ramp_factor(blocks, code) - 1),
        "shunt": 100 * (shunt_factor(blocks, code) - 1),
        "cds": 100 * (cds_gain(blocks) - 1),
    }


# Transfer curve

def held_step_v(blocks, code, current_a, iterations=30):
    """Held output above the dark baseline, with the static error curves of both amplifiers.

    The integrator falls from its level at sample 1, and its error moves SUM by
    e(Vout). The charge that SUM's capacitance takes back shortens the step, so
    the step is found by fixed-point iteration. The subtractor adds its own
    error in the same way over OUT's rise.
    """
    if current_a < 0:
        raise ModelError("photocurrent must not be negative")
    cf = blocks.array.capacitance(code)
    amp_int, amp_cds = blocks.integrator_amp, blocks.cds_amp
    loading = (cf + blocks.sum_other_f + blocks.photodiode_f) / cf
    start = blocks.reset_v - 2 * current_a / (cf * blocks.fclk)
    ideal = current_a * blocks.window_s / cf * ramp_factor(blocks, code) * shunt_factor(blocks, code)
    step = ideal
    for _ in range(iterations):
        step = ideal - loading * (amp_int.error(start) - amp_int.error(start - step))

    # subtractor output rises from the baseline
    ratio = blocks.cs_f / blocks.cfb_f
    island = blocks.s_total_f / blocks.cfb_f
    baseline = 0.8 * blocks.vref_v
    rise = ratio * step
    for _ in range(iterations):
        rise = ratio * step - island * (amp_cds.error(baseline + rise) - amp_cds.error(baseline))
    return rise


def held_output_v(blocks, code, current_a):
    """Held output: the 0.8 VREF baseline, the dark frame's residue and the step."""
    return 0.8 * blocks.vref_v + blocks.residue_v + held_step_v(blocks, code, current_a)


def transfer(blocks, code, currents_a):
    return np.array([held_step_v(blocks, code, current) for current in currents_a])


# Noise per sample

def noise_terms_v(blocks, code):
    """Each noise term's rms at OUT, in V, at the four sampling events.

    A kT/C term is the charge that a sampling switch leaves on its island, kT C.
    At sample 1 the island is S less Cfb, whose plates cds_az shorts, so charge on
    it reaches OUT with (Cs + Cd + Cin)/Cfb. An amplifier term takes the white
    input noise through a single-pole loop with a noise bandwidth of beta wu / 4 Hz,
    so the variance at its output is S wu / (4 beta).
    """
    kt = blocks.kt
    cf = blocks.array.capacitance(code)
    ratio = blocks.cs_f / blocks.cfb_f
    island = blocks.s_total_f - blocks.cfb_f
    beta_int = cf / (cf + blocks.sum_other_f + blocks.photodiode_f)
    beta_track = blocks.cfb_f / blocks.s_total_f
    beta_hold = blocks.cfb_f / (blocks.s_total_f - blocks.cs_f)
    amp_int, amp_cds = blocks.integrator_amp, blocks.cds_amp
    photodiode = ratio * math.sqrt(kt * blocks.photodiode_f) / cf
    integrator = ratio * math.sqrt(amp_int.noise_v2hz * amp_int.wu / (4 * beta_int))
    return {
        "sample1_ktc_s": math.sqrt(kt * island) / blocks.cfb_f,
        "sample1_ktc_photodiode": photodiode,
        "sample1_ota_int": integrator,
        "sample1_ota_cds": math.sqrt(amp_cds.noise_v2hz * amp_cds.wu / 4) * island / blocks.cfb_f,
        "int_in_ktc_photodiode": photodiode,
        "int_in_ota_int": integrator,
        "sample2_ktc_s": math.sqrt(kt * blocks.cs_f) / blocks.cfb_f,
        "sample2_ota_cds": math.sqrt(amp_cds.noise_v2hz * amp_cds.wu / (4 * beta_track)),
        "hold_ktc_adc": math.sqrt(kt / blocks.adc_f),
        "hold_ota_cds": math.sqrt(amp_cds.noise_v2hz * amp_cds.wu / (4 * beta_hold)),
    }


def shunt_noise_a(blocks):
    """Thermal current of the shunt, averaged over the window: sqrt(2 kT / (R T))."""
    return math.sqrt(2 * blocks.kt / (blocks.shunt_ohm * blocks.window_s))


def shot_noise_a(current_a, window_s):
    """Photon shot noise of the mean current over one window: sqrt(q I / T)."""
    if current_a < 0 or not window_s > 0:
        raise ModelError("shot noise needs a non-negative current and a positive window")
    return math.sqrt(CHARGE * current_a / window_s)


def input_noise_a(blocks, code):
    """Every term referred to the input in A rms per sample, with their root sum of squares."""
    rt = transimpedance_ohm(blocks, code)
    terms = {name: value / rt for name, value in noise_terms_v(blocks, code).items()}
    terms["photodiode_shunt"] = shunt_noise_a(blocks)
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


# Population of parts

CORNER_SIGMAS = 3.0
PROCESSES = ("ss", "tt", "ff")
CAPACITOR_CORNERS = ("low", "typical", "high")
MIM_AREA_F_PER_UM2 = 2.0e-15
MIM_MISMATCH_UM = 4.7e-3


@dataclass
class Spread:
    """One-sigma spreads of the production parts.

    capacitor_corner and process are in units of a third of the kit's corner, so a
    draw of 3 lands on the corner. The bench takes their effect from runs at the
    kit's low, typical and high capacitors and at ss, tt and ff. cell_mismatch is
    the kit's local MIM figure (sw_mm_cmim of the combined models), relative
    mismatch times the square root of the area in um2. The kit gives no gradient,
    so the plates move against the array by an assumed 0.1%, which the two-code
    trim measures out. reading_noise_v is the noise on each held reading at the
    tester, which the bench sets to the model's own noise per sample.
    """

    capacitor_corner: float = 1.0
    process: float = 1.0
    cell_mismatch: float = MIM_MISMATCH_UM
    gradient: float = 0.001
    reading_noise_v: float = 0.0


@dataclass
class Lot:
    """Block figures the population is drawn around."""

    blocks: Blocks
    arrays: dict
    amplifiers: dict

    def __post_init__(self):
        missing = [name for name in CAPACITOR_CORNERS if name not in self.arrays]
        if missing:
            raise ModelError(f"no array figures at capacitors {', '.join(missing)}")


@dataclass
class Part:
    corner: float
    process: float
    gradient: float
    plates: float
    bits: np.ndarray


def between(z, low, typical, high):
    """Piecewise-linear value along a corner axis, with the corners at plus and minus three sigma."""
    if z < 0:
        return typical + (typical - low) * z / CORNER_SIGMAS
    return typical + (high - typical) * z / CORNER_SIGMAS


def draw_parts(count, seed, spread):
    rng = np.random.default_rng(seed)
    parts = []
    for _ in range(count):
        parts.append(Part(
            corner=spread.capacitor_corner * rng.standard_normal(),
            process=spread.process * rng.standard_normal(),
            gradient=spread.gradient * rng.standard_normal(),
            plates=rng.standard_normal(),
            bits=rng.standard_normal(BITS),
        ))
    return parts


def part_array(lot, part, spread):
    low, typical, high = (lot.arrays[name] for name in CAPACITOR_CORNERS)
    fixed = between(part.corner, low.fixed_f, typical.fixed_f, high.fixed_f)
    bits = [between(part.corner, low.bits_f[bit], typical.bits_f[bit], high.bits_f[bit]) for bit in range(BITS)]

    # local mismatch follows the area, one unit cell per weight
    unit_area = typical.unit_f / MIM_AREA_F_PER_UM2
    plate_sigma = spread.cell_mismatch / math.sqrt(typical.fixed_f / MIM_AREA_F_PER_UM2)
    fixed *= 1 + part.gradient + plate_sigma * part.plates
    for bit in range(BITS):
        sigma = spread.cell_mismatch / math.sqrt(unit_area * 2 ** bit)
        bits[bit] *= 1 + sigma * part.bits[bit]
    return Array(fixed, bits)


def part_amplifier(lot, part, vdd, temp):
    """ota_int at the part's process, supply and temperature, with Cc following the plates."""
    try:
        grid = [lot.amplifiers[(process, temp, vdd)] for process in PROCESSES]
    except KeyError as error:
        raise ModelError(f"no ota_int run at {error.args[0]}") from error
    a0 = math.exp(between(part.process, *(math.log(amp.a0) for amp in grid)))
    wu = between(part.process, *(amp.wu for amp in grid))
    low, typical, high = (lot.arrays[name].fixed_f for name in CAPACITOR_CORNERS)
    wu *= typical / between(part.corner, low, typical, high)
    return replace(lot.blocks.integrator_amp, a0=a0, wu=wu)


def part_blocks(lot, part, spread, vdd, temp):
    return replace(lot.blocks, array=part_array(lot, part, spread),
                   integrator_amp=part_amplifier(lot, part, vdd, temp), temp_c=temp)
