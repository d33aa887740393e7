"""Plots of the datasheet."""

import argparse
import csv
import pathlib
import re
import sys

import numpy as np

from . import margin
from .measure import MeasureError

TRANSFER_HEADER = ("code", "transition_ff", "width_ff", "dnl_lsb", "inl_lsb")
TEMPERATURE_HEADER = ("temperature_c", "pressure_bar", "sensor_ff", "code", "read_bar", "error_bar",
                      "read_at_27c_bar", "error_at_27c_bar")
CORNERS = ("tt", "ss_cold", "ff_hot")
MARGIN_FIGURES = ("margin_keep_mv", "margin_reject_mv", "residue_margin_mv")
CONDITION_UNITS = {"stray": "pF", "vref": "V"}
SHIFT_LIMIT_LSB = 1.0
DNL_LIMIT_LSB = 0.5

PAIR_LINE = re.compile(r"trial codes (\d+)/(\d+) at (\S+): residues\s+(\S+) and\s+(\S+) mV "
                       r"\((kept|rejected), (kept|rejected)\), threshold (\S+)")
SHIFT_LINE = re.compile(r"threshold (\d+)/(\d+): shift (\S+) LSB")
FIGURE_LINE = re.compile(r"(\w+)\s*=\s*(\S+)")

# The post prints thresholds and shifts to four decimals
PRINTED_LSB = 1e-4

WIDTH_IN, HEIGHT_IN, DPI = 6.5, 3.5, 100


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: cannot read {text!r} as a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def read_csv(path, header):
    """The rows of a CSV file whose first line must be the given header."""
    path = pathlib.Path(path)
    try:
        with path.open(newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    if not rows or tuple(rows[0]) != header:
        raise MeasureError(f"{path}: the first line is not the header {','.join(header)}")
    for number_of_line, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number_of_line}: {len(row)} columns, expected {len(header)}")
    return rows[1:]


def read_transfer(path):
    """Codes, transitions, DNL and INL from the CSV of make transfer."""
    rows = read_csv(path, TRANSFER_HEADER)
    if len(rows) < 4:
        raise MeasureError(f"{path}: {len(rows)} codes, expected at least 4")

    # Code 0 has no transition, and the last code no width
    codes, transitions, dnl, inl = [], [], [], []
    for index, row in enumerate(rows):
        where = f"{path} line {index + 2}"
        if number(row[0], where) != index:
            raise MeasureError(f"{where}: code {row[0]}, expected {index}")
        if index == 0:
            if any(row[1:]):
                raise MeasureError(f"{where}: code 0 holds values")
            continue
        codes.append(index)
        transitions.append(number(row[1], where))
        inl.append(number(row[4], where))
        if index < len(rows) - 1:
            dnl.append(number(row[3], where))
        elif row[2] or row[3]:
            raise MeasureError(f"{where}: the last code holds a width")
    result = {"code": np.array(codes), "transition_ff": np.array(transitions),
              "dnl_lsb": np.array(dnl), "inl_lsb": np.array(inl)}
    if np.any(np.diff(result["transition_ff"]) < 0):
        raise MeasureError(f"{path}: the transitions do not rise with the code")
    return result


def read_temperature(path):
    """The points of make temperature, as a grid of temperatures by pressures for each column."""
    rows = read_csv(path, TEMPERATURE_HEADER)
    table = np.array([[number(value, f"{path} line {k + 2}") for value in row] for k, row in enumerate(rows)])
    if table.size == 0:
        raise MeasureError(f"{path}: holds no points")
    temperatures = np.unique(table[:, 0])
    pressures = np.unique(table[:, 1])
    if len(temperatures) < 2:
        raise MeasureError(f"{path}: holds {len(temperatures)} temperature, expected at least 2")

    # Every pressure must be read once at every temperature
    grid = {name: np.full((len(temperatures), len(pressures)), np.nan) for name in TEMPERATURE_HEADER}
    for row in table:
        i = np.searchsorted(temperatures, row[0])
        j = np.searchsorted(pressures, row[1])
        if not np.isnan(grid["code"][i, j]):
            raise MeasureError(f"{path}: {row[1]:g} bar at {row[0]:g} C is listed twice")
        for k, name in enumerate(TEMPERATURE_HEADER):
            grid[name][i, j] = row[k]
    if np.isnan(grid["code"]).any():
        raise MeasureError(f"{path}: not every pressure is read at every temperature")
    grid["temperature_c"] = temperatures
    grid["pressure_bar"] = pressures
    return grid


def parse_threshold_log(text, where="post.log"):
    """Thresholds under the two conditions of a threshold bench, and their shifts, from its post log."""
    conditions, pairs, shifts, worst = [], {}, {}, None
    for number_of_line, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        here = f"{where} line {number_of_line}"
        if line.startswith("trial codes"):
            match = PAIR_LINE.fullmatch(line)
            if not match:
                raise MeasureError(f"{here}: cannot read {line!r}")
            low, high = int(match.group(1)), int(match.group(2))
            if high != low + 1:
                raise MeasureError(f"{here}: trial codes {low} and {high} are not adjacent")
            condition = number(match.group(3), here)
            if condition not in conditions:
                conditions.append(condition)
            key = (low, condition)
            if key in pairs:
                raise MeasureError(f"{here}: threshold {low}/{high} at {condition:g} is listed twice")
            pairs[key] = number(match.group(8), here)
        elif line.startswith("threshold"):
            match = SHIFT_LINE.fullmatch(line)
            if not match or int(match.group(2)) != int(match.group(1)) + 1:
                raise MeasureError(f"{here}: cannot read {line!r}")
            if int(match.group(1)) in shifts:
                raise MeasureError(f"{here}: the shift of {match.group(1)}/{match.group(2)} is listed twice")
            shifts[int(match.group(1))] = number(match.group(3), here)
        elif line.startswith("code_shift_lsb"):
            match = FIGURE_LINE.fullmatch(line)
            if not match:
                raise MeasureError(f"{here}: cannot read {line!r}")
            worst = number(match.group(2), here)

    # Check the log against itself
    if len(conditions) != 2:
        raise MeasureError(f"{where}: {len(conditions)} conditions, expected 2")
    if not shifts:
        raise MeasureError(f"{where}: holds no threshold shift")
    if worst is None:
        raise MeasureError(f"{where}: holds no code_shift_lsb, so the post did not finish")
    thresholds = {}
    for code, shift in shifts.items():
        first, second = (pairs.get((code, condition)) for condition in conditions)
        if first is None or second is None:
            raise MeasureError(f"{where}: threshold {code}/{code + 1} lacks a pair under one condition")
        if abs(second - first - shift) > 2 * PRINTED_LSB:
            raise MeasureError(f"{where}: threshold {code}/{code + 1} moves from {first:.4f} to {second:.4f}, "
                               f"not by the printed {shift:+.4f}")
        thresholds[code] = {"first": first, "second": second, "shift_lsb": shift}
    if {code for code, _ in pairs} != set(shifts):
        raise MeasureError(f"{where}: a threshold has pairs but no shift")
    if abs(max(abs(shift) for shift in shifts.values()) - worst) > PRINTED_LSB:
        raise MeasureError(f"{where}: code_shift_lsb {worst:.4f} is not the largest shift")
    return {"conditions": conditions, "thresholds": thresholds, "code_shift_lsb": worst}


def read_text(path):
    path = pathlib.Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None


def read_threshold_runs(spec, bench, corners):
    """The post log of a threshold bench at each corner of a sign-off run."""
    runs = {}
    for corner in corners:
        path = pathlib.Path(spec) / bench / corner / "post.log"
        runs[corner] = parse_threshold_log(read_text(path), str(path))
        print(f"read {path}: code_shift_lsb = {runs[corner]['code_shift_lsb']:.4f}")
        if runs[corner]["conditions"] != runs[corners[0]]["conditions"]:
            raise MeasureError(f"{path}: the conditions differ from those at {corners[0]}")
    return runs


def read_margins(spec, samples, corner="tt"):
    """Keep, reject and row margins of each mismatch sample of the margin bench."""
    folder = pathlib.Path(spec) / "margin"
    found = sorted(int(path.name.rsplit("_", 1)[1]) for path in folder.glob(f"{corner}_sample_*")
                   if path.name.rsplit("_", 1)[1].isdigit())
    if found != list(range(1, samples + 1)):
        raise MeasureError(f"{folder}: holds samples {found[:3]}{'...' if len(found) > 3 else ''} "
                           f"({len(found)} in all), expected 1 to {samples}")
    table = []
    for sample in found:
        path = folder / f"{corner}_sample_{sample}" / "command.log"
        try:
            figures = margin.figures(read_text(path), MARGIN_FIGURES)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        table.append([number(str(figures[name]), str(path)) for name in MARGIN_FIGURES])
    print(f"read {samples} samples in {folder}")
    table = np.array(table)
    return {name: table[:, k] for k, name in enumerate(MARGIN_FIGURES)}


def three_sigma_low(values):
    """Mean less three sample standard deviations, the sign-off's statistic of a sampled row."""
    values = np.asarray(values, dtype=float)
    return float(values.mean() - 3 * values.std(ddof=1))


def figure(columns=1, rows=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **options)


def save(fig, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    print(f"wrote {path}, {path.stat().st_size / 1024:.0f} kB")


def plot_transfer(data, path):
    fig, (top, bottom) = figure(rows=2, sharex=True)
    top.plot(data["code"][:-1], data["dnl_lsb"], lw=0.8, color="C0")
    bottom.plot(data["code"], data["inl_lsb"], lw=0.8, color="C1")

    # Keep the scale at the row's limit, so that a flat curve does not fill the panel
    for axis in (top, bottom):
        axis.axhline(0, color="0.6", lw=0.5)
        low, high = axis.get_ylim()
        axis.set_ylim(min(low, -1.2 * DNL_LIMIT_LSB), max(high, 1.2 * DNL_LIMIT_LSB))
        axis.grid(alpha=0.3)
    for sign in (-1, 1):
        top.axhline(sign * DNL_LIMIT_LSB, color="C3", ls="--", lw=0.8)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, data["code"][-1] + 1)
    save(fig, path)


def plot_temperature(grid, path):
    fig, (left, right) = figure(columns=2)
    temperatures = grid["temperature_c"]
    for j, pressure in enumerate(grid["pressure_bar"]):
        color = f"C{j}"
        left.plot(temperatures, grid["code"][:, j], "o-", ms=3, lw=1, color=color, label=f"{pressure:g} bar")
        right.plot(temperatures, grid["error_bar"][:, j] * 1e3, "o-", ms=3, lw=1, color=color)
        right.plot(temperatures, grid["error_at_27c_bar"][:, j] * 1e3, "s--", ms=2.5, lw=0.8, color=color,
                   alpha=0.6)
    left.set_xlabel("temperature (C)")
    left.set_ylabel("code")
    left.legend(fontsize=7, loc="center left", bbox_to_anchor=(0.0, 0.62))
    right.set_xlabel("temperature (C)")
    right.set_ylabel("pressure error (mbar)")
    right.plot([], [], "k-", lw=1, label="compensated")
    right.plot([], [], "k--", lw=0.8, alpha=0.6, label="27 C sensor model")
    right.legend(fontsize=7)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    save(fig, path)


def plot_thresholds(runs, path):
    fig, axes = figure(columns=len(runs), sharey=True)
    for axis, (bench, corners) in zip(axes, runs.items()):
        names = list(corners)
        codes = sorted({code for run in corners.values() for code in run["thresholds"]}, reverse=True)
        width = 0.8 / len(codes)
        for k, code in enumerate(codes):
            shifts = [corners[name]["thresholds"].get(code, {}).get("shift_lsb", np.nan) for name in names]
            places = np.arange(len(names)) + (k - (len(codes) - 1) / 2) * width
            axis.bar(places, shifts, width * 0.9, color=f"C{k}", label=f"{code}/{code + 1}")
            for place, shift in zip(places, shifts):
                axis.annotate(f"{shift:+.3f}", (place, shift), xytext=(0, 3 if shift >= 0 else -9),
                              textcoords="offset points", ha="center", fontsize=6.5)
        first, second = next(iter(corners.values()))["conditions"]
        axis.set_title(f"{bench}, {first:g} to {second:g} {CONDITION_UNITS.get(bench, '')}", fontsize=9)
        axis.set_xticks(np.arange(len(names)), names)
        for sign in (-1, 1):
            axis.axhline(sign * SHIFT_LIMIT_LSB, color="C3", ls="--", lw=0.8)
        axis.axhline(0, color="0.6", lw=0.5)
        axis.set_ylim(-1.15 * SHIFT_LIMIT_LSB, 1.15 * SHIFT_LIMIT_LSB)
        axis.grid(axis="y", alpha=0.3)
        axis.legend(title="threshold", fontsize=7, title_fontsize=7, loc="lower right")
    axes[0].set_ylabel("threshold shift (LSB)")
    save(fig, path)


def plot_margins(margins, path):
    fig, axis = figure()
    order = np.argsort(margins["residue_margin_mv"])
    rank = np.arange(1, len(order) + 1)
    axis.plot(rank, margins["margin_keep_mv"][order], "o", ms=4, label="keep")
    axis.plot(rank, margins["margin_reject_mv"][order], "s", ms=4, label="reject")
    low = three_sigma_low(margins["residue_margin_mv"])
    axis.axhline(low, color="C2", lw=1, label=f"row figure, mean − 3σ of the smaller: {low:.2f} mV")
    axis.axhline(0, color="C3", ls="--", lw=0.8, label="limit, 0 mV")
    axis.set_xlabel("mismatch sample, by its smaller margin")
    axis.set_ylabel("margin (mV)")
    axis.set_xlim(0, len(order) + 1)
    axis.set_ylim(min(-2.0, axis.get_ylim()[0]), None)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    save(fig, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", help="spec folder of a signoff run of signoff/hescap.toml")
    parser.add_argument("--transfer", help="transfer.csv of make transfer")
    parser.add_argument("--temperature", help="temperature.csv of make temperature")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples of the margin bench")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    if not (args.spec or args.transfer or args.temperature):
        parser.error("give at least one of --spec, --transfer and --temperature")
    out = pathlib.Path(args.out)

    try:
        # Read every input before any plot is written
        inputs = {}
        if args.transfer:
            inputs["transfer"] = read_transfer(args.transfer)
            print(f"read {args.transfer}: {len(inputs['transfer']['code'])} transitions")
        if args.temperature:
            inputs["temperature"] = read_temperature(args.temperature)
            print(f"read {args.temperature}: {inputs['temperature']['code'].size} points")
        if args.spec:
            inputs["thresholds"] = {bench: read_threshold_runs(args.spec, bench, args.corners)
                                    for bench in ("stray", "vref")}
            inputs["margins"] = read_margins(args.spec, args.samples)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # Write the plots
    if "transfer" in inputs:
        plot_transfer(inputs["transfer"], out / "transfer_linearity.png")
    if "temperature" in inputs:
        plot_temperature(inputs["temperature"], out / "temperature_read.png")
    if "thresholds" in inputs:
        plot_thresholds(inputs["thresholds"], out / "threshold_shift.png")
        plot_margins(inputs["margins"], out / "residue_margin.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
