"""Real-number model against the transistors at one point."""

import os
import pathlib
import sys

import numpy as np

from . import conversions, margin, model, post
from .measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHARGE_DECK = ROOT / "benches" / "charges.sp"
SENSOR_DECK = ROOT / "benches" / "pressure.sp"
POINT_DECK = ROOT / "benches" / "convert.sp"
SENSOR_LINE = ".param clock_hz="
POINT_LINE = ".param p0="
SENSOR_PRESSURE = 2.5
STRAY_FF = 10000.0
PAIR_VREF = 0.9
PAIR_STRAY_FF = 20000.0


def preamble():
    """The lines that put the run's models, options and cells ahead of a deck."""
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return f"{header}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


def bit_charges(folder, lines):
    """The charges that each fine bit and each coarse segment move onto VG through their drivers."""
    deck = margin.inline(CHARGE_DECK)
    title, body = deck.split("\n", 1)
    margin.run_ngspice(folder, "charges", f"{title}\n{lines}{body}")
    charges = post.read_charges(folder, 14)
    return charges[:7], charges[7:]


def loop_gain(pair, vref):
    """T of the charge amplifier, from the split of the settled residues of the strobe pair.

    The two trials differ by fine bit 0 alone, so the keep and reject residues add up to
    VREF·C(bit 0)/CF·T/(1 + T), whatever the offset.
    """
    split = (pair["residue_keep_mv"] + pair["residue_reject_mv"]) * 1e-3
    ratio = split * pair["cf_ff"] / (vref * pair["bit0_ff"])
    if not 0.5 < ratio < 1.0:
        raise MeasureError(f"the residue split is {ratio:.4f} of the charge over CF, outside 0.5 to 1")
    return ratio / (1.0 - ratio)


def threshold_shift_mv(pair):
    """Shift of the decision in the residue (OUTN - OUTP)/2, the comparator's trip points included."""
    offset = (pair["residue_keep_mv"] - pair["residue_reject_mv"]) / 2
    return offset - (pair["trip_keep_mv"] + pair["trip_reject_mv"]) / 4


def fit(bits, segments, pair, vref):
    """Model parameters from the bit charges, the strobe pair and the capacitances read with it.

    The pair runs at the margin's reference and strays, so the OTA's gain comes from the loop gain
    with the capacitance on VG of the pair, and the model scales it to the conversion's own.
    """
    weights = {f"fine{k}": charge / vref * 1e15 for k, charge in enumerate(bits)}
    weights.update({f"segment{k}": charge / vref * 1e15 for k, charge in enumerate(segments)})
    cvg = PAIR_STRAY_FF + pair["csens_ff"] + sum(weights.values()) + pair["half_ff"]
    loop = loop_gain(pair, PAIR_VREF * vref)
    return {"vref": vref, **weights, "half": pair["half_ff"], "cf": pair["cf_ff"], "stray_vg": STRAY_FF,
            "parasitic": 0.0, "gain": 2 * loop * (cvg + pair["cf_ff"]) / pair["cf_ff"],
            "shift": threshold_shift_mv(pair)}


def deck_with(path, line_start, conditions):
    """A bench deck with its includes written out and the named values of one .param line set."""
    deck = margin.inline(path)
    deck = margin.set_conditions(deck, conditions, line_start)
    return deck.replace("$ROOT", str(ROOT))


def run_conversion(folder, lines, point, pressure):
    """Convert one point on transistors: the bench sensor at a pressure, or a bench capacitance in fine units."""
    if point is None:
        deck = deck_with(SENSOR_DECK, SENSOR_LINE, {"pressure": f"{pressure:g}"})
    else:
        deck = deck_with(POINT_DECK, POINT_LINE, {"p0": f"{point:g}"})
    title, body = deck.split("\n", 1)
    margin.run_ngspice(folder, "conversion", f"{title}\n{lines}{body}")
    run, = conversions.read_run(folder, 1)
    units = run["point"] if point is not None else run["condition"]
    return run, units


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    lines = preamble()
    vref = float(os.environ["SIGNOFF_VREF"])
    point = float(os.environ["SIGNOFF_POINT"]) if "SIGNOFF_POINT" in os.environ else None
    pressure = float(os.environ.get("SIGNOFF_PRESSURE", SENSOR_PRESSURE))

    # Measure the bit charges through the drivers
    bits, segments = bit_charges(folder, lines)

    # Measure the strobe pair of the margin bench, at its reference and strays
    pair = margin.strobe_pair(folder, {"vref_first": f"{PAIR_VREF:g}", "vref_second": f"{PAIR_VREF:g}",
                                       "stray": f"{PAIR_STRAY_FF / 1000:g}p"})
    keep, reject, residue_margin = margin.margins(pair["residue_keep_mv"], pair["residue_reject_mv"],
                                                  pair["trip_keep_mv"], pair["trip_reject_mv"],
                                                  pair["decisions_right"] > 0.5)
    parameters = fit(bits, segments, pair, vref)
    model.write_parameters(folder / "parameters.txt", parameters)

    # Convert on transistors, then in the model at the same capacitance
    run, units = run_conversion(folder, lines, point, pressure)
    sensor_ff = units * run["unit"] * 1e15
    print(f"running the model at {sensor_ff:.2f} fF", flush=True)
    model_code, = model.convert(parameters, [sensor_ff], folder / "model")

    # Report
    unit_ff = run["unit"] * 1e15
    loop = loop_gain(pair, PAIR_VREF * vref)
    print(f"margin_keep_mv = {keep:.4f}")
    print(f"margin_reject_mv = {reject:.4f}")
    print(f"residue_margin_mv = {residue_margin:.4f}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"unit_ff = {unit_ff:.5g}")
    print(f"loop_gain = {loop:.4g}")
    print(f"gain_db = {20 * np.log10(parameters['gain']):.2f}")
    print(f"shift_lsb = {parameters['shift'] / (1e3 * PAIR_VREF * vref * unit_ff / pair['cf_ff'] * loop / (1 + loop)):.4f}")
    print(f"sensor_units = {units:.3f}")
    print(f"transistor_code = {run['code']}")
    print(f"model_code = {model_code}")
    ideal = min(max(units, 0.0), post.FULL_SCALE)
    print(f"sensor_code_error_lsb = {abs(run['code'] - ideal):.4f}")
    print(f"code_diff_lsb = {abs(model_code - run['code'])}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
