"""Converted codes read from the transient that a whole-circuit bench writes."""

import pathlib

import numpy as np

from .measure import MeasureError, converted_code

# Columns of conversions.txt, each after its own time column (ngspice's wrdata)
COLUMNS = ("clk", "dvdd", "done", "coarse2", "coarse1", "coarse0",
           "fine6", "fine5", "fine4", "fine3", "fine2", "fine1", "fine0",
           "units", "unit_ff", "condition")
OUTPUTS = COLUMNS[2:13]
UNDECIDED = (0.2, 0.8)
STEPS = 11


def read_waveforms(path):
    """The waveforms of a run, each sampled on the shared time axis."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 2 * len(COLUMNS):
        raise MeasureError(f"{path}: {table.shape[1]} columns, expected {2 * len(COLUMNS)}")
    if table.shape[0] < 10:
        raise MeasureError(f"{path}: only {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, dict(zip(COLUMNS, table[:, 1::2].T))


def rising_edges(time, signal, level):
    """Times at which the signal rises through the level."""
    above = signal >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_run(folder, conversions):
    """Each conversion of a run, in order: its point, fine unit, condition and code.

    A conversion ends where DONE rises. Its point is read 0.7 clock period before that edge, in
    the evaluate phase of its last step, and its code half a period after it.
    """
    time, waves = read_waveforms(pathlib.Path(folder) / "conversions.txt")
    dvdd = waves["dvdd"][-1]
    if not 1.0 < dvdd < 1.4:
        raise MeasureError(f"DVDD is {dvdd:.3g} V at the end of the run")

    # Find the clock period and each end of conversion
    clock_edges = rising_edges(time, waves["clk"], dvdd / 2)
    if clock_edges.size < 3:
        raise MeasureError("the clock has fewer than three rising edges")
    period = float(np.median(np.diff(clock_edges)))
    done_edges = rising_edges(time, waves["done"], dvdd / 2)
    if done_edges.size != conversions:
        raise MeasureError(f"DONE rose {done_edges.size} times, expected {conversions} conversions")
    spacing = np.diff(done_edges) / period
    if np.any(np.abs(spacing - STEPS) > 0.1):
        raise MeasureError(f"conversions are {np.round(spacing, 2).tolist()} periods apart, not {STEPS}")

    runs = []
    for edge in done_edges:
        if edge + 0.5 * period > time[-1]:
            raise MeasureError(f"the run ends before the code of the conversion done at {edge * 1e6:.2f} us")
        levels = {name: np.interp(edge + 0.5 * period, time, waves[name]) / dvdd for name in OUTPUTS}
        for name, level in levels.items():
            if UNDECIDED[0] < level < UNDECIDED[1]:
                raise MeasureError(f"{name} stands at {level:.2f} of DVDD at {(edge + 0.5 * period) * 1e6:.2f} us")
        if levels["done"] < UNDECIDED[1]:
            raise MeasureError(f"DONE falls within half a period of {edge * 1e6:.2f} us")
        bits = {name: int(level > 0.5) for name, level in levels.items()}
        coarse = bits["coarse2"] * 4 + bits["coarse1"] * 2 + bits["coarse0"]
        fine = sum(bits[f"fine{k}"] << k for k in range(7))
        at = edge - 0.7 * period
        unit = float(np.interp(at, time, waves["unit_ff"])) * 1e-15
        if not 5e-15 < unit < 20e-15:
            raise MeasureError(f"the fine unit reads {unit * 1e15:.4g} fF")
        runs.append({"point": float(np.interp(at, time, waves["units"])), "unit": unit,
                     "condition": float(np.interp(at, time, waves["condition"])),
                     "code": int(converted_code(coarse, fine)), "coarse": coarse, "fine": fine,
                     "done_us": edge * 1e6})
    return runs
