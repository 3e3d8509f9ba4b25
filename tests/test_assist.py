# ---------------------------------------------------------------------------
# test_assist.py    slew-assist figures from synthetic runs
# ---------------------------------------------------------------------------
import numpy as np
import pytest

import rawfile
from postrun import run_post
from macro_waves import VDD


def write_margin(folder, both, reference):
    rawfile.write(folder / "assist_margin.raw", "v(vdd)",
                  {"v(vdd)": np.array([VDD]), "i(both)": np.array([both]),
                   "i(reference)": np.array([reference]), "v(iin)": np.array([1.1])},
                  "Operating Point")


def test_margin_ratio(tmp_path, capsys):
    # copy 1.0 uA against a 0.6 uA reference: the source takes 0.4 uA
    write_margin(tmp_path, 0.4e-6, -0.6e-6)
    code, figures, _ = run_post(capsys, "assist_margin", tmp_path)
    assert code == 0
    assert figures["trip_ratio"] == pytest.approx(1.0 / 0.6, rel=1e-4)
    assert figures["reference_ua"] == pytest.approx(0.6, rel=1e-4)
    assert figures["pin_v"] == pytest.approx(1.1)


def test_margin_below_trip(tmp_path, capsys):
    write_margin(tmp_path, -0.2e-6, -0.6e-6)
    code, figures, _ = run_post(capsys, "assist_margin", tmp_path)
    assert code == 0
    assert figures["trip_ratio"] == pytest.approx(0.4 / 0.6, rel=1e-4)


def test_margin_reversed_reference_fails(tmp_path, capsys):
    write_margin(tmp_path, 0.4e-6, 0.6e-6)
    code, _, text = run_post(capsys, "assist_margin", tmp_path)
    assert code == 1
    assert "not positive" in text


def test_margin_missing_vector_fails(tmp_path, capsys):
    rawfile.write(tmp_path / "assist_margin.raw", "v(vdd)",
                  {"v(vdd)": np.array([VDD]), "i(both)": np.array([0.4e-6])},
                  "Operating Point")
    code, _, _ = run_post(capsys, "assist_margin", tmp_path)
    assert code == 1


FRAME = 250e-9


def write_steps(folder, pulse_times, frames=8):
    time = np.arange(0, frames * FRAME, 0.1e-9)
    phase = np.mod(time, FRAME)
    rst = np.where((phase > 0.2e-9) & (phase < 62.5e-9), VDD, 0.0)
    pull = np.zeros_like(time)
    for start in pulse_times:
        pull[(time >= start) & (time < start + 5e-9)] = VDD
    rawfile.write(folder / "assist_step.raw", "time",
                  {"time": time, "v(vdd)": np.full_like(time, VDD), "v(rst)": rst,
                   "v(xmirror.pull)": pull, "v(xmirror.gate)": np.zeros_like(time)})


def test_step_pulses_by_frame(tmp_path, capsys):
    # two pulses after the rise, one after the fall, one in steady frame 7
    write_steps(tmp_path, [2 * FRAME + 3e-9, 2 * FRAME + 40e-9, 5 * FRAME + 10e-9,
                           7 * FRAME + 100e-9])
    code, figures, _ = run_post(capsys, "assist_step", tmp_path)
    assert code == 0
    assert figures["pulses_rise"] == 2
    assert figures["pulses_fall"] == 1
    assert figures["pulses_steady"] == 1


def test_step_pulses_other_order(tmp_path, capsys):
    write_steps(tmp_path, [5 * FRAME + 3e-9, 5 * FRAME + 40e-9, 2 * FRAME + 10e-9])
    code, figures, _ = run_post(capsys, "assist_step", tmp_path)
    assert code == 0
    assert figures["pulses_rise"] == 1
    assert figures["pulses_fall"] == 2
    assert figures["pulses_steady"] == 0


def test_step_short_run_fails(tmp_path, capsys):
    write_steps(tmp_path, [2 * FRAME + 3e-9], frames=5)
    code, _, text = run_post(capsys, "assist_step", tmp_path)
    assert code == 1
    assert "frame starts" in text
