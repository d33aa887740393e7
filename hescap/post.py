"""Figures of the whole-circuit benches, from the files that a run leaves in its folder."""

import argparse
import os
import pathlib
import sys

import numpy as np


from . import conversions, measure

FULL_SCALE = 939


def code_error(folder):
    """Worst code error against Csens over the fine unit, where past the span the ideal code is full scale."""
    runs = conversions.read_all(folder)
    codes = [run["code"] for run in runs]
    ideal = [min(max(run["csens"] / run["unit"], 0.0), FULL_SCALE) for run in runs]
    errors = measure.code_errors(codes, ideal, 1.0)
    for run, error in zip(runs, errors):
        print(f"point {run['point']:8.2f} units: code {run['code']:4d} (coarse {run['coarse']}, fine {run['fine']:3d}), error {error:+.3f} LSB")
    print(f"unit_ff = {runs[0]['unit'] * 1e15:.5g}")
    print(f"code_error_lsb = {abs(measure.worst_magnitude(errors, 'code errors')):.4f}")


def code_shift(folder, reference, variants):
    """Largest code change between the reference runs and each variant, point by point."""
    base = conversions.read_all(folder, reference)
    shifts = []
    for stem in variants:
        other = conversions.read_all(folder, stem)
        if [run["point"] for run in other] != [run["point"] for run in base]:
            raise measure.MeasureError(f"{stem} ran other test points than {reference}")
        for run_a, run_b in zip(base, other):
            print(f"point {run_a['point']:8.2f} units: {reference} {run_a['code']:4d}, {stem} {run_b['code']:4d}")
        shifts.append(measure.code_shift_lsb([run["code"] for run in base], [run["code"] for run in other]))
    print(f"code_shift_lsb = {max(shifts):.4f}")


def fine_overlap(folder):
    """Fine full scale over the largest coarse step, from the charge each trial bit moved onto VG."""
    path = pathlib.Path(folder) / "charges.txt"
    try:
        row = np.loadtxt(path, ndmin=2)[0]
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if row.size != 28:
        raise measure.MeasureError(f"{path}: {row.size} columns, expected 28")
    charges = np.abs(row[1::2])
    bits, segments = charges[:7], charges[7:]
    for k, charge in enumerate(bits):
        print(f"fine bit {k}: {charge * 1e15:.4g} fC")
    for k, charge in enumerate(segments):
        print(f"coarse segment {k}: {charge * 1e15:.4g} fC")
    print(f"dnl_mid_lsb_driven = {measure.dnl_mid_lsb(bits):.4f}")
    print(f"fine_fs_ratio = {measure.fine_fs_ratio(bits, segments):.5f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=("code_error", "code_shift", "fine_overlap"))
    parser.add_argument("stems", nargs="*", help="code_shift: the reference stem, then the variants")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        if args.figure == "code_error":
            code_error(args.folder)
        elif args.figure == "fine_overlap":
            fine_overlap(args.folder)
        else:
            if len(args.stems) < 2:
                parser.error("code_shift takes a reference stem and at least one variant")
            code_shift(args.folder, args.stems[0], args.stems[1:])
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
