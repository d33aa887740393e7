"""SAR bench around the model, on the tree and with its planted fault."""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from hescap import sar_bench
from hescap.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_bench(tree, folder):
    print(f"running the SAR bench of {tree}")
    done = subprocess.run([sys.executable, "-m", "hescap.sar_bench"], cwd=tree, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1].startswith("failures = ")
    return int(done.stdout.splitlines()[-1].split("=")[1])


def test_clean_tree_passes(tmp_path):
    assert run_bench(ROOT, tmp_path) == 0


def test_thermometer_fault_is_counted(tmp_path):
    tree = tmp_path / "tree"
    for folder in ("rtl", "sim", "hescap", "tests/faults"):
        shutil.copytree(ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests/faults/thermometer_one_short.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, check=True)
    assert run_bench(tree, tmp_path / "run") > 0


def test_unreadable_bench_output_fails():
    end = "sar_bench end: 12 checks, 1 failed"
    assert sar_bench.count_failures(f"case a\nFAIL a 1: code 3\n{end}\n") == 1
    for text in ("case a\nFAIL a 1: code 3\n", f"case a\n{end}\n", f"FAIL a 1: x\n{end}\n{end}\n",
                 "FAIL a: x\nsar_bench end: 12 checks\n", "sar_bench end: 0 checks, 0 failed\n", ""):
        with pytest.raises(MeasureError):
            sar_bench.count_failures(text)
