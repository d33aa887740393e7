"""Row tables of the datasheet."""

import argparse
import pathlib
import sys
import tomllib

from . import plots
from .measure import MeasureError

VALUES_HEADER = ("row", "where", "value", "unit", "netlist")
UNITS = {"deg": "°", "us": "µs"}

# The fine array is drawn and extracted in every bench, so "schematic" means schematic leaf cells
VIEWS = {"schematic": "schematic", "configured": "extracted", "layout": "extracted"}
ROW_VIEWS = {"model_agreement": "model", "transfer_dnl": "model", "logic_bench": "model",
             "logic_reset": "RTL", "flow_violations": "routed logic", "flow_setup_slack": "routed logic",
             "flow_hold_slack": "routed logic"}


def load_toml(path):
    path = pathlib.Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def read_rows(config):
    """The [[spec]] rows of a sign-off configuration, those of its included limits first."""
    settings = load_toml(config)
    rows = []
    if "include" in settings:
        limits = load_toml(settings["include"])
        rows += [{**row, "own": False} for row in limits.get("spec", [])]
    rows += [{**row, "own": True} for row in settings.get("spec", [])]
    for row in rows:
        if "name" not in row or not ("min" in row or "max" in row):
            raise MeasureError(f"{config}: a row has no name or no limit: {row}")
    if not rows:
        raise MeasureError(f"{config}: holds no [[spec]] row")
    return rows


def read_values(path):
    """The values of each row that a sign-off run wrote, each (where, value, netlist)."""
    lines = plots.read_csv(path, VALUES_HEADER)
    values = {}
    for index, (row, where, text, _, netlist) in enumerate(lines, 2):
        value = plots.number(text, f"{path} line {index}")
        if netlist not in VIEWS:
            raise MeasureError(f"{path} line {index}: the netlist {netlist!r} is none of {', '.join(VIEWS)}")
        values.setdefault(row, []).append((where, value, netlist))
    return values


def read_pending(path):
    """Each key of the pending list with its reason."""
    pending = {}
    for line in plots.read_text(path).splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


def margin(row, value):
    """How far a value lies inside the row's limits, negative outside."""
    room = []
    if "min" in row:
        room.append(value - row["min"])
    if "max" in row:
        room.append(row["max"] - value)
    return min(room)


def figure_text(value):
    return f"{value:.4g}".replace("-", "−")


def with_unit(text, unit):
    unit = UNITS.get(unit, unit)
    if not unit:
        return text
    return f"{text}{unit}" if unit == "°" else f"{text} {unit}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = with_unit(f"{figure_text(row['min'])} to {figure_text(row['max'])}", unit)
    elif "max" in row:
        text = "at most " + with_unit(figure_text(row["max"]), unit)
    else:
        text = "at least " + with_unit(figure_text(row["min"]), unit)
    if row.get("statistic") == "3sigma":
        text += " at 3σ"
    elif row.get("samples"):
        text += ", every sample"
    return text


def judge(row, values):
    """The worst value of a row, where it lies, its view and whether the row is met."""
    view = ROW_VIEWS.get(row["name"])
    if not values:
        return {"figure": "not measured", "where": "", "view": view or "", "met": False}
    where, value, netlist = min(values, key=lambda item: margin(row, item[1]))
    return {"figure": with_unit(figure_text(value), row.get("unit", "")), "where": where.replace("3sigma", "3σ"),
            "view": view or VIEWS[netlist], "met": margin(row, value) >= 0}


def name_text(row):
    notes = [note for note, flag in (("stretch", row.get("stretch")), ("own row", row["own"])) if flag]
    return f"``{row['name']}``" + (f" ({', '.join(notes)})" if notes else "")


def list_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *lines]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(text) + "\n"


def tables(runs, pending):
    """The table of every row, of the rows not met and of the pending list's own items, in reStructuredText.

    A table with no line is None. The own items are the keys of the pending list that name no row of the runs.
    """
    rows, unmet, row_keys = [], [], set()
    for config, values in runs:
        name = pathlib.Path(config).stem
        known = set()
        for row in read_rows(config):
            known.add(row["name"])
            row_keys.add(f"{name}:spec:{row['name']}")
            result = judge(row, values.get(row["name"], []))
            figure = result["figure"] if result["met"] or not values.get(row["name"]) else \
                f"{result['figure']} (not met)"
            rows.append([name_text(row), row.get("about", ""), limit_text(row), figure, result["where"],
                         result["view"], f"``{config}``"])
            if not result["met"]:
                reason = pending.get(f"{name}:spec:{row['name']}",
                                     "no figure in this run, and no entry in the pending list")
                unmet.append([name_text(row), result["figure"], reason])
        unknown = sorted(set(values) - known)
        if unknown:
            raise MeasureError(f"the values hold rows that {config} does not: {', '.join(unknown)}")
    own = [[f"``{key}``", reason] for key, reason in pending.items() if key not in row_keys]
    header = ["Row", "Requirement", "Limit", "Figure", "Worst corner", "View", "Run"]
    return (list_table(header, rows, (14, 30, 12, 12, 12, 8, 12)),
            list_table(["Row", "Best figure", "Reason"], unmet, (20, 15, 65)) if unmet else None,
            list_table(["Item", "Reason and best figure"], own, (20, 80)) if own else None)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("CONFIG", "VALUES"),
                        help="a sign-off configuration and the values.csv of its run")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)

    try:
        pending = read_pending(args.pending)
        runs = []
        for config, path in args.run:
            values = read_values(path)
            print(f"read {path}: {sum(map(len, values.values()))} values of {len(values)} rows", file=sys.stderr)
            runs.append((config, values))
        rows, unmet, own = tables(runs, pending)
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # Print the tables, each marked as made here
    command = "python3 -m hescap.datasheet " + " ".join(f"--run {config} VALUES" for config, _ in args.run)
    print(f".. Rows of the sign-off, printed by ``{command}``\n")
    print(rows)
    print(".. Rows not met, printed by the same command\n")
    print(unmet or "Every row of these runs is met.\n")
    print(".. Open items of the pending list that are not rows of these runs, printed by the same command\n")
    print(own or "The pending list holds no other item.\n", end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
