"""Transfer of the real-number model with the bit weights of one corner."""

import os
import pathlib
import sys

from . import agreement, model, transfer
from .measure import MeasureError


def parameters_from(bits, segments, vref):
    """Model parameters with the measured weights, and the design values where no code depends on them.

    The half unit, CF, the OTA's gain and the threshold shift move every transition alike, so the
    DNL and the endpoint INL do not depend on them.
    """
    parameters = model.nominal_parameters()
    parameters.update({f"fine{k}": charge / vref * 1e15 for k, charge in enumerate(bits)})
    parameters.update({f"segment{k}": charge / vref * 1e15 for k, charge in enumerate(segments)})
    unit = model.unit_ff(parameters)
    parameters.update({"vref": vref, "half": unit / 2, "cf": 16 * unit})
    return parameters


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vref = float(os.environ["SIGNOFF_VREF"])

    # Measure the bit charges through the drivers
    bits, segments = agreement.bit_charges(folder, agreement.preamble())
    parameters = parameters_from(bits, segments, vref)
    model.write_parameters(folder / "parameters.txt", parameters)

    # Find every transition of the model
    result = transfer.transfer(parameters, folder / "model")
    transfer.write_csv(folder / "transfer.csv", result)
    print(f"unit_ff = {model.unit_ff(parameters):.5g}")
    print(f"worst DNL {result['dnl_worst']:+.4f} LSB at code {result['dnl_code']}, "
          f"worst INL {result['inl_worst']:+.4f} LSB at code {result['inl_code']}")
    print(f"dnl_lsb = {result['dnl_lsb']:.4f}")
    print(f"inl_lsb = {result['inl_lsb']:.4f}")
    print(f"missing_codes = {len(result['missing_codes'])}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
