"""Square-law equations of "Design of an 8 bit CMOS low power and high-speed current-mode folding and interpolation A/D converter", section II, in SI units."""

import math
import numbers
from typing import NamedTuple

import numpy as np

SQRT2 = math.sqrt(2.0)
SQRT5 = math.sqrt(5.0)


class FirstTap(NamedTuple):
    sl: float
    s0: float


def _checked(name, value, rule=None, *, whole=False, array=False):
    """Return value as a float (an int if whole, a float array if array), or raise ValueError.

    rule is None, "positive" or "nonnegative".
    """
    if value is None:
        raise ValueError(f"{name} is missing")

    if array and isinstance(value, np.ndarray):
        if value.dtype.kind not in "iuf":
            raise ValueError(f"{name} must hold numbers, got dtype {value.dtype}")
        if value.size == 0:
            raise ValueError(f"{name} is empty")
        checked = value.astype(float)
    elif isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    elif whole:
        if not isinstance(value, numbers.Integral):
            raise ValueError(f"{name} must be a whole number, got {value!r}")
        checked = int(value)
    else:
        checked = float(value)

    if not np.all(np.isfinite(checked)):
        raise ValueError(f"{name} must be finite, got {value!r}")
    if rule == "positive" and not np.all(checked > 0):
        raise ValueError(f"{name} must be positive, got {value!r}")
    if rule == "nonnegative" and not np.all(checked >= 0):
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return checked


# overdrive and reference step
def saturation_voltage(current, beta):
    """Saturation voltage sqrt(2 I / beta)."""
    current = _checked("current", current, "positive")
    beta = _checked("beta", beta, "positive")
    return math.sqrt(2.0 * current / beta)


def min_reference_step(iss, beta):
    """Least reference step of one amplifier for a tail current iss, eq. (1)."""
    return 2.0 * saturation_voltage(_checked("iss", iss, "positive"), beta)


def beta_for_step(step, iss):
    """Least beta that meets eq. (1) at a given reference step."""
    step = _checked("step", step, "positive")
    iss = _checked("iss", iss, "positive")
    return 8.0 * iss / step**2


# threshold
def body_term(gamma, phi2f, vsb):
    """Threshold shift of the body effect, gamma (sqrt(2phiF + VSB) - sqrt(2phiF)).

    phi2f is 2|phiF|, already doubled.
    """
    gamma = _checked("gamma", gamma, "nonnegative")
    phi2f = _checked("phi2f", phi2f, "positive")
    vsb = _checked("vsb", vsb)
    if phi2f + vsb < 0:
        raise ValueError(f"vsb = {vsb!r} V puts 2phiF + VSB below zero (2phiF = {phi2f!r} V)")
    return gamma * (math.sqrt(phi2f + vsb) - math.sqrt(phi2f))


def threshold(vto, gamma, phi2f, vsb):
    """Threshold voltage at a source-bulk voltage vsb."""
    return _checked("vto", vto) + body_term(gamma, phi2f, vsb)


# input range
def vout_min1(delta_vn):
    """Least output voltage of the high-swing cascode tail, eq. (6)."""
    return SQRT5 * _checked("delta_vn", delta_vn, "positive")


def vin_min(vto, gamma, phi2f, delta_v, vout_min1=None, vss=0.0):
    """Lowest input voltage of the folding block, eq. (4).

    The input device's source sits at vout_min1, so that is its VSB, and
    delta_v is its VGS above threshold. Without vout_min1 the tail of eq. (6)
    is taken, which gives eq. (4) as printed, and delta_v is the square-law
    overdrive. With vout_min1 given, delta_v may be negative, as it is for an
    input pair in weak inversion.
    """
    vto = _checked("vto", vto)
    delta_v = _checked("delta_v", delta_v, "positive" if vout_min1 is None else None)
    vss = _checked("vss", vss)
    if vout_min1 is None:
        vout_min1 = SQRT5 * delta_v
    vout_min1 = _checked("vout_min1", vout_min1)
    return vss + vout_min1 + vto + body_term(gamma, phi2f, vout_min1) + delta_v


def vout_min2_pmos(vto_p, gamma_p, phi2f_p, delta_vp):
    """Drop across the diode-connected cascode PMOS load, eq. (7).

    Either sign of vto_p is accepted.
    """
    threshold_p = abs(_checked("vto_p", vto_p))
    delta_vp = _checked("delta_vp", delta_vp, "positive")
    vsb = threshold_p + SQRT2 * delta_vp
    return 2.0 * threshold_p + 2.0 * SQRT2 * delta_vp + body_term(gamma_p, phi2f_p, vsb)


def vout_min2_resistor(current, resistance):
    """Drop across a resistive load."""
    current = _checked("current", current, "positive")
    resistance = _checked("resistance", resistance, "positive")
    return current * resistance


def vin_max(vdd, vout_min2, vto, gamma, phi2f, delta_v):
    """Highest input voltage of the folding block, eq. (5) as printed.

    The bound is set by M5, an NMOS input device, although the printed
    subscripts read p, so the caller passes NMOS parameters. The source of
    that device sits at VDD - vout_min2 - delta_v, which is its VSB.
    """
    vdd = _checked("vdd", vdd, "positive")
    vout_min2 = _checked("vout_min2", vout_min2)
    vto = _checked("vto", vto)
    delta_v = _checked("delta_v", delta_v, "positive")
    vsb = vdd - vout_min2 - delta_v
    return vdd - vout_min2 + vto + body_term(gamma, phi2f, vsb)


# the PMOS amplifier: eqs. (4) to (7) taken from VDD
def vin_max_pmos(vdd, vto_p, gamma_p, phi2f_p, delta_vp, vout_min1=None):
    """Highest input voltage of a PMOS amplifier, eq. (4) turned over.

    The tail hangs from VDD and keeps vout_min1 (eq. (6), a magnitude) across it, so the input
    device's source sits vout_min1 below VDD, which is its VBS with the bulk at VDD, and its gate
    a threshold magnitude, with its own body term, and delta_vp below that source. Either sign of
    vto_p is accepted. Without vout_min1 the tail of eq. (6) is taken and delta_vp is the square-law
    overdrive; with it, delta_vp may be negative (weak inversion).
    """
    vdd = _checked("vdd", vdd, "positive")
    threshold_p = abs(_checked("vto_p", vto_p))
    delta_vp = _checked("delta_vp", delta_vp, "positive" if vout_min1 is None else None)
    if vout_min1 is None:
        vout_min1 = SQRT5 * delta_vp
    vout_min1 = _checked("vout_min1", vout_min1)
    return vdd - vout_min1 - threshold_p - body_term(gamma_p, phi2f_p, vout_min1) - delta_vp


def vin_min_pmos(vdd, vout_min2, vto_p, gamma_p, phi2f_p, delta_vp, vss=0.0):
    """Lowest input voltage of a PMOS amplifier, eq. (5) turned over, with its loads to VSS.

    The outputs sit vout_min2 above VSS. A top device stays saturated while its gate lies no more
    than a threshold magnitude below its drain, and its source then sits delta_vp above the drain,
    so its VBS with the bulk at VDD is VDD - VSS - vout_min2 - delta_vp.
    """
    vdd = _checked("vdd", vdd, "positive")
    vout_min2 = _checked("vout_min2", vout_min2)
    threshold_p = abs(_checked("vto_p", vto_p))
    delta_vp = _checked("delta_vp", delta_vp, "positive")
    vss = _checked("vss", vss)
    vbs = vdd - vss - vout_min2 - delta_vp
    return vss + vout_min2 - threshold_p - body_term(gamma_p, phi2f_p, vbs)


def vout_min2_nmos(vto_n, gamma_n, phi2f_n, delta_vn):
    """Drop above VSS across the diode-connected cascode NMOS load of a PMOS amplifier, eq. (7)
    turned over."""
    threshold_n = abs(_checked("vto_n", vto_n))
    delta_vn = _checked("delta_vn", delta_vn, "positive")
    vsb = threshold_n + SQRT2 * delta_vn
    return 2.0 * threshold_n + 2.0 * SQRT2 * delta_vn + body_term(gamma_n, phi2f_n, vsb)


# first tap of the three-level amplifier
def first_tap_bound(vout_min1, vdsat_mb2, vgs_ml):
    """Lowest first tap that keeps the tail at or above vout_min1."""
    vout_min1 = _checked("vout_min1", vout_min1)
    vdsat_mb2 = _checked("vdsat_mb2", vdsat_mb2, "positive")
    vgs_ml = _checked("vgs_ml", vgs_ml)
    return vout_min1 + vdsat_mb2 + vgs_ml


def first_tap_operating_point(tap1, vgs_ml, vds_mb2):
    """Nodes SL and S0 at VIN = TAP1, where the lower top pair is balanced."""
    tap1 = _checked("tap1", tap1)
    vgs_ml = _checked("vgs_ml", vgs_ml)
    vds_mb2 = _checked("vds_mb2", vds_mb2, "positive")
    sl = tap1 - vgs_ml
    return FirstTap(sl=sl, s0=sl - vds_mb2)


def bottom_pair_margin(vgs_mb2, vgs_ml, step, vdsat_mb2):
    """Headroom of MB2 at the first tap, saturated when zero or more.

    vgs_mb2 is taken at the full tail current and vgs_ml at half of it.
    """
    vgs_mb2 = _checked("vgs_mb2", vgs_mb2)
    vgs_ml = _checked("vgs_ml", vgs_ml)
    step = _checked("step", step, "positive")
    vdsat_mb2 = _checked("vdsat_mb2", vdsat_mb2, "positive")
    return vgs_mb2 - vgs_ml - step - vdsat_mb2


# references
def reference_step(vin_max, vin_min, taps=9):
    """Reference step of one folding block, eq. (8)."""
    vin_max = _checked("vin_max", vin_max)
    vin_min = _checked("vin_min", vin_min)
    taps = _checked("taps", taps, "positive", whole=True)
    if vin_max <= vin_min:
        raise ValueError(f"vin_max ({vin_max!r} V) must be above vin_min ({vin_min!r} V)")
    return (vin_max - vin_min) / taps


def block_taps(vin_min, step, taps=9):
    """Taps of the first folding block, eq. (9)."""
    vin_min = _checked("vin_min", vin_min)
    step = _checked("step", step, "positive")
    taps = _checked("taps", taps, "positive", whole=True)
    return vin_min + step * np.arange(1, taps + 1)


def offset_block_taps(vin_min, step, block, blocks=4, taps=9):
    """Taps of offset-parallel block number block, counted from 1.

    The offsets of eq. (9) are applied downwards, because the ladder ends of
    the paper (Vref19 = 3.7 V, Vref41 = 1.075 V) only fit that way.
    """
    blocks = _checked("blocks", blocks, "positive", whole=True)
    block = _checked("block", block, whole=True)
    if not 1 <= block <= blocks:
        raise ValueError(f"block must be 1 to {blocks}, got {block}")
    return block_taps(vin_min, step, taps) - (block - 1) * step / blocks


def ladder_voltages(v_low, v_high, segments):
    """Node voltages of a ladder of equal segments, v_low first."""
    v_low = _checked("v_low", v_low)
    v_high = _checked("v_high", v_high)
    segments = _checked("segments", segments, "positive", whole=True)
    if v_high <= v_low:
        raise ValueError(f"v_high ({v_high!r} V) must be above v_low ({v_low!r} V)")
    return np.linspace(v_low, v_high, segments + 1)


def ladder_current(v_low, v_high, segments, r_unit):
    """Current through a ladder of equal segments of r_unit each."""
    v_low = _checked("v_low", v_low)
    v_high = _checked("v_high", v_high)
    segments = _checked("segments", segments, "positive", whole=True)
    r_unit = _checked("r_unit", r_unit, "positive")
    if v_high <= v_low:
        raise ValueError(f"v_high ({v_high!r} V) must be above v_low ({v_low!r} V)")
    return (v_high - v_low) / (segments * r_unit)


# interpolation
def interpolate(i_first, i_second, rate):
    """The rate + 1 currents from i_first to i_second, eq. (10).

    The inputs are mirror currents, so zero is accepted and a negative value
    is not. Equal-shape arrays give one row per interpolated current.
    """
    i_first = _checked("i_first", i_first, "nonnegative", array=True)
    i_second = _checked("i_second", i_second, "nonnegative", array=True)
    rate = _checked("rate", rate, "positive", whole=True)
    if rate < 2 or rate & (rate - 1):
        raise ValueError(f"rate must be a power of two of at least 2, got {rate}")
    if np.shape(i_first) != np.shape(i_second):
        raise ValueError(f"i_first has shape {np.shape(i_first)} and i_second {np.shape(i_second)}")

    weights = np.arange(rate + 1)
    return (np.multiply.outer(rate - weights, i_first) + np.multiply.outer(weights, i_second)) / rate
