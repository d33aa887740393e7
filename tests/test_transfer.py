"""Transfer curve, DNL and INL of the model."""

import numpy as np
import pytest

from hescap import model, transfer
from hescap.measure import MeasureError


def test_linearity_of_an_ideal_curve():
    result = transfer.linearity(np.arange(939) * 10.0 + 5.0)
    assert result["lsb_ff"] == pytest.approx(10.0)
    assert np.allclose(result["dnl"], 0.0) and np.allclose(result["inl"], 0.0)


def test_linearity_takes_the_worst_in_both_orders():
    first = transfer.linearity([0.0, 13.0, 19.0, 30.0])
    assert np.allclose(first["dnl"], [0.3, -0.4, 0.1])
    assert np.allclose(first["inl"], [0.0, 0.3, -0.1, 0.0])
    assert (first["dnl_worst"], first["dnl_code"]) == (pytest.approx(-0.4), 2)
    assert (first["inl_worst"], first["inl_code"]) == (pytest.approx(0.3), 2)

    second = transfer.linearity([0.0, 6.0, 19.0, 30.0])
    assert (second["dnl_worst"], second["dnl_code"]) == (pytest.approx(-0.4), 1)
    assert (second["inl_worst"], second["inl_code"]) == (pytest.approx(-0.4), 2)

    third = transfer.linearity([0.0, 14.0, 21.0, 30.0])
    assert third["dnl_worst"] == pytest.approx(0.4)


def test_linearity_refuses_a_short_or_falling_curve():
    with pytest.raises(MeasureError):
        transfer.linearity([5.0, 15.0])
    with pytest.raises(MeasureError):
        transfer.linearity([30.0, 20.0, 10.0])


def test_brackets_of_a_sweep():
    sensors = np.arange(6.0)
    low, high = transfer.brackets(sensors, np.array([0, 0, 1, 3, 3, 4]), np.array([1, 2, 3, 4]))
    assert list(low) == [1.0, 2.0, 2.0, 4.0] and list(high) == [2.0, 3.0, 3.0, 5.0]
    with pytest.raises(MeasureError):
        transfer.brackets(sensors, np.array([0, 0, 1, 1, 2, 2]), np.array([1, 2, 3]))


def test_a_short_msb_gives_missing_codes(tmp_path):
    parameters = model.nominal_parameters()
    parameters["fine6"] = 630.0
    result = transfer.transfer(parameters, tmp_path)

    # Fine code 64 weighs what 63 does, so 63 is never reached under any coarse step
    assert result["missing_codes"] == [116 * coarse + 63 for coarse in range(8)]
    transitions = result["transitions_ff"]
    tolerance = 2 * transfer.RESOLUTION * model.unit_ff(parameters)
    assert transitions[[0, 62, 63, 64]] == pytest.approx([5.0, 625.0, 625.0, 635.0], abs=tolerance)
    assert transitions[[121, 122, 938]] == pytest.approx([1205.0, 1225.0, 9375.0], abs=tolerance)

    # Code 122 is reached under coarse steps 0 and 1, so it is two units wide
    lsb = (9375.0 - 5.0) / 938
    assert result["lsb_ff"] == pytest.approx(lsb, abs=1e-4)
    assert (result["dnl_worst"], result["dnl_code"]) == (pytest.approx(20.0 / lsb - 1, abs=0.005), 122)
    assert result["dnl_lsb"] == pytest.approx(20.0 / lsb - 1, abs=0.005)
    assert result["drops_ff"] == []


def test_a_curve_that_ends_short_fails(tmp_path):
    parameters = model.nominal_parameters()
    parameters["shift"] = -2000.0
    with pytest.raises(MeasureError, match="sweep runs"):
        transfer.transfer(parameters, tmp_path)
