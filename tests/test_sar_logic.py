"""SAR logic against an ideal comparator, in Icarus."""

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_check(tmp_path, sources):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / "sar_check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "sar_check", *sources], check=True)
    done = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, check=True)
    print(done.stdout)
    return done.stdout


def test_sar_converts_every_boundary(tmp_path):
    text = run_check(tmp_path, [ROOT / "rtl/hescap_sar.sv", ROOT / "tests/sar_check.sv"])
    assert "sar_check failures = 0" in text


def test_sar_check_catches_a_swapped_decision(tmp_path):
    source = (ROOT / "rtl/hescap_sar.sv").read_text()
    broken = source.replace("if (!kept)", "if (kept)")
    assert broken != source
    (tmp_path / "broken.sv").write_text(broken)
    text = run_check(tmp_path, [tmp_path / "broken.sv", ROOT / "tests/sar_check.sv"])
    assert "sar_check failures = 0" not in text
