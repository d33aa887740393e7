"""Pressure read through the model over temperature."""

import numpy as np
import pytest

from hescap import model, temperature
from hescap.measure import MeasureError


def test_sensor_at_known_points():
    assert temperature.sensor_pf(0.0, 27.0) == pytest.approx(0.5)
    assert temperature.sensor_pf(6.0, 27.0) == pytest.approx(8.0)
    assert temperature.sensor_pf(3.0, 27.0) == pytest.approx(0.5 + 3.75 + 0.1875)
    assert temperature.sensor_pf(6.0, 85.0) == pytest.approx(0.5 * (1 - 59e-6 * 58) + 7.5 * (1 - 222e-6 * 58))
    assert temperature.sensor_pf(0.0, -40.0) == pytest.approx(0.5 * (1 + 59e-6 * 67))


def test_pressure_read_back():
    pressures = np.linspace(0, 6, 13)
    for celsius in (-40.0, 27.0, 85.0):
        assert temperature.pressure_bar(temperature.sensor_pf(pressures, celsius), celsius) == \
            pytest.approx(pressures, abs=1e-12)
    with pytest.raises(MeasureError):
        temperature.pressure_bar(40.0, 27.0)


def test_nominal_read_is_within_half_a_unit(tmp_path):
    result = temperature.temperature_read(model.nominal_parameters(), tmp_path)
    rows = result["rows"]
    assert rows.shape == (30, 8)

    # Half a unit over the smallest slope of the sensor, at 6 bar and 85 C
    slope_pf = (1.25 + 0.125 - 2 * 0.0208333 * 6) * (1 - 222e-6 * 58)
    assert result["error_bar"] <= 0.005 / slope_pf
    assert np.all(rows[:, 3] == np.round(rows[:, 2] / 10.0))

    # Read with the 27 C sensor, 6 bar seems 98.3 fF low at 85 C and 113.5 fF high at -40 C
    hot = rows[(rows[:, 0] == 85.0) & (rows[:, 1] == 6.0)][0]
    cold = rows[(rows[:, 0] == -40.0) & (rows[:, 1] == 6.0)][0]
    assert hot[7] == pytest.approx(-0.0983 / 1.125, abs=0.005)
    assert cold[7] == pytest.approx(0.1135 / 1.125, abs=0.005)
    assert result["uncompensated_bar"] == abs(cold[7])
