"""Wiring capacitance of the extracted fine array, a unit at a time."""

import argparse
import pathlib
import sys

from .measure import COARSE_STEP, FINE_UNITS, MeasureError

BITS = [f"B{k}" for k in range(7)]
GROUNDS = {"VSS", "untied_substrate", "0"}
COARSE_UNITS = 7 * COARSE_STEP


def _value(word):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12}
    try:
        if word[-1].lower() in scale:
            return float(word[:-1]) * scale[word[-1].lower()]
        return float(word)
    except (ValueError, IndexError):
        raise MeasureError(f"cannot read the capacitance {word!r}") from None


def read_array(text):
    """Units of each bit and the wiring capacitors between nets, from a flat netlist of the array."""
    units = dict.fromkeys(BITS, 0)
    couplings = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("*", ".")) or words[0].upper().startswith("R"):
            continue
        if words[0].upper().startswith("X") and "cap_cmim" in words:
            top, bottom = words[1], words[2]
            if top == "VG" and bottom in units:
                units[bottom] += 1
            elif not (top in GROUNDS and bottom in GROUNDS):
                raise MeasureError(f"line {number}: a unit between {top} and {bottom}")
            continue
        if not words[0].upper().startswith("C") or len(words) < 4:
            raise MeasureError(f"line {number}: cannot read {line.strip()!r}")
        nets = tuple(sorted("VSS" if net in GROUNDS else net for net in words[1:3]))
        for net in nets:
            if net not in (*BITS, "VG", "VSS"):
                raise MeasureError(f"line {number}: unknown net {net}")
        couplings[nets] = couplings.get(nets, 0.0) + _value(words[3])
    for k, bit in enumerate(BITS):
        if units[bit] != 2**k:
            raise MeasureError(f"{bit} holds {units[bit]} units, not {2**k}")
    return units, couplings


def unit_loads(couplings):
    """Top-to-bottom coupling and the wiring loads of the plates, each over the fine units."""
    def total(pairs):
        return sum(couplings.get(tuple(sorted(pair)), 0.0) for pair in pairs)

    lines = [(a, b) for i, a in enumerate(BITS) for b in BITS[i + 1:]]
    return {
        "top_bottom": total(("VG", bit) for bit in BITS) / FINE_UNITS,
        "bottom_vss": total((bit, "VSS") for bit in BITS) / FINE_UNITS,
        "bottom_lines": 2 * total(lines) / FINE_UNITS,
        "top_vss": total([("VG", "VSS")]) / FINE_UNITS,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/fine_array.spice")
    args = parser.parse_args(argv)
    path = pathlib.Path(args.netlist)
    try:
        units, couplings = read_array(path.read_text())
        loads = unit_loads(couplings)
    except (OSError, MeasureError) as error:
        print(f"error: {path}: {error}", file=sys.stderr)
        return 1

    print(f"reading {path}")
    for bit in BITS:
        coupling = couplings.get((bit, "VG"), 0.0)
        print(f"{bit}: {units[bit]:3d} units, {coupling * 1e15:8.4f} fF to VG, {coupling / units[bit] * 1e15:.4f} fF a unit")
    names = {"top_bottom": "top to bottom plate", "bottom_vss": "bottom plate to VSS",
             "bottom_lines": "bottom plate to the other bit lines", "top_vss": "top plate to VSS"}
    for key, name in names.items():
        print(f"{name}: {loads[key] * 1e15:.4f} fF a unit, {loads[key] * COARSE_STEP * 1e15:.2f} fF a coarse segment, "
              f"{loads[key] * COARSE_UNITS * 1e15:.1f} fF over the coarse array")
    return 0


if __name__ == "__main__":
    sys.exit(main())
