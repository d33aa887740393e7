"""Model parameters fitted from the block runs."""

import pytest

from hescap import agreement, linearity, margin, model
from hescap.measure import MeasureError

CF = 160.0
BIT0 = 10.0


def pair(loop, offset_mv=0.0, trip_mv=0.0, vref=0.9):
    """A strobe pair of a loop gain and offset, its sensor at the threshold between two codes."""
    half_step = vref * BIT0 / CF * loop / (1 + loop) / 2 * 1e3
    return {"residue_keep_mv": half_step + offset_mv, "residue_reject_mv": half_step - offset_mv,
            "trip_keep_mv": trip_mv, "trip_reject_mv": trip_mv, "cf_ff": CF, "bit0_ff": BIT0,
            "csens_ff": 4640.0, "half_ff": 5.0}


def test_the_loop_gain_comes_back_from_the_residue_split():
    assert agreement.loop_gain(pair(50.0), 0.9) == pytest.approx(50.0)
    assert agreement.loop_gain(pair(12.0, offset_mv=3.0), 0.9) == pytest.approx(12.0)


def test_a_split_larger_than_the_charge_fails():
    with pytest.raises(MeasureError):
        agreement.loop_gain(pair(50.0), 0.45)
    with pytest.raises(MeasureError):
        agreement.loop_gain(pair(50.0), 2.0)


def test_the_shift_takes_the_offset_and_half_the_trip_point_with_their_signs():
    assert agreement.threshold_shift_mv(pair(50.0, offset_mv=2.0)) == pytest.approx(2.0)
    assert agreement.threshold_shift_mv(pair(50.0, offset_mv=-2.0)) == pytest.approx(-2.0)
    assert agreement.threshold_shift_mv(pair(50.0, trip_mv=4.0)) == pytest.approx(-2.0)


def test_the_fit_gives_the_weights_in_femtofarads_and_the_gain_of_the_loop():
    bits = [2.0**k * 10e-15 for k in range(7)]
    segments = [1.16e-12] * 7
    parameters = agreement.fit(bits, segments, pair(50.0, offset_mv=1.0), 1.0)
    assert parameters["fine6"] == pytest.approx(640.0)
    assert parameters["segment3"] == pytest.approx(1160.0)
    assert parameters["shift"] == pytest.approx(1.0)
    cvg = agreement.PAIR_STRAY_FF + 4640.0 + 1270.0 + 7 * 1160.0 + 5.0
    assert parameters["gain"] == pytest.approx(2 * 50.0 * (cvg + CF) / CF)
    assert parameters["stray_vg"] == agreement.STRAY_FF


def test_the_transfer_parameters_take_the_measured_weights():
    bits = [2.0**k * 10e-15 for k in range(7)]
    segments = [1.16e-12] * 6 + [1.15e-12]
    parameters = linearity.parameters_from(bits, segments, 1.0)
    assert model.unit_ff(parameters) == pytest.approx(10.0)
    assert parameters["segment6"] == pytest.approx(1150.0)
    assert parameters["half"] == pytest.approx(5.0)
    assert parameters["cf"] == pytest.approx(160.0)


def test_a_condition_line_is_set_and_an_unknown_name_fails():
    deck = "title\n.param vref_first=0.9 vref_second=0.9 stray=20p\nr1 a b 1\n"
    text = margin.set_conditions(deck, {"stray": "10000f"})
    assert ".param vref_first=0.9 vref_second=0.9 stray=10000f" in text
    with pytest.raises(MeasureError):
        margin.set_conditions(deck, {"stray_vg": "1p"})
    with pytest.raises(MeasureError):
        margin.set_conditions(deck + ".param vref_first=1\n", {"stray": "1p"})
