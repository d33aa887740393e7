"""Hescap figures from simulated data."""

import numpy as np
from scipy.integrate import trapezoid

FINE_UNITS = 127
FINE_FULL_SCALE = 128
COARSE_STEP = 116


class MeasureError(ValueError):
    """The data cannot give the figure asked for."""


def _finite(values, name, size=None):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    if size is not None and array.shape != (size,):
        raise MeasureError(f"{name} needs {size} values, not {array.shape}")
    return array


def converted_code(coarse, fine):
    """The converted code, coarse times the coarse step plus fine."""
    coarse = np.asarray(coarse)
    fine = np.asarray(fine)
    if np.any((coarse < 0) | (coarse > 7)) or np.any((fine < 0) | (fine > 127)):
        raise MeasureError("a coarse code lies outside 0..7 or a fine code outside 0..127")
    return COARSE_STEP * coarse + fine


def code_errors(codes, capacitances, unit):
    """Each code minus the capacitance over the fine unit, in LSB."""
    codes = _finite(codes, "codes")
    capacitances = _finite(capacitances, "capacitances")
    if codes.shape != capacitances.shape:
        raise MeasureError("codes and capacitances differ in length")
    if not unit > 0:
        raise MeasureError("the fine unit must be positive")
    return codes - capacitances / unit


def worst_magnitude(values, name="values"):
    """The value of largest magnitude, with its sign."""
    values = _finite(values, name)
    return float(values[np.argmax(np.abs(values))])


def threshold(code, residue_low, residue_high, least_step=0.0):
    """The decision threshold between a trial code and the next, in trial codes.

    The residue OUTP - OUTN of the lower code must be negative (kept) and that of the upper code
    positive (rejected), and the threshold lies where the straight line through them crosses zero.
    """
    residues = _finite([code, residue_low, residue_high], "code and residues")
    code, residue_low, residue_high = residues
    if not (residue_low < 0 < residue_high):
        raise MeasureError(f"the residues at trial codes {code:g} and {code + 1:g} are "
                           f"{residue_low * 1e3:+.2f} and {residue_high * 1e3:+.2f} mV, not below and "
                           f"above zero, so the threshold has left the pair")
    if residue_high - residue_low < least_step:
        raise MeasureError(f"the residues at trial codes {code:g} and {code + 1:g} differ by only "
                           f"{(residue_high - residue_low) * 1e3:.2f} mV, under {least_step * 1e3:.1f} mV")
    return float(code + residue_low / (residue_low - residue_high))


def unit_from_bits(bit_capacitances):
    """The fine unit: the switched capacitance of the seven fine bits over 127."""
    bits = _finite(bit_capacitances, "fine bit capacitances", 7)
    if np.any(bits <= 0):
        raise MeasureError("a fine bit capacitance is not positive")
    return float(bits.sum() / FINE_UNITS)


def dnl_mid_lsb(bit_capacitances):
    """Mid-scale DNL of the fine array, the step from code 63 to 64 less one unit."""
    bits = _finite(bit_capacitances, "fine bit capacitances", 7)
    unit = unit_from_bits(bits)
    return float((bits[6] - bits[:6].sum()) / unit - 1.0)


def fine_fs_ratio_of_sum(fine_capacitance, segment_capacitances):
    """Fine full scale over the largest coarse step, from the seven fine bits switched together."""
    fine = float(_finite([fine_capacitance], "fine capacitance")[0])
    if not fine > 0:
        raise MeasureError("the fine capacitance is not positive")
    segments = _finite(segment_capacitances, "coarse segment capacitances", 7)
    if np.any(segments <= 0):
        raise MeasureError("a coarse segment capacitance is not positive")
    return float(FINE_FULL_SCALE * fine / FINE_UNITS / segments.max())


def crossing_time(time, signal, level, rising=True, after=None):
    """The first time, past after, at which the signal crosses the level in the given sense."""
    time = _finite(time, "time")
    signal = _finite(signal, "signal")
    if time.shape != signal.shape:
        raise MeasureError("time and signal differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = signal[start:] >= level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    if edges.size == 0:
        raise MeasureError(f"the signal never {'rises' if rising else 'falls'} through {level:g}")
    k = start + edges[0]
    fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def settling_time(time, signal, final, tolerance):
    """The time after which the signal stays within tolerance of its final value."""
    time = _finite(time, "time")
    signal = _finite(signal, "signal")
    if time.shape != signal.shape:
        raise MeasureError("time and signal differ in length")
    if not tolerance > 0:
        raise MeasureError("the tolerance must be positive")
    outside = np.flatnonzero(np.abs(signal - final) > tolerance)
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == signal.size - 1:
        raise MeasureError("the signal has not settled by the end of the run")
    return float(time[outside[-1] + 1])


def phase_margin_deg(frequency, loop_gain):
    """Phase margin of a loop gain T(f), at its first unity crossing, for a loop that is stable at DC."""
    frequency = _finite(frequency, "frequency")
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != frequency.shape:
        raise MeasureError("frequency and loop gain differ in length")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("the loop gain holds a value that is not finite")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError("the loop gain never falls below one")
    k = below[0]
    # Interpolate phase against log frequency and log magnitude at the crossing
    weight = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    phase = np.unwrap(np.angle(loop_gain))
    # The DC phase is 0 for a return ratio and 180 for -A*beta, whichever the lowest frequency lies nearer
    phase_at = np.degrees(phase[k - 1] + weight * (phase[k] - phase[k - 1]))
    dc_phase = 180.0 * np.round(np.degrees(phase[0]) / 180.0)
    return float(180.0 - abs(phase_at - dc_phase))


def average_power(time, power, start, stop):
    """Mean of an instantaneous power over a window."""
    time = _finite(time, "time")
    power = _finite(power, "power")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("the window lies outside the run")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("the window holds fewer than two points")
    return float(trapezoid(power[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
