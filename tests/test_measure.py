"""Measurement functions on signals with known answers."""

import numpy as np
import pytest

from hescap import measure
from hescap.measure import MeasureError


def test_code_errors_known_answer():
    errors = measure.code_errors([116, 117], [115.95e-15 * 1e3, 116.05e-15 * 1e3], 1e-12)
    assert errors == pytest.approx([0.05, 0.95])


def test_code_error_catches_a_doubled_unit():
    errors = measure.code_errors([464], [4.64e-12], 2e-14)
    assert abs(errors[0]) == pytest.approx(232)


def test_worst_magnitude_keeps_sign_in_both_orders():
    assert measure.worst_magnitude([0.2, -0.9, 0.5]) == -0.9
    assert measure.worst_magnitude([0.5, -0.9, 0.2]) == -0.9
    assert measure.worst_magnitude([-0.3, 0.7]) == 0.7
    assert measure.worst_magnitude([0.7, -0.3]) == 0.7


def test_dnl_of_an_ideal_array_is_zero():
    bits = [2.0**k * 10e-15 for k in range(7)]
    assert measure.dnl_mid_lsb(bits) == pytest.approx(0.0, abs=1e-12)
    assert measure.unit_from_bits(bits) == pytest.approx(10e-15)


def test_dnl_sign_follows_the_msb():
    bits = [2.0**k * 10e-15 for k in range(7)]
    heavy = list(bits)
    heavy[6] += 2e-15
    light = list(bits)
    light[6] -= 2e-15
    assert measure.dnl_mid_lsb(heavy) > 0.19
    assert measure.dnl_mid_lsb(light) < -0.19


def test_dnl_needs_seven_bits():
    with pytest.raises(MeasureError):
        measure.dnl_mid_lsb([1e-15] * 6)
    with pytest.raises(MeasureError):
        measure.dnl_mid_lsb([1e-15] * 6 + [float("nan")])


def test_fine_fs_ratio_takes_the_largest_segment_in_both_orders():
    fine = 127 * 10e-15
    segments = [1.16e-12] * 7
    assert measure.fine_fs_ratio_of_sum(fine, segments) == pytest.approx(128 / 116)
    wide = list(segments)
    wide[0] = 1.20e-12
    assert measure.fine_fs_ratio_of_sum(fine, wide) == pytest.approx(1.28 / 1.20)
    assert measure.fine_fs_ratio_of_sum(fine, wide[::-1]) == pytest.approx(1.28 / 1.20)


def test_fine_fs_ratio_refuses_a_missing_or_empty_charge():
    with pytest.raises(MeasureError):
        measure.fine_fs_ratio_of_sum(0.0, [1.16e-12] * 7)
    with pytest.raises(MeasureError):
        measure.fine_fs_ratio_of_sum(1.27e-12, [1.16e-12] * 6)
    with pytest.raises(MeasureError):
        measure.fine_fs_ratio_of_sum(float("nan"), [1.16e-12] * 7)


def test_crossing_time_rising_and_falling():
    time = np.linspace(0, 1e-6, 1001)
    signal = np.where(time < 0.5e-6, time / 0.5e-6, 2 - time / 0.5e-6)
    assert measure.crossing_time(time, signal, 0.5) == pytest.approx(0.25e-6, rel=1e-6)
    assert measure.crossing_time(time, signal, 0.5, rising=False) == pytest.approx(0.75e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.crossing_time(time, signal, 1.5)


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 100001)
    signal = 1 - np.exp(-time / 1e-6)
    assert measure.settling_time(time, signal, 1.0, 0.1) == pytest.approx(np.log(10) * 1e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.settling_time(time[:1000], signal[:1000], 1.0, 0.1)


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(2, 9, 20001)
    s = 2j * np.pi * frequency
    # DC gain 1000 with poles at 1 kHz and 1 MHz crosses unity at 786 kHz with 51.9 degrees of margin
    unity = 1e6
    loop = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * unity)))
    margin = measure.phase_margin_deg(frequency, loop)
    assert margin == pytest.approx(51.9, abs=0.3)
    # The same loop written as -A*beta gives the same margin
    assert measure.phase_margin_deg(frequency, -loop) == pytest.approx(margin, abs=0.01)


def test_phase_margin_rejects_a_loop_below_unity():
    frequency = np.logspace(2, 9, 101)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(frequency, 0.5 / (1 + 1j * frequency / 1e3))


def test_average_power_of_a_known_waveform():
    time = np.linspace(0, 2e-6, 2001)
    power = np.where(time < 1e-6, 1e-3, 3e-3)
    assert measure.average_power(time, power, 0, 2e-6) == pytest.approx(2e-3, rel=1e-2)
    with pytest.raises(MeasureError):
        measure.average_power(time, power, 0, 3e-6)
