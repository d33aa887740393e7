"""Reading converted codes from the transient of a whole-circuit bench."""

import numpy as np
import pytest

from hescap import conversions, post
from hescap.measure import MeasureError

PERIOD = 10e-6
FIRST = 30e-6
DVDD = 1.2


def write_run(folder, conversions_list, steps=11, level=None, dvdd=DVDD, unit_ff=10.05):
    """A run of back-to-back conversions: each entry is (point, code, condition)."""
    time = np.arange(0, FIRST + (steps * len(conversions_list) + 2) * PERIOD, 0.2e-6)
    clk = np.where((time % PERIOD) < PERIOD / 2, dvdd, 0.0)
    done = np.zeros_like(time)
    bits = np.zeros((10, time.size))
    units = np.zeros_like(time)
    condition = np.zeros_like(time)
    for k, (point, code, setting) in enumerate(conversions_list):
        start = FIRST + steps * PERIOD * k
        end = start + (steps - 1) * PERIOD
        inside = (time >= start - PERIOD) & (time < end + 0.5 * PERIOD)
        units[inside] = point
        condition[inside] = setting
        high = (time >= end) & (time < end + PERIOD)
        done[high] = dvdd
        coarse, fine = (7, code - 812) if code >= 812 else divmod(code, 116)
        word = [(coarse >> 2) & 1, (coarse >> 1) & 1, coarse & 1] + [(fine >> b) & 1 for b in range(6, -1, -1)]
        for row, bit in enumerate(word):
            bits[row, time >= end] = dvdd * bit
    if level is not None:
        bits[-1, :] = level
    columns = [clk, np.full_like(time, dvdd), done, *bits, units, np.full_like(time, unit_ff), condition]
    table = []
    for column in columns:
        table += [time, column]
    np.savetxt(folder / "conversions.txt", np.array(table).T)


def test_codes_points_and_unit_are_read(tmp_path):
    write_run(tmp_path, [(300.05, 300, 0), (463.95, 464, 0)])
    runs = conversions.read_run(tmp_path, 2)
    assert [(run["coarse"], run["fine"], run["code"]) for run in runs] == [(2, 68, 300), (4, 0, 464)]
    assert [run["point"] for run in runs] == pytest.approx([300.05, 463.95])
    assert runs[0]["unit"] == pytest.approx(10.05e-15)
    assert runs[1]["done_us"] == pytest.approx((FIRST + 21 * PERIOD) * 1e6, abs=0.3)


def test_code_error_of_a_shifted_converter(tmp_path, capsys):
    write_run(tmp_path, [(115.95, 116, 0), (116.05, 117, 0)])
    post.code_error(tmp_path, 2)
    assert "code_error_lsb = 0.9500" in capsys.readouterr().out


def test_past_the_span_full_scale_is_right(tmp_path, capsys):
    write_run(tmp_path, [(950, 939, 0)])
    post.code_error(tmp_path, 1)
    assert "code_error_lsb = 0.0000" in capsys.readouterr().out


def test_sensor_code_against_its_capacitance(tmp_path, capsys):
    write_run(tmp_path, [(0, 379, 378.62)])
    post.sensor_code(tmp_path, 1)
    out = capsys.readouterr().out
    assert "code = 379" in out and "code_error_lsb = 0.3800" in out
    write_run(tmp_path, [(0, 377, 378.62)])
    post.sensor_code(tmp_path, 1)
    assert "code_error_lsb = 1.6200" in capsys.readouterr().out


def test_a_wrapped_code_fails_the_row(tmp_path, capsys):
    write_run(tmp_path, [(950, 10, 0)])
    post.code_error(tmp_path, 1)
    assert "code_error_lsb = 929.0000" in capsys.readouterr().out


def test_a_missing_conversion_fails(tmp_path):
    write_run(tmp_path, [(300.05, 300, 0), (463.95, 464, 0)])
    with pytest.raises(MeasureError, match="DONE rose 2 times"):
        conversions.read_run(tmp_path, 3)


def test_logic_that_steps_twice_a_period_fails(tmp_path):
    write_run(tmp_path, [(300.05, 300, 0), (463.95, 464, 0)], steps=6)
    with pytest.raises(MeasureError, match="periods apart"):
        conversions.read_run(tmp_path, 2)


def test_an_undecided_output_fails(tmp_path):
    write_run(tmp_path, [(300.05, 300, 0)], level=0.6)
    with pytest.raises(MeasureError, match="stands at"):
        conversions.read_run(tmp_path, 1)


def test_a_wrong_unit_fails(tmp_path):
    write_run(tmp_path, [(300.05, 300, 0)], unit_ff=0.0)
    with pytest.raises(MeasureError, match="fine unit"):
        conversions.read_run(tmp_path, 1)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        conversions.read_run(tmp_path, 1)
    (tmp_path / "conversions.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(MeasureError):
        conversions.read_run(tmp_path, 1)
