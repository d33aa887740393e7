"""Real-number model of the converter in Icarus."""

import subprocess

import numpy as np
import pytest

from hescap import model
from hescap.measure import MeasureError

UNIT = 10.0


def expected_codes(units):
    return np.clip(np.floor(np.asarray(units) + 0.5), 0, 939).astype(int)


def threshold_units(parameters, upper_code_units):
    """Where the sensor, in units, turns the trial of a code from kept to rejected."""
    vg_fixed = (parameters["stray_vg"] + parameters["half"] + parameters["parasitic"]
                + sum(parameters[f"fine{i}"] + parameters[f"segment{i}"] for i in range(7)))
    csens = upper_code_units * UNIT
    for _ in range(20):
        loop_gain = parameters["gain"] / 2 * parameters["cf"] / (vg_fixed + csens + parameters["cf"])
        settled = loop_gain / (1 + loop_gain)
        csens = (upper_code_units * UNIT - parameters["half"]
                 - parameters["shift"] * 1e-3 * parameters["cf"] / (parameters["vref"] * settled))
    return csens / UNIT


def test_nominal_codes_round_to_the_unit(tmp_path):
    steps = np.arange(1, 8) * 116
    units = np.concatenate([
        steps - 0.7, steps - 0.3, steps + 0.3, steps + 0.7, steps + 5.2, steps + 5.8,
        np.arange(8) * 116 + 63.3, np.arange(8) * 116 + 63.7,
        [0.0, 0.2, 0.8, 1.3, 938.3, 938.7, 939.4, 960.0, 3000.0],
        np.random.default_rng(7).integers(0, 940, 120) + np.random.default_rng(8).uniform(-0.35, 0.35, 120)])
    print(f"converting {units.size} points with nominal parameters")
    codes = model.convert(model.nominal_parameters(), units * UNIT, tmp_path)
    wrong = np.flatnonzero(codes != expected_codes(units))
    assert wrong.size == 0, [(units[i], codes[i]) for i in wrong]


@pytest.mark.parametrize("changes", [
    {"shift": 25.0},
    {"shift": -25.0},
    {"shift": 12.0, "vref": 0.5},
    {"shift": 15.0, "gain": 280.0},
    {"shift": 15.0, "gain": 280.0, "stray_vg": 0.0},
    {"shift": 15.0, "gain": 280.0, "parasitic": 8000.0},
    {"shift": -15.0, "gain": 280.0, "cf": 80.0},
])
def test_threshold_moves_with_shift_and_loop_gain(tmp_path, changes):
    parameters = model.nominal_parameters()
    parameters.update(changes)
    upper = np.array([301, 812])
    thresholds = np.array([threshold_units(parameters, code) for code in upper])
    print(f"{changes}: thresholds {thresholds - upper + 0.5} units from nominal")
    units = np.concatenate([thresholds - 0.04, thresholds + 0.04])
    codes = model.convert(parameters, units * UNIT, tmp_path)
    assert list(codes) == [*(upper - 1), *upper]


def test_parameter_files_round_trip(tmp_path):
    model.write_parameters(tmp_path / "parameters.txt", model.nominal_parameters())
    assert model.read_parameters(tmp_path / "parameters.txt") == model.nominal_parameters()
    assert model.unit_ff(model.nominal_parameters()) == pytest.approx(10.0)


def good_lines():
    return [f"{name} {value!r}" for name, value in model.nominal_parameters().items()]


def broken_files():
    lines = good_lines()
    return {
        "missing": [line for line in lines if not line.startswith("gain ")],
        "unknown": lines + ["gian 3.0"],
        "garbled": [line.replace("160.0", "16O") for line in lines],
        "trailing": [line.replace("160.0", "160.0 fF") for line in lines],
        "twice": lines + ["half 5.0"],
        "no value": [line.replace(" 160.0", "") for line in lines],
        "not finite": [line.replace("160.0", "nan") for line in lines],
        "empty": [],
    }


def run_model(folder, parameter_lines, end="\n"):
    binary = model.compile_model(folder)
    (folder / "parameters.txt").write_bytes((end.join(parameter_lines) + end).encode())
    (folder / "sensors.txt").write_text("1234.0\n")
    return subprocess.run(["vvp", "-n", binary.name, "+parameters=parameters.txt", "+sensors=sensors.txt"],
                          cwd=folder, capture_output=True, text=True)


def test_a_commented_file_runs(tmp_path):
    lines = ["# nominal", ""] + [line + "  # fF" for line in good_lines()]
    for end in ("\n", "\r\n"):
        done = run_model(tmp_path, lines, end)
        assert done.returncode == 0, done.stdout
        assert list(model.read_codes(done.stdout, [1234.0])) == [123]
    (tmp_path / "commented.txt").write_text("\n".join(lines) + "\n")
    assert model.read_parameters(tmp_path / "commented.txt") == model.nominal_parameters()


@pytest.mark.parametrize("fault", broken_files())
def test_a_broken_parameter_file_fails(tmp_path, fault):
    lines = broken_files()[fault]
    done = run_model(tmp_path, lines)
    print(done.stdout)
    assert done.returncode != 0
    assert "code " not in done.stdout
    (tmp_path / "broken.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model.read_parameters(tmp_path / "broken.txt")


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        model.read_parameters(tmp_path / "absent.txt")
    binary = model.compile_model(tmp_path)
    done = subprocess.run(["vvp", "-n", binary.name, "+parameters=absent.txt", "+sensors=absent.txt"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0


def test_bad_parameters_are_refused(tmp_path):
    parameters = model.nominal_parameters()
    parameters["cf"] = 0.0
    with pytest.raises(MeasureError, match="cf"):
        model.convert(parameters, [100.0], tmp_path)
    del parameters["cf"]
    with pytest.raises(MeasureError, match="missing"):
        model.write_parameters(tmp_path / "parameters.txt", parameters)


def test_garbled_output_fails():
    good = "code 100.000000 0 10 10\ncode 2000.000000 1 84 200\n"
    assert list(model.read_codes(good, [100.0, 2000.0])) == [10, 200]
    for text in ("code 100.000000 0 10 10\n",
                 good + "code 5.000000 0 1 1\n",
                 good.replace(" 84 ", " 8x "),
                 good.replace(" 84 200", " 84"),
                 good.replace(" 84 200", " 85 200"),
                 good.replace(" 0 10 10", " 0 130 130"),
                 good.replace("2000.000000", "2000.100000"),
                 ""):
        with pytest.raises(MeasureError):
            model.read_codes(text, [100.0, 2000.0])
