# ---------------------------------------------------------------------------
# test_crossings_table.py    table of the crossing runs
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "crossings" / "table.py"
spec = importlib.util.spec_from_file_location("crossings_table", SCRIPT)
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

CONFIG = """
kind = "models"
[[corner]]
name = "ss_low"
[[corner]]
name = "ff_low"
[[spec]]
name   = "margin"
figure = "loop.phase_margin_deg"
min    = 45
at     = {iin = ["1u", "5.5u"]}
unit   = "deg"
[[spec]]
name   = "window"
figure = "detector.crossing_ns"
max    = 180
unit   = "ns"
"""

VALUES = """row,where,value,unit,netlist
margin,ss_low iin=1u,50,deg,schematic
margin,ss_low iin=5.5u,44,deg,schematic
margin,ff_low iin=1u,60,deg,schematic
margin,ff_low iin=5.5u,46,deg,schematic
window,ss_low,181,ns,schematic
window,ff_low,179,ns,schematic
"""


def write(tmp_path, values=VALUES):
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text(values)
    return str(tmp_path / "config.toml"), str(tmp_path / "values.csv")


def statuses(tmp_path, values=VALUES):
    config, csv = write(tmp_path, values)
    rows = table.entries(table.tomllib.loads(Path(config).read_text()), table.read_values(csv))
    return {(row["corner"], row["figure"]): row["status"] for row in rows}


def test_limits_both_ways(tmp_path):
    found = statuses(tmp_path)
    assert found["ss_low", "phase_margin_deg iin=1u"] == "met"
    assert found["ss_low", "phase_margin_deg iin=5.5u"] == "missed"
    assert found["ff_low", "phase_margin_deg iin=5.5u"] == "met"
    assert found["ss_low", "crossing_ns"] == "missed"
    assert found["ff_low", "crossing_ns"] == "met"


def test_absent_figure_is_listed(tmp_path):
    values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("window,ff_low"))
    assert statuses(tmp_path, values)["ff_low", "crossing_ns"] == "no figure"


def test_exit_status(tmp_path, capsys):
    config, csv = write(tmp_path)
    assert table.main([config, csv]) == 1
    assert "missed" in capsys.readouterr().out
    good = VALUES.replace(",44,", ",47,").replace(",181,", ",170,")
    config, csv = write(tmp_path, good)
    assert table.main([config, csv]) == 0


def test_missing_values_fail(tmp_path, capsys):
    config, _ = write(tmp_path)
    assert table.main([config, str(tmp_path / "none.csv")]) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_values_fail(tmp_path, capsys):
    config, csv = write(tmp_path, VALUES.replace(",50,", ",fifty,"))
    assert table.main([config, csv]) == 1
    assert "not a number" in capsys.readouterr().err
    config, csv = write(tmp_path, "name,value\nmargin,50\n")
    assert table.main([config, csv]) == 1


@pytest.mark.parametrize("argv", [[], ["only_one"]])
def test_usage(argv):
    assert table.main(argv) == 2
