import math

import numpy as np
import pytest

from ellfoldsize.equations import (
    beta_for_step,
    block_taps,
    body_term,
    bottom_pair_margin,
    first_tap_bound,
    first_tap_operating_point,
    interpolate,
    ladder_current,
    ladder_voltages,
    min_reference_step,
    offset_block_taps,
    reference_step,
    saturation_voltage,
    threshold,
    vin_max,
    vin_max_pmos,
    vin_min,
    vin_min_pmos,
    vout_min1,
    vout_min2_nmos,
    vout_min2_pmos,
    vout_min2_resistor,
)

NMOS = dict(vto=0.4, gamma=0.4, phi2f=0.8, delta_v=0.1)
PMOS = dict(vto_p=0.45, gamma_p=0.45, phi2f_p=0.8, delta_vp=0.2)


# ladder of the paper
def test_ladder_current_of_the_paper():
    current = ladder_current(1.075, 3.7, 35, 140.0)
    assert current == pytest.approx(0.5357e-3, abs=0.5e-6)
    assert round(current * 1e3, 3) == 0.536


def test_block_one_runs_from_1v3_to_3v7():
    step = reference_step(3.7, 1.0)
    assert step == pytest.approx(0.3, abs=1e-12)
    np.testing.assert_allclose(block_taps(1.0, step), np.linspace(1.3, 3.7, 9), rtol=0, atol=1e-12)
    np.testing.assert_allclose(np.diff(block_taps(1.0, step)), 0.3, rtol=0, atol=1e-12)


def test_offset_blocks_go_down_to_vref41():
    step = reference_step(3.7, 1.0)
    assert step / 4 == pytest.approx(0.075, abs=1e-12)
    assert offset_block_taps(1.0, step, 1)[-1] == pytest.approx(3.7, abs=1e-12)
    assert offset_block_taps(1.0, step, 4)[0] == pytest.approx(1.075, abs=1e-12)

    upward = block_taps(1.0, step)[0] + 3 * step / 4
    assert upward == pytest.approx(1.525, abs=1e-12)
    assert offset_block_taps(1.0, step, 4)[0] != pytest.approx(upward, abs=1e-3)


def test_ladder_nodes_hold_every_tap():
    step = reference_step(3.7, 1.0)
    nodes = ladder_voltages(1.075, 3.7, 35)
    assert nodes.size == 36
    taps = np.concatenate([offset_block_taps(1.0, step, block) for block in (1, 2, 3, 4)])
    assert taps.size == 36
    distance = np.abs(taps[:, np.newaxis] - nodes[np.newaxis, :]).min(axis=1)
    assert distance.max() < 1e-12


# first tap of the three-level amplifier, SKY130
def test_first_tap_bound():
    assert first_tap_bound(0.25, 0.10, 0.70) == pytest.approx(1.05, abs=1e-12)


def test_first_tap_without_the_step_term_starves_the_tail():
    point = first_tap_operating_point(0.95, 0.70, 0.10)
    assert point.sl == pytest.approx(0.25, abs=1e-12)
    assert point.s0 == pytest.approx(0.15, abs=1e-12)
    assert point.s0 - 0.25 == pytest.approx(-0.10, abs=1e-12)


@pytest.mark.parametrize("offset", [-1e-3, 0.0, 1e-3])
def test_first_tap_just_past_the_bound(offset):
    tap1 = first_tap_bound(0.25, 0.10, 0.70) + offset
    point = first_tap_operating_point(tap1, 0.70, 0.10)
    assert point.s0 - 0.25 == pytest.approx(offset, abs=1e-12)


@pytest.mark.parametrize("offset", [-1e-3, 1e-3])
def test_bottom_pair_margin_just_past_zero(offset):
    margin = bottom_pair_margin(0.70 + 0.3 + 0.10 + offset, 0.70, 0.3, 0.10)
    assert margin == pytest.approx(offset, abs=1e-12)
    assert (margin >= 0) == (offset > 0)


# eq. (1)
def test_least_beta_meets_the_step():
    iss, step = 15e-6, 0.3
    beta = beta_for_step(step, iss)
    assert min_reference_step(iss, beta) == pytest.approx(step, rel=1e-12)
    assert min_reference_step(iss, 0.99 * beta) > step
    assert min_reference_step(iss, 1.01 * beta) < step
    assert saturation_voltage(iss, beta) == pytest.approx(step / 2, rel=1e-12)


# eq. (4) and eq. (6)
def test_vin_min_as_printed():
    vto, gamma, phi2f, delta_v = 0.5, 0.4, 0.8, 0.1
    body = gamma * (math.sqrt(phi2f + math.sqrt(5) * delta_v) - math.sqrt(phi2f))
    printed = vto + body + (math.sqrt(5) + 1) * delta_v
    assert vin_min(vto, gamma, phi2f, delta_v) == pytest.approx(printed, abs=1e-12)
    assert vin_min(vto, gamma, phi2f, delta_v, vout_min1=vout_min1(delta_v)) == pytest.approx(printed, abs=1e-12)
    assert printed == pytest.approx(0.8705, abs=1e-4)


def test_vin_min_overdrive():
    # weak inversion puts VGS below threshold, which only the general form takes
    assert vin_min(0.5, 0.0, 0.8, -0.02, vout_min1=0.25) == pytest.approx(0.73, abs=1e-12)
    for delta_v in (0.0, -0.02):
        with pytest.raises(ValueError, match="delta_v"):
            vin_min(0.5, 0.0, 0.8, delta_v)


def test_vin_min_without_body_effect():
    assert vin_min(0.5, 0.0, 0.8, 0.1) == pytest.approx(0.5 + (math.sqrt(5) + 1) * 0.1, abs=1e-12)


def test_body_term_sign_and_growth():
    shifts = [body_term(0.4, 0.8, vsb) for vsb in (-0.5, 0.0, 0.5, 1.0, 2.0)]
    assert shifts[0] < 0
    assert shifts[1] == 0.0
    assert 0 < shifts[2] < shifts[3] < shifts[4]
    assert threshold(0.4, 0.4, 0.8, 1.0) == pytest.approx(0.4 + shifts[3], abs=1e-12)
    assert vin_min(0.5, 0.4, 0.8, 0.1, vout_min1=1.0) > vin_min(0.5, 0.0, 0.8, 0.1, vout_min1=1.0)


def test_body_term_at_the_edge_of_its_root():
    assert body_term(0.4, 0.8, -0.8) == pytest.approx(-0.4 * math.sqrt(0.8), abs=1e-12)
    with pytest.raises(ValueError, match="vsb"):
        body_term(0.4, 0.8, -0.801)


# eq. (5) and eq. (7), VDD = 1.8 V
def test_resistor_load_puts_vin_max_above_vdd():
    drop = vout_min2_resistor(1.5 * 15e-6, 1e3)
    assert drop == pytest.approx(22.5e-3, abs=1e-12)
    assert vin_max(1.8, drop, **NMOS) > 1.8


def test_pmos_load_drop():
    vto_p, gamma_p, phi2f_p, delta_vp = 0.45, 0.45, 0.8, 0.2
    body = gamma_p * (math.sqrt(phi2f_p + vto_p + math.sqrt(2) * delta_vp) - math.sqrt(phi2f_p))
    printed = 2 * vto_p + 2 * math.sqrt(2) * delta_vp + body
    assert vout_min2_pmos(**PMOS) == pytest.approx(printed, abs=1e-12)
    assert vout_min2_pmos(**{**PMOS, "vto_p": -0.45}) == pytest.approx(printed, abs=1e-12)


def test_pmos_load_lowers_vin_max():
    resistor = vin_max(1.8, vout_min2_resistor(1.5 * 15e-6, 1e3), **NMOS)
    pmos = vin_max(1.8, vout_min2_pmos(**PMOS), **NMOS)
    assert resistor - pmos > 0.9


def test_vin_max_as_printed():
    vsb = 1.8 - 0.5 - 0.1
    printed = 1.8 - 0.5 + 0.4 + 0.4 * (math.sqrt(0.8 + vsb) - math.sqrt(0.8))
    assert vin_max(1.8, 0.5, **NMOS) == pytest.approx(printed, abs=1e-12)


# the PMOS amplifier, VDD = 1.8 V: a tail of 0.25 V from VDD, |VTO| 0.45 V, gamma 0.45, 2phiF 0.8 V
def test_pmos_vin_max_at_a_hand_worked_point():
    # body term 0.45 (sqrt(1.05) - sqrt(0.8)) = 58.62 mV, so 1.8 - 0.25 - 0.45 - 0.05862 - 0.1
    assert vin_max_pmos(1.8, -0.45, 0.45, 0.8, 0.1, vout_min1=0.25) == pytest.approx(0.94138, abs=1e-5)
    assert vin_max_pmos(1.8, 0.45, 0.45, 0.8, 0.1, vout_min1=0.25) == pytest.approx(0.94138, abs=1e-5)


def test_pmos_vin_max_as_printed_mirrors_vin_min():
    # with the tail of eq. (6): 1.8 - sqrt(5) 0.1 - 0.45 - 52.79 mV - 0.1
    assert vin_max_pmos(1.8, -0.45, 0.45, 0.8, 0.1) == pytest.approx(0.97360, abs=1e-5)
    for delta_vp, tail in ((0.1, None), (-0.02, 0.3)):
        nmos = vin_min(0.45, 0.45, 0.8, delta_vp, vout_min1=tail)
        assert vin_max_pmos(1.8, -0.45, 0.45, 0.8, delta_vp, vout_min1=tail) == pytest.approx(1.8 - nmos, abs=1e-12)


def test_pmos_body_term_lowers_vin_max():
    with_body = vin_max_pmos(1.8, -0.45, 0.45, 0.8, 0.1, vout_min1=1.0)
    without = vin_max_pmos(1.8, -0.45, 0.0, 0.8, 0.1, vout_min1=1.0)
    assert without - with_body == pytest.approx(body_term(0.45, 0.8, 1.0), abs=1e-12)
    assert without - with_body > 0.1
    for delta_vp in (0.0, -0.02):
        with pytest.raises(ValueError, match="delta_vp"):
            vin_max_pmos(1.8, -0.45, 0.45, 0.8, delta_vp)


def test_pmos_vin_min_with_loads_to_vss():
    # outputs 22.5 mV above VSS; the top device's VBS is 1.8 - 0.0225 - 0.1 = 1.6775 V, body term
    # 0.45 (sqrt(2.4775) - sqrt(0.8)) = 305.81 mV, so the bound lies below VSS
    drop = vout_min2_resistor(1.5 * 15e-6, 1e3)
    assert vin_min_pmos(1.8, drop, -0.45, 0.45, 0.8, 0.1) == pytest.approx(-0.73331, abs=1e-5)
    assert vin_min_pmos(1.8, drop, -0.45, 0.0, 0.8, 0.1) == pytest.approx(0.0225 - 0.45, abs=1e-12)
    assert vin_min_pmos(1.8, drop, -0.45, 0.45, 0.8, 0.1, vss=0.1) == pytest.approx(
        0.1 + 0.0225 - 0.45 - body_term(0.45, 0.8, 1.5775), abs=1e-12)


def test_nmos_diode_load_of_a_pmos_amplifier():
    # eq. (7) with NMOS parameters, the same drop as the PMOS load of equal magnitudes
    vto_n, gamma_n, phi2f_n, delta_vn = 0.45, 0.45, 0.8, 0.2
    body = gamma_n * (math.sqrt(phi2f_n + vto_n + math.sqrt(2) * delta_vn) - math.sqrt(phi2f_n))
    assert vout_min2_nmos(vto_n, gamma_n, phi2f_n, delta_vn) == pytest.approx(
        2 * vto_n + 2 * math.sqrt(2) * delta_vn + body, abs=1e-12)
    assert vout_min2_nmos(vto_n, gamma_n, phi2f_n, delta_vn) == pytest.approx(vout_min2_pmos(**PMOS), abs=1e-12)
    # a diode load raises the PMOS amplifier's lower bound by more than 0.9 V over the resistors
    diode = vin_min_pmos(1.8, vout_min2_nmos(vto_n, gamma_n, phi2f_n, delta_vn), -0.45, 0.45, 0.8, 0.1)
    assert diode - vin_min_pmos(1.8, 0.0225, -0.45, 0.45, 0.8, 0.1) > 0.9


# eq. (10)
def test_interpolation_in_equal_steps():
    currents = interpolate(10e-6, 26e-6, 8)
    assert currents.shape == (9,)
    assert currents[0] == 10e-6
    assert currents[-1] == 26e-6
    np.testing.assert_allclose(np.diff(currents), 2e-6, rtol=1e-9)


def test_interpolation_of_arrays():
    currents = interpolate(np.array([0.0, 8e-6]), np.array([8e-6, 0.0]), 4)
    assert currents.shape == (5, 2)
    np.testing.assert_allclose(currents[:, 0], [0, 2e-6, 4e-6, 6e-6, 8e-6], rtol=0, atol=1e-18)
    np.testing.assert_allclose(currents[:, 1], currents[::-1, 0], rtol=0, atol=1e-18)
    with pytest.raises(ValueError, match="shape"):
        interpolate(np.array([1e-6, 2e-6]), np.array([1e-6, 2e-6, 3e-6]), 4)


@pytest.mark.parametrize("rate", [3, 1])
def test_interpolation_rate_not_a_power_of_two(rate):
    with pytest.raises(ValueError, match="power of two"):
        interpolate(10e-6, 26e-6, rate)


# missing and garbled inputs
GOOD = {
    saturation_voltage: dict(current=15e-6, beta=1e-3),
    min_reference_step: dict(iss=15e-6, beta=1e-3),
    beta_for_step: dict(step=0.3, iss=15e-6),
    body_term: dict(gamma=0.4, phi2f=0.8, vsb=0.5),
    threshold: dict(vto=0.4, gamma=0.4, phi2f=0.8, vsb=0.5),
    vout_min1: dict(delta_vn=0.1),
    vin_min: dict(vto=0.5, gamma=0.4, phi2f=0.8, delta_v=0.1, vout_min1=0.25, vss=0.0),
    vout_min2_pmos: dict(PMOS),
    vout_min2_resistor: dict(current=22.5e-6, resistance=1e3),
    vin_max: dict(vdd=1.8, vout_min2=0.5, **NMOS),
    vin_max_pmos: dict(vdd=1.8, vto_p=-0.45, gamma_p=0.45, phi2f_p=0.8, delta_vp=0.1, vout_min1=0.25),
    vin_min_pmos: dict(vdd=1.8, vout_min2=0.0225, vto_p=-0.45, gamma_p=0.45, phi2f_p=0.8, delta_vp=0.1, vss=0.0),
    vout_min2_nmos: dict(vto_n=0.45, gamma_n=0.45, phi2f_n=0.8, delta_vn=0.2),
    first_tap_bound: dict(vout_min1=0.25, vdsat_mb2=0.1, vgs_ml=0.7),
    first_tap_operating_point: dict(tap1=1.05, vgs_ml=0.7, vds_mb2=0.1),
    bottom_pair_margin: dict(vgs_mb2=1.1, vgs_ml=0.7, step=0.3, vdsat_mb2=0.1),
    reference_step: dict(vin_max=3.7, vin_min=1.0, taps=9),
    block_taps: dict(vin_min=1.0, step=0.3, taps=9),
    offset_block_taps: dict(vin_min=1.0, step=0.3, block=2, blocks=4, taps=9),
    ladder_voltages: dict(v_low=1.075, v_high=3.7, segments=35),
    ladder_current: dict(v_low=1.075, v_high=3.7, segments=35, r_unit=140.0),
    interpolate: dict(i_first=10e-6, i_second=26e-6, rate=8),
}

GARBLED = [
    (function, name, value)
    for function, arguments in GOOD.items()
    for name in arguments
    for value in (None, "0.5", True, math.nan, math.inf, -math.inf)
    if not (function in (vin_min, vin_max_pmos) and name == "vout_min1" and value is None)
]

OUT_OF_DOMAIN = [
    (saturation_voltage, "current", 0.0),
    (saturation_voltage, "current", -15e-6),
    (saturation_voltage, "beta", 0.0),
    (saturation_voltage, "beta", -1e-3),
    (min_reference_step, "iss", 0.0),
    (beta_for_step, "step", 0.0),
    (beta_for_step, "iss", -15e-6),
    (body_term, "gamma", -1e-9),
    (body_term, "phi2f", 0.0),
    (body_term, "phi2f", -0.8),
    (body_term, "vsb", -1.0),
    (threshold, "vsb", -1.0),
    (vin_min, "vout_min1", -1.0),
    (vout_min1, "delta_vn", -0.1),
    (vout_min2_pmos, "delta_vp", 0.0),
    (vout_min2_pmos, "gamma_p", -0.45),
    (vout_min2_resistor, "current", 0.0),
    (vout_min2_resistor, "resistance", 0.0),
    (vout_min2_resistor, "resistance", -1e3),
    (vin_max, "vout_min2", 3.0),
    (vin_max_pmos, "vdd", 0.0),
    (vin_max_pmos, "vout_min1", -1.0),
    (vin_max_pmos, "gamma_p", -0.45),
    (vin_min_pmos, "delta_vp", 0.0),
    (vin_min_pmos, "vout_min2", 3.0),
    (vout_min2_nmos, "delta_vn", 0.0),
    (vout_min2_nmos, "gamma_n", -0.45),
    (first_tap_bound, "vdsat_mb2", 0.0),
    (bottom_pair_margin, "step", 0.0),
    (reference_step, "vin_max", 1.0),
    (reference_step, "vin_max", 0.9),
    (reference_step, "taps", 0),
    (block_taps, "taps", 9.0),
    (offset_block_taps, "block", 0),
    (offset_block_taps, "block", 5),
    (offset_block_taps, "blocks", 0),
    (ladder_voltages, "segments", 0),
    (ladder_voltages, "segments", 35.5),
    (ladder_voltages, "v_high", 1.075),
    (ladder_current, "segments", 0),
    (ladder_current, "segments", -35),
    (ladder_current, "segments", 35.5),
    (ladder_current, "r_unit", 0.0),
    (ladder_current, "r_unit", -140.0),
    (ladder_current, "v_high", 1.075),
    (ladder_current, "v_high", 1.0),
    (interpolate, "i_first", -1e-6),
    (interpolate, "rate", 0),
    (interpolate, "rate", 8.0),
]


def case_id(case):
    function, name, value = case
    return f"{function.__name__}-{name}={value!r}"


@pytest.mark.parametrize("function", GOOD, ids=[function.__name__ for function in GOOD])
def test_good_inputs_pass(function):
    function(**GOOD[function])


@pytest.mark.parametrize("case", GARBLED + OUT_OF_DOMAIN, ids=[case_id(case) for case in GARBLED + OUT_OF_DOMAIN])
def test_bad_input_fails(case):
    function, name, value = case
    with pytest.raises(ValueError, match=f"{name.split('_')[0]}|vsb") as error:
        function(**{**GOOD[function], name: value})
    if value is None:
        assert "missing" in str(error.value)


def test_edges_that_pass():
    assert body_term(0.0, 0.8, 0.5) == 0.0
    assert len(offset_block_taps(1.0, 0.3, 1)) == len(offset_block_taps(1.0, 0.3, 4)) == 9
    assert len(interpolate(1e-6, 2e-6, 2)) == 3
    assert ladder_voltages(1.0, 1.0 + 1e-9, 1)[-1] > 1.0
