import math

import numpy as np
import pytest

from model.comparators import Comparators, TrimTable, ideal_thresholds
from model.converter import conversions_to_converge
from model.linearity import code_density
from model.stage import (Capacitors, Loop, ideal_residue, linear_error, mim_sigma, residue,
                         sampled_noise_rms, settling_error)

VREF = 0.5
LOOP = Loop(74.0, 68.0, 47.0, 82.0, 400.0)


def thermometer(k):
    return (np.arange(1, 7) <= k).astype(int)


@pytest.mark.parametrize("k", range(7))
def test_ideal_residue_is_four_vin_less_k_minus_three_vref(k):
    vin = np.linspace(-0.5, 0.5, 11)
    expected = 4 * vin - (k - 3) * VREF
    got = ideal_residue(vin, np.tile(thermometer(k), (vin.size, 1)), VREF, Capacitors.ideal())
    assert np.allclose(got, expected)


def test_feedback_unit_error_scales_the_gain():
    errors = np.zeros(8)
    errors[:2] = 0.01
    capacitors = Capacitors(errors, errors)
    gain, dac = capacitors.ratios()
    assert gain == pytest.approx(8.02 / 2.02)
    assert np.allclose(dac, 1 / 2.02)


def test_loop_gain_at_mid_scale_and_both_ends():
    assert 20 * math.log10(LOOP.gain(0.0)) == pytest.approx(74.0)
    assert 20 * math.log10(LOOP.gain(0.5)) == pytest.approx(68.0)
    assert LOOP.gain(-0.5) == pytest.approx(LOOP.gain(0.5))


def test_static_error_is_output_over_loop_gain():
    fast = Loop(60.0, 60.0, 1e4, 80.0, 1e6)
    out = residue(0.1, thermometer(3), VREF, fast, Capacitors.ideal())
    assert out == pytest.approx(0.4 * 1000 / 1001, rel=1e-6)


def test_critically_damped_error():
    # PM = atan(4) makes w2 = 4 wc, so the damping is exactly one and wn = 2 wc
    loop = Loop(80.0, 80.0, 10.0, math.degrees(math.atan(4)), 1e6)
    natural, damping = loop.poles()
    assert damping == pytest.approx(1.0)
    t = 20e-9
    assert linear_error(loop, t) == pytest.approx((1 + natural * t) * math.exp(-natural * t), rel=1e-5)
    assert linear_error(loop, 0) == 1.0


def test_settling_error_follows_the_sign_and_shrinks_with_time():
    early = settling_error(LOOP, 0.3, 10e-9)
    late = settling_error(LOOP, 0.3, 40e-9)
    assert 0 < late < early
    assert settling_error(LOOP, -0.3, 40e-9) == pytest.approx(-late)


def test_slewing_delays_a_large_step():
    slow = Loop(74.0, 68.0, 47.0, 82.0, 20.0)
    assert abs(settling_error(slow, 0.5, 40e-9)) > abs(settling_error(LOOP, 0.5, 40e-9))


def test_kit_mim_sigma():
    assert mim_sigma(7, 7) == pytest.approx(4.7e-3 / 7)


def test_sampled_noise_of_one_picofarad():
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 / 1e-12)
    assert sampled_noise_rms(1e-12, 27.0, 0.0) == pytest.approx(expected)
    assert sampled_noise_rms(1e-12, 27.0, 4e-4) == pytest.approx(math.hypot(expected, 1e-4))


def test_trim_table_mirrors_the_lower_comparators():
    upper = np.tile(-0.02 * np.arange(-7, 8), (3, 1))
    upper[2] *= 1.5
    table = TrimTable.from_upper(upper)
    assert np.allclose(table.shifts[0], table.shifts[5])
    assert table.shift(np.array([7, 0, 0, 0, 0, -7]))[0] == pytest.approx(-0.21)
    assert table.steps().min() == pytest.approx(0.02)


@pytest.mark.parametrize("bad", [np.zeros((3, 15)), np.ones((6, 15)), np.tile(0.02 * np.arange(-7, 8), (6, 1))])
def test_garbled_trim_table_fails(bad):
    with pytest.raises(ValueError):
        TrimTable(bad)


def test_comparator_decisions_with_trim():
    comparators = Comparators(VREF, np.full(6, 0.03), TrimTable.uniform(0.02))
    thresholds = ideal_thresholds(VREF)
    assert list(comparators.decide(thresholds[2] + 0.025, np.zeros(6, dtype=int))) == [1, 1, 0, 0, 0, 0]
    assert list(comparators.decide(thresholds[2] + 0.025, np.full(6, 1))) == [1, 1, 1, 0, 0, 0]


def test_convergence_count_both_orders():
    errors = np.zeros((10, 6))
    errors[:4, 2] = 0.05
    assert conversions_to_converge(errors) == 4
    errors = np.zeros((10, 6))
    errors[0, 0] = -0.06
    errors[6, 5] = 0.045
    assert conversions_to_converge(errors) == 7
    errors[-1, 1] = 0.041
    assert conversions_to_converge(errors) is None


def test_code_density_of_an_ideal_ramp_is_flat():
    codes = np.repeat(np.arange(256), 20)
    dnl, inl = code_density(codes)
    assert np.allclose(dnl, 0) and np.allclose(inl, 0)


def test_code_density_sees_a_wide_code():
    codes = np.repeat(np.arange(256), 20)
    codes = np.concatenate([codes, np.full(20, 100)])
    dnl, _ = code_density(codes)
    assert dnl[99] == pytest.approx(dnl.max())
    assert dnl.max() > 0.9


@pytest.mark.parametrize("bad", [np.array([], dtype=int), np.array([1.5, 2.0]), np.array([0, 300]),
                                 np.arange(0, 256, 2)])
def test_garbled_codes_fail(bad):
    with pytest.raises(ValueError):
        code_density(bad)


def test_loop_rejects_a_missing_figure():
    with pytest.raises(ValueError):
        Loop(float("nan"), 68.0, 47.0, 82.0, 400.0)
    with pytest.raises(ValueError):
        Loop(74.0, 68.0, 47.0, 185.0, 400.0)


def test_single_pole_beyond_ninety_degrees():
    loop = Loop(20.0, 20.0, 10.0, 120.0, 1e6)
    assert linear_error(loop, 10e-9) == pytest.approx(math.exp(-2 * math.pi * 10e6 * 10e-9))


def test_ideal_converter_codes_follow_the_input():
    from model.converter import Converter
    ideal = Loop(140.0, 140.0, 1e4, 80.0, 1e9)
    comparators = Comparators(VREF, np.zeros(6), TrimTable.uniform(0.03))
    vin = np.linspace(-0.49, 0.49, 301)
    record = Converter(VREF, ideal, Capacitors.ideal(), comparators).run(vin)
    assert np.array_equal(record.codes, np.floor(256 * vin + 128).astype(int))


def test_converter_rejects_a_garbled_input():
    from model.converter import Converter
    comparators = Comparators(VREF, np.zeros(6), TrimTable.uniform(0.03))
    with pytest.raises(ValueError):
        Converter(VREF, LOOP, Capacitors.ideal(), comparators).run(np.array([0.1, float("nan")]))


def test_calibration_removes_a_large_offset():
    from model.converter import Converter, sine
    comparators = Comparators(VREF, np.array([0.15, -0.15, 0.12, -0.12, 0.15, -0.15]), TrimTable.uniform(0.03))
    record = Converter(VREF, LOOP, Capacitors.ideal(), comparators, latency=4).run(sine(4000, 9.3))
    assert np.all(np.abs(record.errors[-1]) <= 0.040)
    assert conversions_to_converge(record.errors) is not None
