# ---------------------------------------------------------------------------
# test_crossings_table.py    tables of the crossing runs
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
about  = "loop margin"
[[spec]]
name   = "window"
figure = "detector.crossing_ns"
max    = 180
unit   = "ns"
"""

VALUES = """row,where,value,unit,netlist
margin,ss_low iin=1u,50,deg,schematic
margin,ss_low iin=5.5u,44,deg,schematic
window,ss_low,181,ns,schematic
window,ff_low,179,ns,schematic
"""

VERDICTS = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop margin | at least 45 | 44 | deg | ss_low iin=5.5u | 44 | 50 | missed on the schematic |
| window | at most 180 | 181 | ns | ss_low | 179 | 181 | met on the schematic |
"""


def write(tmp_path, values=VALUES, verdicts=VERDICTS):
    (tmp_path / "config.toml").write_text(CONFIG)
    folder = tmp_path / "spec"
    folder.mkdir(exist_ok=True)
    if values is not None:
        (folder / "values.csv").write_text(values)
    if verdicts is not None:
        (folder / "table.md").write_text(verdicts)
    return str(tmp_path / "config.toml"), str(folder)


def test_verdicts_are_signoffs(tmp_path):
    config, folder = write(tmp_path)
    rows = table.summary(table.tomllib.loads(Path(config).read_text()),
                         table.read_verdicts(Path(folder) / "table.md"))
    found = {row["row"]: row for row in rows}
    assert found["margin"]["status"] == "missed on the schematic"
    assert found["margin"]["worst"] == "44 deg"
    # 181 over a limit of 180 reads met, because the verdict is copied, not judged
    assert found["window"]["status"] == "met on the schematic"


def test_figures_keep_every_point(tmp_path):
    _, folder = write(tmp_path)
    points = table.figures(table.read_values(Path(folder) / "values.csv"))
    assert [(p["row"], p["where"], p["value"]) for p in points] == [
        ("margin", "ss_low iin=1u", "50 deg"), ("margin", "ss_low iin=5.5u", "44 deg"),
        ("window", "ss_low", "181 ns"), ("window", "ff_low", "179 ns")]


def test_exit_status(tmp_path, capsys):
    config, folder = write(tmp_path)
    assert table.main([config, folder]) == 1
    assert "missed" in capsys.readouterr().out
    config, folder = write(tmp_path, verdicts=VERDICTS.replace("missed on", "met on"))
    assert table.main([config, folder]) == 0


def test_row_absent_from_verdicts_fails(tmp_path, capsys):
    lines = [line for line in VERDICTS.splitlines() if not line.startswith("| window")]
    config, folder = write(tmp_path, verdicts="\n".join(lines) + "\n")
    assert table.main([config, folder]) == 1
    assert "no line for row window" in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["values", "verdicts"])
def test_missing_file_fails(tmp_path, capsys, missing):
    config, folder = write(tmp_path, **{missing: None})
    assert table.main([config, folder]) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_files_fail(tmp_path, capsys):
    config, folder = write(tmp_path, values=VALUES.replace(",50,", ",fifty,"))
    assert table.main([config, folder]) == 1
    assert "not a number" in capsys.readouterr().err
    config, folder = write(tmp_path, values="name,value\nmargin,50\n")
    assert table.main([config, folder]) == 1
    config, folder = write(tmp_path, verdicts="| Row | Worst |\n|---|---|\n| a | 1 |\n")
    assert table.main([config, folder]) == 1
    assert "lacks the columns" in capsys.readouterr().err


def test_named_rows_restrict_both_tables(tmp_path, capsys):
    lines = [line for line in VERDICTS.splitlines() if not line.startswith("| loop")]
    config, folder = write(tmp_path, verdicts="\n".join(lines) + "\n")
    assert table.main([config, folder, "window"]) == 0
    out = capsys.readouterr().out
    assert "window" in out and "margin" not in out and "181 ns" in out
    # the whole configuration still needs every row
    assert table.main([config, folder]) == 1
    assert table.main([config, folder, "margin"]) == 1
    assert "no line for row margin" in capsys.readouterr().err
    assert table.main([config, folder, "nosuchrow"]) == 1
    assert "no row nosuchrow" in capsys.readouterr().err


def test_row_without_figures_prints_an_empty_table(tmp_path, capsys):
    config, folder = write(tmp_path, values="row,where,value,unit,netlist\n")
    assert table.main([config, folder, "window"]) == 0
    out = capsys.readouterr().out
    assert "window" in out and "row  where  value  netlist" in out


@pytest.mark.parametrize("argv", [[], ["only_one"]])
def test_usage(argv):
    assert table.main(argv) == 2
