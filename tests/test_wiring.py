"""Unit loads read from an extracted fine array."""

import pytest

from hescap import wiring
from hescap.measure import MeasureError


def array_text(couplings, units=None):
    units = units or {f"B{k}": 2**k for k in range(7)}
    lines = [".subckt fine_array VG B0 B1 B2 B3 B4 B5 B6 VSS", "X0 VSS VSS cap_cmim l=2.53u w=2.53u"]
    number = 1
    for bit, count in units.items():
        for _ in range(count):
            lines.append(f"X{number} VG {bit} cap_cmim l=2.53u w=2.53u")
            number += 1
    for index, (a, b, value) in enumerate(couplings):
        lines.append(f"Cw{index} {a} {b} {value}")
    lines += ["Rsubstrate untied_substrate 0 1m", ".ends fine_array"]
    return "\n".join(lines)


def test_known_loads():
    text = array_text([("B0", "VG", "1.27e-15"), ("B6", "VG", "25.4f"), ("B6", "VSS", "127f"),
                       ("B0", "untied_substrate", "127e-15"), ("B5", "B6", "63.5f"), ("VG", "VSS", "12.7f")])
    units, couplings = wiring.read_array(text)
    loads = wiring.unit_loads(couplings)
    assert units["B6"] == 64
    assert loads["top_bottom"] == pytest.approx(0.21e-15)
    assert loads["bottom_vss"] == pytest.approx(2e-15)
    assert loads["bottom_lines"] == pytest.approx(1e-15)
    assert loads["top_vss"] == pytest.approx(0.1e-15)


def test_pin_order_does_not_matter():
    forward = wiring.unit_loads(wiring.read_array(array_text([("VG", "B3", "2f"), ("B1", "B2", "3f")]))[1])
    backward = wiring.unit_loads(wiring.read_array(array_text([("B3", "VG", "2f"), ("B2", "B1", "3f")]))[1])
    assert forward == backward


def test_a_unit_too_many_fails():
    units = {f"B{k}": 2**k for k in range(7)}
    units["B6"] = 65
    with pytest.raises(MeasureError, match="B6 holds 65"):
        wiring.read_array(array_text([], units))


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        wiring.read_array(array_text([("B0", "VG", "x1f")]))


def test_unknown_net_fails():
    with pytest.raises(MeasureError, match="unknown net"):
        wiring.read_array(array_text([("B0", "B7", "1f")]))


def test_missing_netlist_fails(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "none.spice")]) == 1
    assert "error" in capsys.readouterr().err
