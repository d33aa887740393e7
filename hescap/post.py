"""Figures of the whole-circuit benches, from the files that a run leaves in its folder."""

import argparse
import os
import pathlib
import sys

import numpy as np


from . import conversions as conversions_module, measure, thresholds as thresholds_module

FULL_SCALE = 939


def code_error(folder, conversions):
    """Worst code error against Csens over the fine unit, where past the span the ideal code is full scale."""
    runs = conversions_module.read_run(folder, conversions)
    codes = [run["code"] for run in runs]
    ideal = [min(max(run["point"], 0.0), FULL_SCALE) for run in runs]
    errors = measure.code_errors(codes, ideal, 1.0)
    for run, error in zip(runs, errors):
        print(f"done at {run['done_us']:8.2f} us, point {run['point']:8.2f} units: code {run['code']:4d} "
              f"(coarse {run['coarse']}, fine {run['fine']:3d}), error {error:+.3f} LSB")
    print(f"unit_ff = {runs[0]['unit'] * 1e15:.5g}")
    print(f"code_error_lsb = {abs(measure.worst_magnitude(errors, 'code errors')):.4f}")


def threshold_shift(folder):
    """Largest shift of a decision threshold between the run's two conditions, in LSB."""
    pairs = thresholds_module.read_pairs(folder)
    shifts = thresholds_module.shifts(pairs)
    for pair in pairs:
        low, high = ("kept" if pair["keep_low"] else "rejected"), ("kept" if pair["keep_high"] else "rejected")
        print(f"trial codes {pair['code']}/{pair['code'] + 1} at {pair['condition']:g}: residues "
              f"{pair['residue_low'] * 1e3:+8.2f} and {pair['residue_high'] * 1e3:+8.2f} mV ({low}, {high}), "
              f"threshold {pair['threshold']:.4f}")
    for code, shift in shifts.items():
        print(f"threshold {code}/{code + 1}: shift {shift:+.4f} LSB")
    print(f"unit_ff = {pairs[0]['unit'] * 1e15:.5g}")
    print(f"code_shift_lsb = {abs(measure.worst_magnitude(list(shifts.values()), 'threshold shifts')):.4f}")


def sensor_code(folder, conversions):
    """The code of every conversion of a given sensor, whose capacitance in fine units the run writes as its condition."""
    runs = conversions_module.read_run(folder, conversions)
    errors = measure.code_errors([run["code"] for run in runs], [run["condition"] for run in runs], 1.0)
    for run, error in zip(runs, errors):
        print(f"done at {run['done_us']:8.2f} us: coarse {run['coarse']}, fine {run['fine']}, "
              f"sensor {run['condition']:.2f} units, error {error:+.3f} LSB")
        print(f"code = {run['code']}")
    print(f"code_error_lsb = {abs(measure.worst_magnitude(errors, 'code errors')):.4f}")


def read_charges(folder, count):
    """The charges that a charge-count deck wrote, one a window, in coulombs."""
    path = pathlib.Path(folder) / "charges.txt"
    try:
        row = np.loadtxt(path, ndmin=2)[0]
    except (OSError, ValueError, IndexError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if row.size != 2 * count:
        raise measure.MeasureError(f"{path}: {row.size} columns, expected {2 * count}")
    if not np.all(np.isfinite(row)):
        raise measure.MeasureError(f"{path}: holds a value that is not finite")
    return np.abs(row[1::2])


def fine_overlap(folder):
    """Fine full scale over the largest coarse step, from the charge of the fine bits together and of each segment."""
    charges = read_charges(folder, 8)
    fine, segments = charges[0], charges[1:]
    print(f"fine bits together: {fine * 1e15:.5g} fC")
    for k, charge in enumerate(segments):
        print(f"coarse segment {k}: {charge * 1e15:.5g} fC")
    print(f"fine_fs_ratio = {measure.fine_fs_ratio_of_sum(fine, segments):.5f}")


FIGURES = {"code_error": code_error, "sensor_code": sensor_code}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=(*FIGURES, "fine_overlap", "threshold_shift"))
    parser.add_argument("--conversions", type=int, help="conversions that the run must hold")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        if args.figure == "fine_overlap":
            fine_overlap(args.folder)
        elif args.figure == "threshold_shift":
            threshold_shift(args.folder)
        else:
            if args.conversions is None:
                parser.error(f"{args.figure} needs --conversions")
            FIGURES[args.figure](args.folder, args.conversions)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
