# ---------------------------------------------------------------------------
# test_sequencer.py    sequencer testbench, its planted fault and failures
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "sequencer_report_unarmed.patch"
FIGURE = re.compile(r"^(failures|unknown_outputs) = (\d+)$", re.MULTILINE)


def run_bench(project, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(
        ["make", "--no-print-directory", "sequencer-sim"],
        cwd=project, env=environment, capture_output=True, text=True)
    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        assert name not in figures, f"{name} printed twice"
        figures[name] = int(value)
    return result, figures


def copy_project(destination):
    shutil.copy(ROOT / "Makefile", destination / "Makefile")
    shutil.copytree(ROOT / "rtl", destination / "rtl")
    shutil.copytree(ROOT / "tests" / "sequencer", destination / "tests" / "sequencer")


def test_bench_passes(tmp_path):
    result, figures = run_bench(ROOT, tmp_path / "run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures == {"failures": 0, "unknown_outputs": 0}, result.stdout
    assert (tmp_path / "run" / "sequencer_sim.log").is_file()


def test_fault_is_caught(tmp_path):
    project = tmp_path / "project"
    project.mkdir()
    copy_project(project)

    assert FAULT.read_text().lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULT)], cwd=project, check=True)
    assert (project / "rtl" / "lta_sequencer.sv").read_text() != (ROOT / "rtl" / "lta_sequencer.sv").read_text()

    result, figures = run_bench(project, tmp_path / "run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert set(figures) == {"failures", "unknown_outputs"}, result.stdout
    assert figures["failures"] > 0


def test_broken_build_fails(tmp_path):
    project = tmp_path / "project"
    project.mkdir()
    copy_project(project)
    source = project / "rtl" / "lta_sequencer.sv"
    text = source.read_text()
    source.write_text(text.replace("endmodule", ""))
    assert source.read_text() != text

    result, figures = run_bench(project, tmp_path / "run")
    assert result.returncode != 0
    assert figures == {}


def test_bench_without_figures_fails(tmp_path):
    project = tmp_path / "project"
    project.mkdir()
    copy_project(project)
    bench = project / "tests" / "sequencer" / "lta_sequencer_tb.sv"
    text = bench.read_text()
    bench.write_text(text.replace('$display("failures = %0d", failures);', ""))
    assert bench.read_text() != text

    result, figures = run_bench(project, tmp_path / "run")
    assert result.returncode != 0
    assert "failures" not in figures
