"""Pressure read through the model over temperature."""

import pathlib
import sys

import numpy as np

from . import model
from .measure import MeasureError, worst_magnitude


# Bench sensor, as in the sensor deck of the benches
BASE_PF = 0.5
SENSITIVITY_PF = 1.25
BOW_PF = 0.025 * 7.5
BASE_TC = -59e-6
PRESSURE_TC = -222e-6
SPAN_BAR = 6.0

# The benches set no tnom, so ngspice applies tc1 about its default of 27 C
NOMINAL_C = 27.0

TEMPERATURES_C = (-40.0, -20.0, 0.0, 27.0, 50.0, 85.0)
PRESSURES_BAR = (0.0, 1.0, 2.5, 4.0, 6.0)


def sensor_pf(pressure, temperature):
    """Sensor capacitance (pF) at a pressure (bar) and temperature (C)."""
    pressure = np.asarray(pressure, dtype=float)
    delta = np.asarray(temperature, dtype=float) - NOMINAL_C
    pressure_part = SENSITIVITY_PF * pressure + BOW_PF * 4 * (pressure / SPAN_BAR) * (1 - pressure / SPAN_BAR)
    return BASE_PF * (1 + BASE_TC * delta) + pressure_part * (1 + PRESSURE_TC * delta)


def pressure_bar(capacitance, temperature):
    """The pressure (bar) at which the sensor has this capacitance (pF), the root inside the span."""
    capacitance = np.asarray(capacitance, dtype=float)
    delta = np.asarray(temperature, dtype=float) - NOMINAL_C

    # Solve linear * P - square * P**2 = part for the pressure part of the sensor
    part = (capacitance - BASE_PF * (1 + BASE_TC * delta)) / (1 + PRESSURE_TC * delta)
    linear = SENSITIVITY_PF + 4 * BOW_PF / SPAN_BAR
    square = 4 * BOW_PF / SPAN_BAR ** 2
    discriminant = linear ** 2 - 4 * square * part
    if np.any(discriminant < 0):
        raise MeasureError("a capacitance lies above the top of the sensor's parabola")
    return 2 * part / (linear + np.sqrt(discriminant))


def temperature_read(parameters, folder, log=print):
    """Each pressure and temperature converted by the model and read back, with its errors."""
    temperature, pressure = (grid.ravel() for grid in np.meshgrid(TEMPERATURES_C, PRESSURES_BAR, indexing="ij"))
    sensor_ff = sensor_pf(pressure, temperature) * 1e3
    log(f"converting {len(sensor_ff)} points, {min(TEMPERATURES_C):g} to {max(TEMPERATURES_C):g} C")
    codes = model.convert(parameters, sensor_ff, folder)

    read_pf = codes * model.unit_ff(parameters) * 1e-3
    compensated = pressure_bar(read_pf, temperature)
    uncompensated = pressure_bar(read_pf, NOMINAL_C)
    rows = np.column_stack([temperature, pressure, sensor_ff, codes, compensated, compensated - pressure,
                            uncompensated, uncompensated - pressure])
    error = worst_magnitude(rows[:, 5], "error")
    uncompensated_error = worst_magnitude(rows[:, 7], "uncompensated error")
    return {"rows": rows, "error_bar": abs(error), "error_percent": abs(error) / SPAN_BAR * 100,
            "uncompensated_bar": abs(uncompensated_error),
            "uncompensated_percent": abs(uncompensated_error) / SPAN_BAR * 100}


def write_csv(path, result):
    header = ("temperature_c,pressure_bar,sensor_ff,code,read_bar,error_bar,"
              "read_at_27c_bar,error_at_27c_bar")
    lines = [header]
    for row in result["rows"]:
        lines.append(f"{row[0]:g},{row[1]:g},{row[2]:.4f},{int(row[3])},"
                     + ",".join(f"{value:.5f}" for value in row[4:]))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    result = model.record("temperature", temperature_read, write_csv, argv)
    if result is None:
        return 1

    for temperature in TEMPERATURES_C:
        rows = result["rows"][result["rows"][:, 0] == temperature]
        print(f"{temperature:5g} C: worst error {worst_magnitude(rows[:, 5]):+.4f} bar, "
              f"{worst_magnitude(rows[:, 7]):+.4f} bar read at 27 C")
    print(f"pressure_error_bar = {result['error_bar']:.4f}")
    print(f"pressure_error_percent = {result['error_percent']:.3f}")
    print(f"uncompensated_error_bar = {result['uncompensated_bar']:.4f}")
    print(f"uncompensated_error_percent = {result['uncompensated_percent']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
