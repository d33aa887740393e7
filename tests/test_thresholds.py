"""Decision thresholds and their shift from the residues of a threshold bench."""

import pytest

from hescap import measure, post, thresholds
from hescap.measure import MeasureError

HEADER = "slot code units condition unit_ff dvdd residue keep"


def write_residues(folder, pairs, header=HEADER):
    """A run of pairs, each (lower code, condition, lower residue, upper residue)."""
    lines = [header]
    for k, (code, condition, low, high) in enumerate(pairs):
        lines.append(f"{2 * k} {code} {code} {condition} 10.05 1.2 {low} {1.2 if low < 0 else 0}")
        lines.append(f"{2 * k + 1} {code + 1} {code} {condition} 10.05 1.2 {high} {1.2 if high < 0 else 0}")
    (folder / "residues.txt").write_text("\n".join(lines) + "\n")


def test_threshold_between_two_codes():
    assert measure.threshold(938, -0.06, 0.06) == pytest.approx(938.5)
    assert measure.threshold(938, -0.03, 0.09) == pytest.approx(938.25)
    assert measure.threshold(811, -0.09, 0.03) == pytest.approx(811.75)


def test_residues_on_one_side_fail():
    with pytest.raises(MeasureError, match="left the pair"):
        measure.threshold(938, 0.01, 0.12)
    with pytest.raises(MeasureError, match="left the pair"):
        measure.threshold(938, -0.12, -0.01)
    # a swapped sign puts the kept code above zero
    with pytest.raises(MeasureError, match="left the pair"):
        measure.threshold(938, 0.06, -0.06)


def test_a_small_residue_step_fails():
    with pytest.raises(MeasureError, match="differ by only"):
        measure.threshold(938, -0.001, 0.001, least_step=0.05)


def test_shift_of_a_known_run(tmp_path, capsys):
    write_residues(tmp_path, [(938, 0, -0.06, 0.06), (811, 0, -0.05, 0.07),
                              (811, 20, -0.05, 0.05), (938, 20, -0.054, 0.066)])
    post.threshold_shift(tmp_path)
    out = capsys.readouterr().out
    assert "threshold 938/939: shift -0.0500 LSB" in out
    assert "threshold 811/812: shift +0.0833 LSB" in out
    assert "code_shift_lsb = 0.0833" in out


def test_shift_takes_the_largest_in_both_orders(tmp_path, capsys):
    write_residues(tmp_path, [(938, 0, -0.06, 0.06), (811, 0, -0.06, 0.06),
                              (811, 20, -0.03, 0.09), (938, 20, -0.09, 0.03)])
    assert thresholds.shifts(thresholds.read_pairs(tmp_path)) == pytest.approx({938: 0.25, 811: -0.25})
    write_residues(tmp_path, [(938, 0, -0.06, 0.06), (811, 0, -0.06, 0.06),
                              (811, 20, -0.048, 0.072), (938, 20, -0.084, 0.036)])
    post.threshold_shift(tmp_path)
    assert "code_shift_lsb = 0.2000" in capsys.readouterr().out
    write_residues(tmp_path, [(938, 0, -0.06, 0.06), (811, 0, -0.06, 0.06),
                              (811, 20, -0.084, 0.036), (938, 20, -0.048, 0.072)])
    post.threshold_shift(tmp_path)
    assert "code_shift_lsb = 0.2000" in capsys.readouterr().out


def test_a_threshold_that_leaves_its_pair_fails_the_run(tmp_path):
    write_residues(tmp_path, [(938, 0, -0.06, 0.06), (811, 0, -0.06, 0.06),
                              (811, 20, -0.06, 0.06), (938, 20, 0.02, 0.14)])
    with pytest.raises(MeasureError, match="left the pair"):
        post.threshold_shift(tmp_path)


def test_pairs_must_cover_both_conditions(tmp_path):
    write_residues(tmp_path, [(938, 0, -0.06, 0.06), (811, 0, -0.06, 0.06),
                              (811, 20, -0.06, 0.06), (938, 0, -0.06, 0.06)])
    with pytest.raises(MeasureError, match="one pair under each condition"):
        thresholds.shifts(thresholds.read_pairs(tmp_path))
    write_residues(tmp_path, [(938, 0, -0.06, 0.06), (811, 0, -0.06, 0.06)])
    with pytest.raises(MeasureError, match="1 conditions"):
        thresholds.shifts(thresholds.read_pairs(tmp_path))


def test_codes_that_are_not_adjacent_fail(tmp_path):
    write_residues(tmp_path, [(938, 0, -0.06, 0.06), (811, 0, -0.06, 0.06)])
    text = (tmp_path / "residues.txt").read_text().replace("\n1 939 ", "\n1 940 ")
    (tmp_path / "residues.txt").write_text(text)
    with pytest.raises(MeasureError, match="not two adjacent codes"):
        thresholds.read_pairs(tmp_path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        thresholds.read_pairs(tmp_path)
    write_residues(tmp_path, [(938, 0, -0.06, 0.06), (811, 0, -0.06, 0.06)], header="slot code residue")
    with pytest.raises(MeasureError, match="header"):
        thresholds.read_pairs(tmp_path)
    (tmp_path / "residues.txt").write_text(HEADER + "\n0 938 938 0 10.05 1.2 nan 1.2\n")
    with pytest.raises(MeasureError):
        thresholds.read_pairs(tmp_path)
    (tmp_path / "residues.txt").write_text(HEADER + "\n0 938 938 0 10.05 1.2 -0.06\n")
    with pytest.raises(MeasureError):
        thresholds.read_pairs(tmp_path)
    assert post.main(["threshold_shift", "--folder", str(tmp_path)]) == 1
