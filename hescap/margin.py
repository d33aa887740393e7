"""Residue margin at half an LSB, less the comparator's own trip point."""

import os
import pathlib
import re
import subprocess
import sys

from .measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
FRONT_DECK = ROOT / "benches" / "margin.sp"
TRIP_DECK = ROOT / "benches" / "comparator_trip.sp"
CELL_FOLDER = ROOT / "build" / "xschem"
SEARCH_REACH_MV = 63.9
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
CONDITION_LINE = ".param vref_first="


def inline(path, skip=CELL_FOLDER):
    """A deck's text with its includes written out, leaving out the cells that the netlist gives."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = (path.parent / words[1]).resolve()
            if target.parent == skip:
                continue
            if not target.is_file():
                raise MeasureError(f"{path.name} includes {words[1]}, which does not exist")
            lines.extend(inline(target, skip).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def bit_devices(netlist, bit="B0", cell="fine_array", instance="c.xfront.xpca.xfine"):
    """ngspice paths of the units and wiring capacitors between VG and one bit line of the array."""
    devices, inside = [], False
    for number, line in enumerate(netlist.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or len(words) < 3 or {words[1], words[2]} != {"VG", bit}:
            continue
        if keyword.startswith("x") and "cap_cmim" in words:
            devices.append(f"{instance}.{keyword}.c1")
        elif keyword.startswith("c"):
            devices.append(f"{instance}.{keyword}")
        else:
            raise MeasureError(f"netlist line {number}: {line.strip()!r} joins VG and {bit}")
    if not any(device.endswith(".c1") for device in devices):
        raise MeasureError(f"the netlist holds no unit of {bit} in {cell}")
    return devices


def figures(text, names):
    """The named values that ngspice printed, each found exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} was printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"cannot read {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(missing)}")
    return found


def run_ngspice(folder, name, text):
    """Run one deck in the run folder and return what it printed."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if line.lstrip().startswith("Error") or "Timestep too small" in line or "aborted" in line]
    if result.returncode != 0 or failed:
        raise MeasureError(f"{deck.name} failed ({failed[0].strip() if failed else result.returncode}), see {name}.log")
    return log


def margins(residue_keep, residue_reject, trip_keep, trip_reject, decisions_right):
    """The two margins and the row's figure, all in the residue's units of (OUTN - OUTP)/2.

    A bit is kept when OUTN - OUTP exceeds the comparator's trip point, so the keep residue is
    reduced by half the trip point and the reject residue raised by it. A wrong decision counts as
    a negative margin whatever the residues.
    """
    for name, trip in (("keep", trip_keep), ("reject", trip_reject)):
        if abs(trip) > SEARCH_REACH_MV:
            raise MeasureError(f"the {name} trip-point search ended at {trip:.2f} mV, the end of its reach")
    keep = residue_keep - trip_keep / 2
    reject = residue_reject + trip_reject / 2
    smaller = min(keep, reject)
    return keep, reject, (smaller if decisions_right else -abs(smaller))


def set_conditions(deck, conditions, line_start=CONDITION_LINE):
    """The deck with named values of one .param line replaced, each of which must be there."""
    lines = deck.splitlines()
    found = [k for k, line in enumerate(lines) if line.startswith(line_start)]
    if len(found) != 1:
        raise MeasureError(f"the deck holds {len(found)} lines that start with {line_start!r}, expected 1")
    words = dict(word.split("=", 1) for word in lines[found[0]].split()[1:])
    unknown = set(conditions) - set(words)
    if unknown:
        raise MeasureError(f"the deck's conditions hold no {', '.join(sorted(unknown))}")
    words.update(conditions)
    lines[found[0]] = ".param " + " ".join(f"{name}={value}" for name, value in words.items())
    return "\n".join(lines) + "\n"


def strobe_pair(folder, conditions=None):
    """The residues of the front end's strobe pair and the comparator's trip points at their common modes."""
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist_path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    netlist = netlist_path.read_text()
    preamble = f"{header}\n.include {netlist_path}\n"

    # Run the front end's strobe pair
    (folder / "fine_bit0.txt").write_text("\n".join(bit_devices(netlist)) + "\n")
    deck = inline(FRONT_DECK)
    if conditions:
        deck = set_conditions(deck, conditions)
    title, body = deck.split("\n", 1)
    front = figures(run_ngspice(folder, "front", f"{title}\n{preamble}{body}"),
                    ["csens_ff", "bit0_ff", "half_ff", "cf_ff", "residue_keep_mv", "residue_reject_mv",
                     "decisions_right", "cm_keep", "cm_reject"])

    # Search the comparator's trip point at each strobe's common mode
    deck = inline(TRIP_DECK)
    title, body = deck.split("\n", 1)
    settings = f".param cm_keep={front['cm_keep']:.6f} cm_reject={front['cm_reject']:.6f}\n"
    trip = figures(run_ngspice(folder, "trip", f"{title}\n{preamble}{settings}{body}"),
                   ["trip_keep_mv", "trip_reject_mv"])
    if abs(trip["trip_reject_mv"] - trip["trip_keep_mv"]) > SEARCH_REACH_MV:
        raise MeasureError("the second trip-point search ran to the end of its reach")
    return {**front, **trip}


def main():
    pair = strobe_pair(pathlib.Path(os.environ["SIGNOFF_DIR"]))
    keep, reject, margin = margins(pair["residue_keep_mv"], pair["residue_reject_mv"],
                                   pair["trip_keep_mv"], pair["trip_reject_mv"], pair["decisions_right"] > 0.5)
    for name, value in pair.items():
        print(f"{name} = {value:.6g}")
    print(f"margin_keep_mv = {keep:.4f}")
    print(f"margin_reject_mv = {reject:.4f}")
    print(f"residue_margin_mv = {margin:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"margin: {error}", file=sys.stderr)
        sys.exit(1)
