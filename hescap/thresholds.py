"""Decision thresholds read from the residues that a threshold bench writes."""

import pathlib

import numpy as np

from .measure import MeasureError, threshold

HEADER = ("slot", "code", "units", "condition", "unit_ff", "dvdd", "residue", "keep")

# One LSB moves OUTP - OUTN by about 100 mV at VREF 0.9 V with 40 pF on VG. A pair whose residues
# differ by less than half of that comes from a front end that no longer amplifies the trial charge.
LEAST_STEP = 0.05


def read_pairs(folder):
    """Each pair of adjacent trial codes in the run, in order, with its residues and threshold."""
    path = pathlib.Path(folder) / "residues.txt"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not lines or tuple(lines[0].split()) != HEADER:
        raise MeasureError(f"{path}: the first line is not the header {' '.join(HEADER)}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1:] != (len(HEADER),):
        raise MeasureError(f"{path}: {table.shape[1] if table.ndim == 2 else 0} columns, expected {len(HEADER)}")
    if table.shape[0] < 4 or table.shape[0] % 2:
        raise MeasureError(f"{path}: {table.shape[0]} slots, expected an even number of at least 4")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    rows = [dict(zip(HEADER, row)) for row in table]
    if [row["slot"] for row in rows] != list(range(len(rows))):
        raise MeasureError(f"{path}: the slots are not numbered in order")

    pairs = []
    for low, high in zip(rows[::2], rows[1::2]):
        code = int(round(low["code"]))
        if low["code"] != code or high["code"] != code + 1:
            raise MeasureError(f"slots {low['slot']:g} and {high['slot']:g} try codes {low['code']:g} and "
                               f"{high['code']:g}, not two adjacent codes")
        if abs(low["units"] - high["units"]) > 1e-6 or abs(low["condition"] - high["condition"]) > 1e-6:
            raise MeasureError(f"the sensor or the condition changes within the pair at slot {low['slot']:g}")
        for row in (low, high):
            if not 5 < row["unit_ff"] < 20:
                raise MeasureError(f"the fine unit reads {row['unit_ff']:.4g} fF at slot {row['slot']:g}")
            if not 1.0 < row["dvdd"] < 1.4:
                raise MeasureError(f"DVDD is {row['dvdd']:.3g} V at slot {row['slot']:g}")
        pairs.append({"code": code, "units": low["units"], "condition": low["condition"],
                      "unit": low["unit_ff"] * 1e-15, "residue_low": low["residue"],
                      "residue_high": high["residue"], "keep_low": low["keep"] > low["dvdd"] / 2,
                      "keep_high": high["keep"] > high["dvdd"] / 2,
                      "threshold": threshold(code, low["residue"], high["residue"], LEAST_STEP)})
    return pairs


def shifts(pairs):
    """The shift of each threshold from the first condition of the run to the second, in LSB."""
    conditions = []
    for pair in pairs:
        if not any(abs(pair["condition"] - known) <= 1e-6 for known in conditions):
            conditions.append(pair["condition"])
    if len(conditions) != 2:
        raise MeasureError(f"the run has {len(conditions)} conditions, expected 2")

    result = {}
    for code in dict.fromkeys(pair["code"] for pair in pairs):
        found = [[pair["threshold"] for pair in pairs
                  if pair["code"] == code and abs(pair["condition"] - condition) <= 1e-6]
                 for condition in conditions]
        if [len(thresholds) for thresholds in found] != [1, 1]:
            raise MeasureError(f"threshold {code}/{code + 1} needs one pair under each condition, "
                               f"not {[len(thresholds) for thresholds in found]}")
        result[code] = found[1][0] - found[0][0]
    return result
