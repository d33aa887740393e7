"""Converted codes read from the files that the whole-circuit benches write."""

import pathlib
import re

import numpy as np

from .measure import MeasureError, converted_code

# Columns: point, unit, csens, dvdd, done, coarse2..0, fine6..0 (wrdata puts a scale column before each)
COLUMNS = ("point", "unit", "csens", "dvdd", "done", "coarse2", "coarse1", "coarse0",
           "fine6", "fine5", "fine4", "fine3", "fine2", "fine1", "fine0")
UNDECIDED = (0.2, 0.8)


def read_conversion(path):
    """One conversion: its test point, fine unit, sensor capacitance and code."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: cannot be read as numbers ({error})") from None
    if table.shape[1] != 2 * len(COLUMNS):
        raise MeasureError(f"{path}: {table.shape[1]} columns, expected {2 * len(COLUMNS)}")
    values = dict(zip(COLUMNS, table[0, 1::2]))
    dvdd = values["dvdd"]
    if not 1.0 < dvdd < 1.4:
        raise MeasureError(f"{path}: DVDD is {dvdd:.3g} V at the end of the run")
    levels = {name: values[name] / dvdd for name in COLUMNS[4:]}
    for name, level in levels.items():
        if UNDECIDED[0] < level < UNDECIDED[1]:
            raise MeasureError(f"{path}: {name} stands at {level:.2f} of DVDD, neither 0 nor 1")
    if levels["done"] < 0.5:
        raise MeasureError(f"{path}: DONE never rose")
    bits = {name: int(level > 0.5) for name, level in levels.items()}
    coarse = bits["coarse2"] * 4 + bits["coarse1"] * 2 + bits["coarse0"]
    fine = sum(bits[f"fine{k}"] << k for k in range(7))
    return {"point": values["point"], "unit": values["unit"], "csens": values["csens"],
            "code": int(converted_code(coarse, fine)), "coarse": coarse, "fine": fine}


def read_all(folder, stem="conversion"):
    """Every conversion file of a run, in the order of their index."""
    paths = list(pathlib.Path(folder).glob(f"{stem}_*.txt"))
    if not paths:
        raise MeasureError(f"{folder}: no {stem}_*.txt was written")
    index = {int(re.fullmatch(rf"{stem}_(\d+)\.txt", path.name)[1]): path for path in paths}
    if sorted(index) != list(range(len(index))):
        raise MeasureError(f"{folder}: the {stem} files are not numbered 0 to {len(index) - 1}")
    return [read_conversion(index[k]) for k in sorted(index)]
