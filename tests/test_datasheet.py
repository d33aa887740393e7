"""Row tables of the datasheet."""

import pytest

from hescap import datasheet
from hescap.measure import MeasureError

LIMITS = """
[[spec]]
name = "dnl_midscale"
figure = "dnl.dnl_mid_lsb"
min = -0.5
max = 0.5
unit = "LSB"
samples = 30
statistic = "3sigma"
about = "Mid-scale DNL"

[[spec]]
name = "pm_differential"
figure = "stability.pm_dm_deg"
min = 55
unit = "deg"
about = "Phase margin"

[[spec]]
name = "model_agreement"
figure = "model.code_diff_lsb"
max = 1
unit = "LSB"
about = "Model against transistors"
"""

CONFIG = """include = "{limits}"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 0.55
unit = "mW"
about = "Power"
"""

VALUES = """row,where,value,unit,netlist
dnl_midscale,"tt, 3sigma of 30 samples",{low},LSB,configured
dnl_midscale,"tt, 3sigma of 30 samples",{high},LSB,configured
pm_differential,tt,83.86,deg,schematic
pm_differential,ss_cold,{cold},deg,schematic
pm_differential,ff_hot,83.21,deg,schematic
power,tt,{power},mW,schematic
"""

PENDING = """# open items
hescap:spec:model_agreement      the model is not built
conversion_cpu                   one conversion costs 6 minutes
"""


def write_run(folder, low=-0.12, high=0.13, cold=83.97, power=0.2565):
    (folder / "limits.toml").write_text(LIMITS)
    config = folder / "hescap.toml"
    config.write_text(CONFIG.format(limits=folder / "limits.toml"))
    values = folder / "values.csv"
    values.write_text(VALUES.format(low=low, high=high, cold=cold, power=power))
    (folder / "pending").write_text(PENDING)
    return config, values


def cells(table):
    """The cells of a list-table, a list a row."""
    rows = []
    for line in table.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[7:])
    return rows


def test_the_table_of_a_known_run(tmp_path):
    config, values = write_run(tmp_path)
    rows, unmet, own = datasheet.tables([(str(config), datasheet.read_values(values))],
                                        datasheet.read_pending(tmp_path / "pending"))
    table = {row[0]: row for row in cells(rows)}
    assert table["``dnl_midscale``"][2:6] == ["−0.5 to 0.5 LSB at 3σ", "0.13 LSB", "tt, 3σ of 30 samples",
                                               "extracted"]
    assert table["``pm_differential``"][2:6] == ["at least 55°", "83.21°", "ff_hot", "schematic"]
    assert table["``model_agreement``"][3:6] == ["not measured", "", "model"]
    assert table["``power`` (own row)"][2:5] == ["at most 0.55 mW", "0.2565 mW", "tt"]
    assert cells(unmet)[1:] == [["``model_agreement``", "not measured", "the model is not built"]]
    assert cells(own)[1:] == [["``conversion_cpu``", "one conversion costs 6 minutes"]]


def test_the_worst_value_in_both_orders(tmp_path):
    for low, high, worst in ((-0.3, 0.2, "−0.3 LSB"), (-0.2, 0.3, "0.3 LSB"), (0.3, -0.2, "0.3 LSB")):
        config, values = write_run(tmp_path, low=low, high=high, cold=82.0)
        rows, _, _ = datasheet.tables([(str(config), datasheet.read_values(values))], {})
        table = {row[0]: row for row in cells(rows)}
        assert table["``dnl_midscale``"][3] == worst
        assert table["``pm_differential``"][3:5] == ["82°", "ss_cold"]


def test_a_missed_row_is_listed_with_its_figure(tmp_path):
    config, values = write_run(tmp_path, high=0.61, power=0.6)
    rows, unmet, own = datasheet.tables([(str(config), datasheet.read_values(values))], {})
    assert own is None
    assert {row[0]: row for row in cells(rows)}["``dnl_midscale``"][3] == "0.61 LSB (not met)"
    assert [row[:2] for row in cells(unmet)[1:]] == [["``dnl_midscale``", "0.61 LSB"],
                                                     ["``model_agreement``", "not measured"],
                                                     ["``power`` (own row)", "0.6 mW"]]


def test_a_run_with_every_row_met(tmp_path, capsys):
    config, values = write_run(tmp_path)
    (tmp_path / "pending").write_text(PENDING.replace("hescap:spec:model_agreement", "hescap:spec:power"))
    values.write_text(values.read_text() + "model_agreement,tt,0.0,LSB,schematic\n")
    assert datasheet.main(["--run", str(config), str(values), "--pending", str(tmp_path / "pending")]) == 0
    printed = capsys.readouterr().out
    assert "Every row of these runs is met." in printed
    assert "``conversion_cpu``" in printed and "``hescap:spec:power``" not in printed


@pytest.mark.parametrize("old, new, message", [
    ("83.21", "8x.21", "cannot read"),
    ("83.21", "nan", "not finite"),
    (",schematic\npower", ",netlist\npower", "none of schematic"),
    ("row,where", "name,where", "header"),
    ("power,tt,", "area,tt,", "does not: area"),
    ("ff_hot,83.21,deg,", "ff_hot,83.21,", "columns"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    config, values = write_run(tmp_path)
    values.write_text(values.read_text().replace(old, new))
    with pytest.raises(MeasureError, match=message):
        datasheet.tables([(str(config), datasheet.read_values(values))], {})


def test_a_missing_file_fails(tmp_path, capsys):
    config, values = write_run(tmp_path)
    arguments = ["--pending", str(tmp_path / "pending")]
    assert datasheet.main(["--run", str(config), str(tmp_path / "absent.csv"), *arguments]) == 1
    assert "absent.csv" in capsys.readouterr().err
    (tmp_path / "limits.toml").unlink()
    assert datasheet.main(["--run", str(config), str(values), *arguments]) == 1
    assert "limits.toml" in capsys.readouterr().err
    assert datasheet.main(["--run", str(config), str(values), "--pending", str(tmp_path / "none")]) == 1
