"""Reset test of the SAR logic and its reader."""

import pytest

from hescap import sar_reset
from hescap.sar_reset import ResetError

LOG = """before reset: unknown 25 of 25 (not counted)
check 1 (reset, inputs undriven): unknown 0 of 25, outputs 0000000000000000000000000
check 2 (reset, CLK running, CLK high): unknown 3 of 25, outputs 0000000000000000000000xxx
check 3 (released): unknown 1 of 25, outputs z000000000000000000000000
sar_reset checks = 3
"""


def test_unknown_outputs_known_answer():
    total, checks = sar_reset.unknown_outputs(LOG)
    assert total == 4
    assert checks[1] == (2, "reset, CLK running, CLK high", 3)


def test_a_testbench_that_stopped_early_fails():
    with pytest.raises(ResetError):
        sar_reset.unknown_outputs(LOG.replace("sar_reset checks = 3\n", ""))
    with pytest.raises(ResetError):
        sar_reset.unknown_outputs(LOG.replace("check 3 (released)", "check 4 (released)"))
    with pytest.raises(ResetError):
        sar_reset.unknown_outputs(LOG.replace("sar_reset checks = 3", "sar_reset checks = 4"))
    with pytest.raises(ResetError):
        sar_reset.unknown_outputs("")


def test_a_garbled_check_fails():
    with pytest.raises(ResetError):
        sar_reset.unknown_outputs(LOG.replace("unknown 3 of 25", "unknown three of 25"))
    with pytest.raises(ResetError):
        sar_reset.unknown_outputs(LOG.replace("unknown 3 of 25", "unknown 3 of 24"))
    with pytest.raises(ResetError):
        sar_reset.unknown_outputs(LOG.replace("sar_reset checks = 3", "sar_reset checks = 3 or so"))


def test_the_rtl_comes_out_of_reset_known(tmp_path):
    total, checks = sar_reset.unknown_outputs(sar_reset.simulate(tmp_path, [sar_reset.RTL]))
    print(f"{len(checks)} checks, {total} unknown output bits")
    assert total == 0
    assert len(checks) > 40


def test_a_register_left_out_of_reset_is_caught(tmp_path):
    source = sar_reset.RTL.read_text()
    broken = source.replace("            coarse_trial <= 3'd0;\n            fine_trial   <= 7'd0;\n", "", 1)
    assert broken != source
    (tmp_path / "broken.sv").write_text(broken)
    total, _ = sar_reset.unknown_outputs(sar_reset.simulate(tmp_path, [tmp_path / "broken.sv"]))
    print(f"{total} unknown output bits with the trial register left out of reset")
    assert total > 0
