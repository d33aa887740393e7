"""Real-number model of the converter, run in Icarus."""

import argparse
import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np

from .measure import COARSE_STEP, FINE_UNITS, MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "hescap_sar.sv", ROOT / "rtl" / "hescap_model.sv",
           ROOT / "sim" / "hescap_model_run.sv")
BINARY = "hescap_model.vvp"
NAMES = ("vref", *(f"fine{i}" for i in range(7)), *(f"segment{k}" for k in range(7)),
         "half", "cf", "stray_vg", "parasitic", "gain", "shift")
FULL_SCALE = 7 * COARSE_STEP + 127

# The runner prints its capacitance with six decimals
PRINTED_TOLERANCE_FF = 2e-6


def nominal_parameters(unit_ff=10.0):
    """The design values, capacitances in fF."""
    parameters = {"vref": 1.0}
    parameters.update({f"fine{i}": 2 ** i * unit_ff for i in range(7)})
    parameters.update({f"segment{k}": COARSE_STEP * unit_ff for k in range(7)})
    parameters.update({"half": unit_ff / 2, "cf": 16 * unit_ff, "stray_vg": 10000.0,
                       "parasitic": 0.0, "gain": 10 ** (80 / 20), "shift": 0.0})
    return parameters


def _checked(parameters):
    unknown = [name for name in parameters if name not in NAMES]
    missing = [name for name in NAMES if name not in parameters]
    if unknown or missing:
        raise MeasureError(f"parameters: unknown {unknown}, missing {missing}")
    values = {}
    for name in NAMES:
        try:
            values[name] = float(parameters[name])
        except (TypeError, ValueError):
            raise MeasureError(f"parameter {name} is {parameters[name]!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"parameter {name} is {values[name]}")
    for name in ("vref", "cf", "gain"):
        if not values[name] > 0:
            raise MeasureError(f"parameter {name} must be positive, not {values[name]}")
    return values


def write_parameters(path, parameters):
    values = _checked(parameters)
    lines = [f"{name} {values[name]!r}" for name in NAMES]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """A parameter file as the model reads it: one name and value a line, # starts a comment."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    parameters = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path} line {number}: expected a name and a number, read {line!r}")
        name, value = words
        if name not in NAMES:
            raise MeasureError(f"{path} line {number}: unknown parameter {name}")
        if name in parameters:
            raise MeasureError(f"{path} line {number}: {name} is given twice")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path} line {number}: {value!r} is not a number") from None
    try:
        return _checked(parameters)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def unit_ff(parameters):
    """The fine unit, the fine array's switched capacitance over 127."""
    return sum(parameters[f"fine{i}"] for i in range(7)) / FINE_UNITS


def compile_model(folder):
    """The model's simulation binary in the folder, compiled when missing or older than a source."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / BINARY
    if binary.exists() and all(binary.stat().st_mtime >= source.stat().st_mtime for source in SOURCES):
        return binary
    if shutil.which("iverilog") is None:
        raise MeasureError("iverilog is not installed")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "hescap_model_run",
                           *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode != 0:
        binary.unlink(missing_ok=True)
        raise MeasureError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return binary


def read_codes(text, sensors_ff):
    """The code of each conversion that the runner printed, in order."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "code":
            continue
        try:
            if len(words) != 5:
                raise ValueError
            rows.append((float(words[1]), *(int(word) for word in words[2:])))
        except ValueError:
            raise MeasureError(f"cannot read the model's line {line!r}") from None
    if len(rows) != len(sensors_ff):
        raise MeasureError(f"the model printed {len(rows)} codes for {len(sensors_ff)} sensors")

    codes = np.empty(len(rows), dtype=int)
    for index, ((csens, coarse, fine, code), sensor) in enumerate(zip(rows, sensors_ff)):
        if abs(csens - sensor) > PRINTED_TOLERANCE_FF:
            raise MeasureError(f"conversion {index} is of {csens} fF, expected {sensor} fF")
        if not (0 <= coarse <= 7 and 0 <= fine <= 127 and code == COARSE_STEP * coarse + fine):
            raise MeasureError(f"conversion {index} gives COARSE {coarse}, FINE {fine} and code {code}")
        codes[index] = code
    return codes


def convert(parameters, sensors_ff, folder):
    """The code of each sensor capacitance (fF), converted back to back by the model."""
    sensors = np.asarray(sensors_ff, dtype=float).ravel()
    if sensors.size == 0 or not np.all(np.isfinite(sensors)):
        raise MeasureError("the sensors must be a non-empty list of finite capacitances")
    folder = pathlib.Path(folder)
    binary = compile_model(folder)
    write_parameters(folder / "parameters.txt", parameters)
    (folder / "sensors.txt").write_text("".join(f"{float(value)!r}\n" for value in sensors))

    if shutil.which("vvp") is None:
        raise MeasureError("vvp is not installed")
    done = subprocess.run(["vvp", "-n", binary.name, "+parameters=parameters.txt", "+sensors=sensors.txt"],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"the model exited with {done.returncode}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return read_codes(done.stdout, sensors)


def record(name, run, write_csv, argv=None):
    """Run a record of the model from a parameter file and write NAME.csv, or None when it fails."""
    parser = argparse.ArgumentParser(prog=f"python3 -m hescap.{name}")
    parser.add_argument("parameters", help="parameter file of the model")
    parser.add_argument("--out", default=str(ROOT / "build" / "model"), help=f"folder of {name}.csv")
    arguments = parser.parse_args(argv)

    out = pathlib.Path(arguments.out)
    try:
        result = run(read_parameters(arguments.parameters), out / name)
        write_csv(out / f"{name}.csv", result)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return None
    print(f"wrote {out / name}.csv")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hescap.model")
    parser.add_argument("--nominal", metavar="FILE", help="write the design values to FILE")
    parser.add_argument("--parameters", metavar="FILE", help="convert with the parameters of FILE")
    parser.add_argument("sensors", nargs="*", type=float, metavar="CSENS_FF")
    arguments = parser.parse_args(argv)
    if not arguments.nominal and not arguments.parameters:
        parser.error("give --nominal FILE or --parameters FILE")

    try:
        if arguments.nominal:
            pathlib.Path(arguments.nominal).parent.mkdir(parents=True, exist_ok=True)
            write_parameters(arguments.nominal, nominal_parameters())
            print(f"wrote {arguments.nominal}")
        if arguments.parameters:
            parameters = read_parameters(arguments.parameters)
            codes = convert(parameters, arguments.sensors, ROOT / "build" / "model" / "convert")
            for sensor, code in zip(arguments.sensors, codes):
                print(f"{sensor:g} fF gives code {code}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
