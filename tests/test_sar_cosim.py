"""SAR logic co-simulated in ngspice through the bridges of the converter."""

import os
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PERIOD = 10e-6
FIRST_EDGE = 30e-6


def expected_trials(target):
    """Trial units of each step and the code, by the conversion sequence of the converter."""
    trials = []
    coarse = 0
    for bit in (2, 1, 0):
        trial = coarse | (1 << bit)
        trials.append(116 * trial + 6)
        if trials[-1] <= target + 0.5:
            coarse = trial
    fine = 0
    for bit in range(6, -1, -1):
        trial = fine | (1 << bit)
        trials.append(116 * coarse + trial)
        if trials[-1] <= target + 0.5:
            fine = trial
    return trials, 116 * coarse + fine


def run_cosim(tmp_path):
    for tool in ("ngspice", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    # The gate-level co-simulation points HESCAP_SAR_VVP at the routed netlist's binary
    binary = pathlib.Path(os.environ.get("HESCAP_SAR_VVP", ROOT / "build/sar/hescap_sar.vvp"))
    if not binary.exists():
        pytest.fail(f"{binary} is not built (make sar)")
    shutil.copy(binary, tmp_path / "hescap_sar.vvp")
    shutil.copy(ROOT / "tests/cases/sar_cosim.sp", tmp_path)
    print("running the co-simulated SAR in ngspice")
    done = subprocess.run(["ngspice", "-b", "sar_cosim.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "mismatched" not in log, log
    table = np.loadtxt(tmp_path / "sar_cosim.txt")
    return table[:, 0], table[:, 1::2].T


def test_sar_steps_once_a_period_through_the_bridges(tmp_path):
    time, (clk, done, trial, *outputs) = run_cosim(tmp_path)

    # DONE rises ten periods after each conversion starts, eleven periods apart
    high = done > 0.6
    done_edges = time[1:][~high[:-1] & high[1:]]
    print("DONE rises at", np.round(done_edges * 1e6, 2), "us")
    assert done_edges.size == 2
    assert np.allclose(done_edges, [FIRST_EDGE + 10 * PERIOD, FIRST_EDGE + 21 * PERIOD], atol=0.2e-6)

    # Every step tries what the sequence asks for, and the code is rounded
    for conversion, target in enumerate((457.4, 123.6)):
        trials, code = expected_trials(target)
        start = FIRST_EDGE + 11 * PERIOD * conversion
        seen = [int(round(np.interp(start + (step + 0.5) * PERIOD, time, trial))) for step in range(10)]
        print(f"sensor {target} units: trials {seen}")
        assert seen == trials
        levels = [np.interp(done_edges[conversion] + 0.5 * PERIOD, time, wave) > 0.6 for wave in outputs]
        coarse = levels[0] * 4 + levels[1] * 2 + levels[2]
        fine = sum(int(level) << (6 - k) for k, level in enumerate(levels[3:]))
        print(f"sensor {target} units: code {116 * coarse + fine}")
        assert 116 * coarse + fine == code


def test_expected_trials_round_to_the_nearest_unit():
    assert expected_trials(457.4)[1] == 457
    assert expected_trials(457.6)[1] == 458
    assert expected_trials(123.6)[1] == 124
    assert expected_trials(5000)[1] == 939

