"""Residue margin less the comparator's trip point."""

import pytest

from hescap import margin
from hescap.measure import MeasureError

NETLIST = """* fine_array, extracted
.subckt fine_array VG B0 B1 B2 B3 B4 B5 B6 VSS
Cw0 B0 B1 4.2e-15
Cw6 B0 VG 3.55e-16
Cw7 VG B0 1.0e-17
X129 VG B0 cap_cmim w=2.53e-06 l=2.53e-06
X12 VG B1 cap_cmim w=2.53e-06 l=2.53e-06
.ends fine_array
.subckt other VG B0
X1 VG B0 cap_cmim w=1e-6 l=1e-6
.ends other
"""


def test_bit_devices_of_the_extracted_array():
    devices = margin.bit_devices(NETLIST)
    assert devices == ["c.xfront.xpca.xfine.cw6", "c.xfront.xpca.xfine.cw7", "c.xfront.xpca.xfine.x129.c1"]


def test_an_array_without_the_bit_fails():
    with pytest.raises(MeasureError):
        margin.bit_devices(NETLIST.replace("X129 VG B0", "X129 VG B2"))
    with pytest.raises(MeasureError):
        margin.bit_devices(NETLIST.replace("Cw6 B0 VG", "R6 B0 VG"))


def test_margins_count_the_trip_point_in_the_residue_units():
    # A trip point of +4 mV in OUTN - OUTP takes 2 mV from the keep side and gives it to the reject side
    keep, reject, figure = margin.margins(25.0, 31.0, 4.0, 4.0, True)
    assert (keep, reject, figure) == pytest.approx((23.0, 33.0, 23.0))
    keep, reject, figure = margin.margins(31.0, 25.0, -4.0, -4.0, True)
    assert (keep, reject, figure) == pytest.approx((33.0, 23.0, 23.0))


def test_a_wrong_decision_is_a_negative_margin():
    assert margin.margins(25.0, 31.0, 0.0, 0.0, False)[2] == pytest.approx(-25.0)


def test_a_search_at_its_end_fails():
    with pytest.raises(MeasureError):
        margin.margins(25.0, 31.0, 63.94, 0.0, True)


def test_figures_are_read_once_and_must_all_be_there():
    log = "Circuit: x\nresidue_keep_mv = 2.5e+01\ncm_keep = 0.9\n"
    assert margin.figures(log, ["residue_keep_mv", "cm_keep"]) == {"residue_keep_mv": 25.0, "cm_keep": 0.9}
    with pytest.raises(MeasureError):
        margin.figures(log, ["residue_keep_mv", "cm_reject"])
    with pytest.raises(MeasureError):
        margin.figures(log + "cm_keep = 0.8\n", ["cm_keep"])
    with pytest.raises(MeasureError):
        margin.figures("cm_keep = nan-ish\n", ["cm_keep"])


def test_inline_leaves_out_the_cells(tmp_path):
    cells = tmp_path / "build" / "xschem"
    cells.mkdir(parents=True)
    (cells / "comparator.spice").write_text(".subckt comparator\n.ends\n")
    (tmp_path / "part.sp").write_text("rpart a b 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include part.sp\n.include build/xschem/comparator.spice\n.end\n")
    text = margin.inline(deck, skip=cells)
    assert "rpart a b 1k" in text and "subckt" not in text
    deck.write_text("title\n.include missing.sp\n")
    with pytest.raises(MeasureError):
        margin.inline(deck, skip=cells)
