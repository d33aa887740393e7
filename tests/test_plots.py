"""Readers of the datasheet plots."""

import pytest

from hescap import plots
from hescap.measure import MeasureError

STRAY_LOG = """trial codes 938/939 at 0: residues   -60.70 and   +68.09 mV (kept, rejected), threshold 938.4713
trial codes 811/812 at 0: residues   -55.91 and   +64.72 mV (kept, rejected), threshold 811.4635
trial codes 811/812 at 20: residues   -49.65 and   +70.86 mV (kept, rejected), threshold 811.4120
trial codes 938/939 at 20: residues   -53.77 and   +69.93 mV (kept, rejected), threshold 938.4347
threshold 938/939: shift -0.0366 LSB
threshold 811/812: shift -0.0515 LSB
unit_ff = 10.359
code_shift_lsb = 0.0515
"""

TRANSFER_CSV = """code,transition_ff,width_ff,dnl_lsb,inl_lsb
0,,,,
1,5.00000,10.00000,0.00000,0.00000
2,15.00000,12.00000,0.20000,0.00000
3,27.00000,8.00000,-0.20000,0.20000
4,35.00000,,,0.00000
"""

TEMPERATURE_CSV = """temperature_c,pressure_bar,sensor_ff,code,read_bar,error_bar,read_at_27c_bar,error_at_27c_bar
-40,0,501.9765,50,-0.00142,-0.00142,0.00000,0.00000
-40,6,8113.5,811,6.001,0.001,6.098,0.098
27,0,500.0,50,0.0,0.0,0.0,0.0
27,6,8000.0,800,5.997,-0.003,5.997,-0.003
"""


def margin_run(folder, values, corner="tt"):
    """A margin folder with one command log a sample, each (keep, reject)."""
    for sample, (keep, reject) in enumerate(values, 1):
        run = folder / "margin" / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(
            f"margin: running front.sp\nresidue_keep_mv = 1\nmargin_keep_mv = {keep}\n"
            f"margin_reject_mv = {reject}\nresidue_margin_mv = {min(keep, reject)}\n")


def test_thresholds_of_a_known_log():
    run = plots.parse_threshold_log(STRAY_LOG)
    assert run["conditions"] == [0.0, 20.0]
    assert run["thresholds"][938] == {"first": 938.4713, "second": 938.4347, "shift_lsb": -0.0366}
    assert run["thresholds"][811]["shift_lsb"] == -0.0515
    assert run["code_shift_lsb"] == 0.0515


@pytest.mark.parametrize("old, new, message", [
    ("811.4635", "811.46x5", "line 2: cannot read"),
    ("code_shift_lsb = 0.0515\n", "", "no code_shift_lsb"),
    ("938/939 at 20", "938/939 at 10", "3 conditions"),
    ("shift -0.0366", "shift +0.0366", "not by the printed"),
    ("code_shift_lsb = 0.0515", "code_shift_lsb = 0.0366", "not the largest shift"),
    ("trial codes 938/939 at 20", "trial codes 937/938 at 20", "lacks a pair"),
    ("811/812: shift", "811/813: shift", "cannot read"),
])
def test_a_garbled_threshold_log_fails(old, new, message):
    with pytest.raises(MeasureError, match=message):
        plots.parse_threshold_log(STRAY_LOG.replace(old, new))


def test_a_missing_corner_fails(tmp_path):
    (tmp_path / "stray" / "tt").mkdir(parents=True)
    (tmp_path / "stray" / "tt" / "post.log").write_text(STRAY_LOG)
    assert plots.read_threshold_runs(tmp_path, "stray", ["tt"])["tt"]["code_shift_lsb"] == 0.0515
    with pytest.raises(MeasureError, match="ss_cold"):
        plots.read_threshold_runs(tmp_path, "stray", ["tt", "ss_cold"])


def test_transfer_of_a_known_file(tmp_path):
    path = tmp_path / "transfer.csv"
    path.write_text(TRANSFER_CSV)
    data = plots.read_transfer(path)
    assert list(data["code"]) == [1, 2, 3, 4]
    assert data["dnl_lsb"] == pytest.approx([0.0, 0.2, -0.2])
    assert data["inl_lsb"] == pytest.approx([0.0, 0.0, 0.2, 0.0])


def test_a_missing_transfer_fails(tmp_path):
    with pytest.raises(MeasureError, match="No such file"):
        plots.read_transfer(tmp_path / "transfer.csv")


@pytest.mark.parametrize("old, new, message", [
    ("-0.20000", "nan", "not finite"),
    ("3,27.00000", "5,27.00000", "expected 3"),
    ("dnl_lsb,", "dnl,", "header"),
    ("2,15.00000,12.00000,0.20000,", "2,15.00000,12.00000,", "columns"),
    ("4,35.00000,,", "4,35.00000,8.0,", "the last code holds a width"),
    ("3,27.00000", "3,2.70000", "do not rise"),
])
def test_a_garbled_transfer_fails(tmp_path, old, new, message):
    path = tmp_path / "transfer.csv"
    path.write_text(TRANSFER_CSV.replace(old, new))
    with pytest.raises(MeasureError, match=message):
        plots.read_transfer(path)


def test_temperature_grid_of_a_known_file(tmp_path):
    path = tmp_path / "temperature.csv"
    path.write_text(TEMPERATURE_CSV)
    grid = plots.read_temperature(path)
    assert list(grid["temperature_c"]) == [-40.0, 27.0]
    assert list(grid["pressure_bar"]) == [0.0, 6.0]
    assert grid["code"][0, 1] == 811
    assert grid["error_at_27c_bar"][:, 1] == pytest.approx([0.098, -0.003])


def test_a_temperature_grid_with_a_hole_fails(tmp_path):
    path = tmp_path / "temperature.csv"
    path.write_text(TEMPERATURE_CSV.rsplit("27,6", 1)[0])
    with pytest.raises(MeasureError, match="every pressure"):
        plots.read_temperature(path)
    path.write_text(TEMPERATURE_CSV.replace("27,6,", "27,0,"))
    with pytest.raises(MeasureError, match="twice"):
        plots.read_temperature(path)


def test_margins_of_known_samples(tmp_path):
    margin_run(tmp_path, [(10.0, 30.0), (25.0, 20.0), (30.0, 40.0)])
    margins = plots.read_margins(tmp_path, 3)
    assert list(margins["margin_keep_mv"]) == [10.0, 25.0, 30.0]
    assert list(margins["residue_margin_mv"]) == [10.0, 20.0, 30.0]
    assert plots.three_sigma_low(margins["residue_margin_mv"]) == pytest.approx(-10.0)


def test_a_missing_sample_or_figure_fails(tmp_path):
    margin_run(tmp_path, [(10.0, 30.0), (25.0, 20.0), (30.0, 40.0)])
    with pytest.raises(MeasureError, match="expected 1 to 4"):
        plots.read_margins(tmp_path, 4)
    log = tmp_path / "margin" / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("margin_reject_mv", "reject"))
    with pytest.raises(MeasureError, match="no margin_reject_mv"):
        plots.read_margins(tmp_path, 3)
    log.write_text("margin: stopped\n")
    with pytest.raises(MeasureError, match="no margin_keep_mv"):
        plots.read_margins(tmp_path, 3)


def test_the_command_fails_on_a_missing_run(tmp_path, capsys):
    assert plots.main(["--spec", str(tmp_path / "spec"), "--out", str(tmp_path)]) == 1
    assert "post.log" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
