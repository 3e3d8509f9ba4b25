# ---------------------------------------------------------------------------
# test_sequencer.py    sequencer testbench, its planted fault and failures
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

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


# ---------------------------------------------------------------------------
# d_cosim wrapper against the ngspice subcircuit
# ---------------------------------------------------------------------------

COSIM_RTL = ROOT / "rtl" / "lta_sequencer_cosim.sv"
COSIM_DECK = ROOT / "bench" / "lta_sequencer_cosim.spice"
PINS = ("CLK RST_N ENABLE BIAS_OK VALID ADDR_Q2 ADDR_Q1 ADDR_Q0 RAMP_RESET CLEAR PHASE SAMPLE "
        "ADDRESS2 ADDRESS1 ADDRESS0 READY TIMEOUT FRAME VDD VSS").split()


def spice_statements(text):
    """Statements of a deck with continuation lines joined and comments dropped."""
    statements = []
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def statement(statements, first):
    found = [s for s in statements if s.split()[0].lower() == first]
    assert len(found) == 1, f"{len(found)} statements start with {first}"
    return found[0]


def bracketed(text):
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", text)]


def wrapper_bits(text):
    """Port of lta_sequencer on each bit of the wrapper's d_in and d_out."""
    bits = {}
    for port, vector, high, low in re.findall(
            r"\.(\w+)\s*\(\s*(d_in|d_out)\[(\d+)(?::(\d+))?\]\s*\)", text):
        high = int(high)
        low = int(low) if low else high
        for bit in range(high, low - 1, -1):
            name = port if high == low else f"{port}{bit - low}"
            assert (vector, bit) not in bits, f"{vector}[{bit}] connected twice"
            bits[(vector, bit)] = name
    return bits


def vector_names(bits, vector, width):
    names = [bits.get((vector, bit)) for bit in range(width - 1, -1, -1)]
    assert None not in names, f"{vector} has an unconnected bit"
    return names


def check_cosim(rtl_text, deck_text):
    widths = dict(re.findall(r"(input|output)\s+logic\s+\[(\d+):0\]\s+d_", rtl_text))
    assert set(widths) == {"input", "output"}, "d_in or d_out is missing"
    bits = wrapper_bits(rtl_text)
    inputs = vector_names(bits, "d_in", int(widths["input"]) + 1)
    outputs = vector_names(bits, "d_out", int(widths["output"]) + 1)

    statements = spice_statements(deck_text)
    pins = statement(statements, ".subckt").split()[2:]
    assert pins == PINS
    logic_in, logic_out = bracketed(statement(statements, "alogic"))
    bridge_in = bracketed(statement(statements, "ainput"))
    bridge_out = bracketed(statement(statements, "aoutput"))

    # d_cosim gives the first node of each list the vector's top bit.
    assert [node.removeprefix("d_") for node in logic_in] == inputs
    assert [node.removeprefix("d_") for node in logic_out] == outputs
    assert bridge_in[1] == logic_in and bridge_out[0] == logic_out
    analog_in = re.findall(r"%vd\((\w+) VSS\)", " ".join(bridge_in[0]))
    analog_out = re.findall(r"%vd\((\w+) VSS\)", " ".join(bridge_out[1]))
    assert [name.lower() for name in analog_in] == [node.removeprefix("d_") for node in logic_in]
    assert [name.lower() for name in analog_out] == [node.removeprefix("d_") for node in logic_out]
    assert pins[:8] == analog_in and pins[8:18] == analog_out


def test_cosim_vectors_match_the_subcircuit():
    check_cosim(COSIM_RTL.read_text(), COSIM_DECK.read_text())


def test_cosim_check_sees_a_swapped_bit():
    rtl = COSIM_RTL.read_text()
    swapped = rtl.replace(".phase      (d_out[7])", ".phase      (d_out[6])").replace(
        ".sample     (d_out[6])", ".sample     (d_out[7])")
    assert swapped != rtl
    with pytest.raises(AssertionError):
        check_cosim(swapped, COSIM_DECK.read_text())


def test_cosim_check_sees_a_missing_pin():
    deck = COSIM_DECK.read_text()
    short = deck.replace("CLEAR PHASE SAMPLE", "CLEAR SAMPLE")
    assert short != deck
    with pytest.raises(AssertionError):
        check_cosim(COSIM_RTL.read_text(), short)
    with pytest.raises(AssertionError):
        check_cosim(COSIM_RTL.read_text().replace("output logic [9:0] d_out", "output d_out"), deck)
