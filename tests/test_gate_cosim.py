"""SDF for the gate-level co-simulation."""

import pytest

from hescap import gate_cosim
from hescap.gate_cosim import GateError

SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "hescap_sar")
 (DIVIDER /)
 (VOLTAGE 1.200::1.200)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sg13g2_a21o_1")
  (INSTANCE _109_)
  (DELAY
   (ABSOLUTE
    (IOPATH A2 X (0.1268:0.1268:0.1268) (0.1304:0.1304:0.1304))
    (COND B1 == 1'b0
     (IOPATH A2 X (0.1268:0.1268:0.1268) (0.1304:0.1304:0.1304)))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE fine\\[0\\]\\$_DFFE_PN0P_)
  (DELAY
   (ABSOLUTE
    (IOPATH RESET_B Q () (0.0000:0.0000:0.0000))
    (IOPATH CLK Q (0.2021:0.2021:0.2021) (0.1941:0.1941:0.1941))
   )
  )
  (TIMINGCHECK
    (RECOVERY (posedge RESET_B) (posedge CLK) (0.1733:0.1733:0.1733))
    (SETUP (posedge D) (posedge CLK) (0.1103:0.1103:0.1120))
  )
 )
)
"""


def test_icarus_sdf_keeps_the_delays_and_drops_what_icarus_cannot_read():
    text, conditions, checks = gate_cosim.icarus_sdf(SDF)
    assert (conditions, checks) == (1, 1)
    assert "(IOPATH A2 X (0.1268:0.1268:0.1268) (0.1304:0.1304:0.1304))" in text
    assert "(IOPATH RESET_B Q (0.0000:0.0000:0.0000) (0.0000:0.0000:0.0000))" in text
    assert "(IOPATH CLK Q (0.2021:0.2021:0.2021) (0.1941:0.1941:0.1941))" in text
    assert "VOLTAGE" not in text and "RECOVERY" not in text
    assert text.count("(") == text.count(")")


def test_an_sdf_with_a_condition_left_or_no_delays_fails():
    with pytest.raises(GateError):
        gate_cosim.icarus_sdf(SDF.replace("(COND B1 == 1'b0\n     (IOPATH", "(COND B1 == 1'b0 (IOPATH"))
    with pytest.raises(GateError):
        gate_cosim.icarus_sdf("(DELAYFILE\n (SDFVERSION \"3.0\")\n)\n")
