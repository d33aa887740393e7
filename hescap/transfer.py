"""Transfer curve of the model, its DNL and INL."""

import pathlib
import sys

import numpy as np

from . import model
from .measure import MeasureError, worst_magnitude

SWEEP_STEP = 0.5
SPLITS = 2
ROUNDS = 8
RESOLUTION = SWEEP_STEP / SPLITS ** ROUNDS


def brackets(sensors, codes, wanted):
    """For each wanted code, the last sensor below it and the first at or above it."""
    reached = np.maximum.accumulate(codes)
    above = np.searchsorted(reached, wanted, side="left")
    if np.any(above == 0) or np.any(above == len(codes)):
        raise MeasureError("the sweep does not hold every transition")
    return sensors[above - 1], sensors[above]


def transitions_ff(parameters, folder, log=print):
    """The lowest Csens (fF) that gives each code from 1 to full scale, and the drops of the sweep."""
    unit = model.unit_ff(parameters)
    top = sum(parameters[f"fine{i}"] + parameters[f"segment{i}"] for i in range(7))
    codes_wanted = np.arange(1, model.FULL_SCALE + 1)

    # Sweep past both ends of the span
    # The grid starts a third of a step off the unit, so that no ideal transition lies on a point.
    sensors = np.arange(-(5 + SWEEP_STEP / 3) * unit, top + 10 * unit, SWEEP_STEP * unit)
    beyond = np.array([1.5, 3.0]) * top
    log(f"sweep: {len(sensors) + len(beyond)} conversions of {sensors[0]:.1f} to {beyond[-1]:.1f} fF")
    codes = model.convert(parameters, np.concatenate([sensors, beyond]), folder)
    codes, codes_beyond = codes[:len(sensors)], codes[len(sensors):]
    if codes[0] != 0 or codes[-1] != model.FULL_SCALE:
        raise MeasureError(f"the sweep runs from code {codes[0]} to {codes[-1]}, "
                           f"not from 0 to {model.FULL_SCALE}")
    drops = [float(sensors[i + 1]) for i in np.flatnonzero(np.diff(codes) < 0)]
    drops += [float(value) for value, code in zip(beyond, codes_beyond) if code != model.FULL_SCALE]
    low, high = brackets(sensors, codes, codes_wanted)

    # Narrow each bracket, all transitions in one run a round
    for round_number in range(1, ROUNDS + 1):
        fractions = np.arange(1, SPLITS) / SPLITS
        inner = low[:, None] + (high - low)[:, None] * fractions[None, :]
        log(f"round {round_number}: {inner.size} conversions")
        inner_codes = model.convert(parameters, inner.ravel(), folder).reshape(inner.shape)
        grid = np.column_stack([low, inner, high])
        below = np.column_stack([np.zeros(len(low), dtype=bool), inner_codes < codes_wanted[:, None],
                                 np.zeros(len(low), dtype=bool)])
        first = np.argmax(~below[:, 1:], axis=1) + 1
        rows = np.arange(len(low))
        low, high = grid[rows, first - 1], grid[rows, first]

    return (low + high) / 2, drops


def linearity(transitions):
    """Endpoint DNL and INL (LSB) of transitions 1 to full scale, given in fF."""
    transitions = np.asarray(transitions, dtype=float)
    if transitions.ndim != 1 or transitions.size < 3:
        raise MeasureError("linearity needs at least three transitions")
    lsb = (transitions[-1] - transitions[0]) / (transitions.size - 1)
    if not lsb > 0:
        raise MeasureError("the last transition does not lie above the first")
    widths = np.diff(transitions)
    dnl = widths / lsb - 1
    inl = (transitions - transitions[0]) / lsb - np.arange(transitions.size)
    return {"lsb_ff": float(lsb), "widths_ff": widths, "dnl": dnl, "inl": inl,
            "dnl_worst": worst_magnitude(dnl, "dnl"), "inl_worst": worst_magnitude(inl, "inl"),
            "dnl_code": int(np.argmax(np.abs(dnl))) + 1, "inl_code": int(np.argmax(np.abs(inl))) + 1}


def transfer(parameters, folder, log=print):
    """Transitions, DNL, INL and missing codes of the model with these parameters."""
    transitions, drops = transitions_ff(parameters, folder, log)
    result = linearity(transitions)
    result.update({"transitions_ff": transitions, "drops_ff": drops, "resolution_lsb": RESOLUTION,
                   "missing_codes": [int(code) for code in np.flatnonzero(
                       result["widths_ff"] < RESOLUTION * model.unit_ff(parameters)) + 1],
                   "dnl_lsb": abs(result["dnl_worst"]), "inl_lsb": abs(result["inl_worst"]),
                   "offset_lsb": float(transitions[0] / result["lsb_ff"] - 0.5)})
    return result


def write_csv(path, result):
    transitions = result["transitions_ff"]
    lines = ["code,transition_ff,width_ff,dnl_lsb,inl_lsb", "0,,,,"]
    for index, transition in enumerate(transitions):
        if index < len(result["dnl"]):
            width = f"{result['widths_ff'][index]:.5f},{result['dnl'][index]:.5f}"
        else:
            width = ","
        lines.append(f"{index + 1},{transition:.5f},{width},{result['inl'][index]:.5f}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    result = model.record("transfer", transfer, write_csv, argv)
    if result is None:
        return 1

    print(f"transitions found to {RESOLUTION:.4f} LSB")
    print(f"LSB {result['lsb_ff']:.4f} fF (endpoints), first transition {result['offset_lsb']:+.4f} LSB "
          "from half an LSB")
    print(f"worst DNL {result['dnl_worst']:+.4f} LSB at code {result['dnl_code']}, "
          f"worst INL {result['inl_worst']:+.4f} LSB at code {result['inl_code']}")
    print(f"missing codes: {' '.join(map(str, result['missing_codes'])) or 'none'}")
    print(f"code drops on the way up: {' '.join(f'{value:.2f}' for value in result['drops_ff']) or 'none'}")
    print(f"dnl_lsb = {result['dnl_lsb']:.4f}")
    print(f"inl_lsb = {result['inl_lsb']:.4f}")
    print(f"missing_codes = {len(result['missing_codes'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
