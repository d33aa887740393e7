"""Reading converted codes from bench files."""

import numpy as np
import pytest

from hescap import conversions, post
from hescap.measure import MeasureError

UNIT = 10e-15


def write_conversion(path, point, code, dvdd=1.2, done=1.2, level=None):
    coarse, fine = divmod(code, 116) if code < 812 else (7, code - 812)
    bits = [(coarse >> 2) & 1, (coarse >> 1) & 1, coarse & 1] + [(fine >> k) & 1 for k in range(6, -1, -1)]
    values = [point, UNIT, point * UNIT, dvdd, done] + [dvdd * bit for bit in bits]
    if level is not None:
        values[-1] = level
    row = []
    for value in values:
        row += [0.0, value]
    np.savetxt(path, [row, row])


def test_code_is_read_from_the_pins(tmp_path):
    write_conversion(tmp_path / "conversion_0.txt", 300.05, 300)
    run = conversions.read_all(tmp_path)[0]
    assert (run["coarse"], run["fine"], run["code"]) == (2, 68, 300)


def test_code_error_of_a_shifted_converter(tmp_path, capsys):
    write_conversion(tmp_path / "conversion_0.txt", 115.95, 116)
    write_conversion(tmp_path / "conversion_1.txt", 116.05, 117)
    post.code_error(tmp_path)
    assert "code_error_lsb = 0.9500" in capsys.readouterr().out


def test_past_the_span_full_scale_is_right(tmp_path, capsys):
    write_conversion(tmp_path / "conversion_0.txt", 950, 939)
    post.code_error(tmp_path)
    assert "code_error_lsb = 0.0000" in capsys.readouterr().out


def test_a_wrapped_code_fails_the_row(tmp_path, capsys):
    write_conversion(tmp_path / "conversion_0.txt", 950, 10)
    post.code_error(tmp_path)
    assert "code_error_lsb = 929.0000" in capsys.readouterr().out


def test_an_undecided_output_fails(tmp_path):
    write_conversion(tmp_path / "conversion_0.txt", 300.05, 300, level=0.6)
    with pytest.raises(MeasureError):
        conversions.read_all(tmp_path)


def test_missing_done_fails(tmp_path):
    write_conversion(tmp_path / "conversion_0.txt", 300.05, 300, done=0.0)
    with pytest.raises(MeasureError):
        conversions.read_all(tmp_path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        conversions.read_all(tmp_path)
    (tmp_path / "conversion_0.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(MeasureError):
        conversions.read_all(tmp_path)


def test_a_gap_in_the_numbering_fails(tmp_path):
    write_conversion(tmp_path / "conversion_0.txt", 1.05, 1)
    write_conversion(tmp_path / "conversion_2.txt", 116.05, 116)
    with pytest.raises(MeasureError):
        conversions.read_all(tmp_path)


def test_code_shift_in_both_orders(tmp_path, capsys):
    write_conversion(tmp_path / "low_0.txt", 300, 300)
    write_conversion(tmp_path / "high_0.txt", 300, 302)
    post.code_shift(tmp_path, "low", ["high"])
    assert "code_shift_lsb = 2.0000" in capsys.readouterr().out
    post.code_shift(tmp_path, "high", ["low"])
    assert "code_shift_lsb = 2.0000" in capsys.readouterr().out
