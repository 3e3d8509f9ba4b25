# ---------------------------------------------------------------------------
# test_bias.py    guard, start-up and bad-input figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

import rawfile
from postrun import run_post
from macro_waves import VDD, macro_run
from mintree.frames import bad_input_frames
from mintree.stimulus import deck_text, reference_lines


# ---------------------------------------------------------------------------
# Guard sweep
# ---------------------------------------------------------------------------

LEAK = 9e-9


def sweep(trip, rising=True, inverted=False):
    source = np.linspace(0, 2e-6, 1001)
    if not rising:
        source = source[::-1]
    pin = source + LEAK
    present = pin > trip
    if inverted:
        present = ~present
    return {
        "i-sweep": source,
        "v(vdd)": np.full_like(source, VDD),
        "i(vpin)": pin,
        "v(xbias.biasok)": np.where(present, VDD, 0.0),
        "v(vbpc)": np.where(present, 0.55, VDD),
    }


def write_sweeps(folder, *sweeps):
    data = b""
    for index, vectors in enumerate(sweeps):
        part = folder / f"part{index}.raw"
        rawfile.write(part, "i-sweep", vectors, "DC transfer characteristic")
        data += part.read_bytes()
    (folder / "bias_guard.raw").write_bytes(data)


@pytest.mark.parametrize("first, second", [(150e-9, 200e-9), (200e-9, 150e-9)])
def test_guard_takes_the_worse_trip_of_each_sweep(tmp_path, capsys, first, second):
    write_sweeps(tmp_path, sweep(first), sweep(second, rising=False))
    code, figures, _ = run_post(capsys, "bias_guard", tmp_path)
    assert code == 0
    assert figures["present_margin"] == pytest.approx((2e-6 + LEAK) / 200e-9, rel=0.01)
    assert figures["lost_margin"] == pytest.approx(150e-9 / LEAK, rel=0.01)
    assert figures["lost_na"] == pytest.approx(9.0, rel=1e-3)


def test_guard_reading_the_wrong_way_fails(tmp_path, capsys):
    write_sweeps(tmp_path, sweep(150e-9, inverted=True), sweep(150e-9, rising=False))
    code, figures, _ = run_post(capsys, "bias_guard", tmp_path)
    assert code == 1 and not figures


def test_guard_needs_both_sweeps(tmp_path, capsys):
    write_sweeps(tmp_path, sweep(150e-9))
    code, figures, _ = run_post(capsys, "bias_guard", tmp_path)
    assert code == 1 and not figures


def test_guard_without_its_output_fails(tmp_path, capsys):
    broken = sweep(150e-9)
    del broken["v(xbias.biasok)"]
    write_sweeps(tmp_path, broken, sweep(150e-9, rising=False))
    code, figures, _ = run_post(capsys, "bias_guard", tmp_path)
    assert code == 1 and not figures


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def startup(after_settles=True):
    time = np.linspace(0, 10e-6, 10001)
    ramp = VDD * np.clip((time - 1e-6) / 1e-6, 0, 1)
    vectors = {"time": time, "v(vdd_steady)": np.full_like(time, VDD),
               "v(vdd_before)": ramp, "v(vdd_after)": ramp}
    vectors["i(v.xsteady.vpin)"] = np.full_like(time, 2e-6)
    vectors["i(v.xbefore.vpin)"] = 2e-6 * ramp / VDD
    vectors["i(v.xafter.vpin)"] = np.where(time > 4e-6, 2e-6, 5e-9)
    for case, settled in (("steady", 0.0), ("before", 3.0e-6), ("after", 5.5e-6)):
        if case == "after" and not after_settles:
            settled = 20e-6
        late = time < settled
        vectors[f"v(x{case}.vbn)"] = np.where(late, 0.1, 0.6)
        vectors[f"v(x{case}.vbpc)"] = np.where(late, VDD, 0.5)
        vectors[f"v(x{case}.xbias.biasok)"] = np.where(time < settled - 0.5e-6, 0.0, VDD)
    return vectors


def test_startup_times_each_case(tmp_path, capsys):
    rawfile.write(tmp_path / "bias_startup.raw", "time", startup())
    code, figures, _ = run_post(capsys, "bias_startup", tmp_path)
    assert code == 0
    assert figures["started"] == 2
    # the before case is present once VDD passes 90%, at 1.9 us
    assert figures["start_before_us"] == pytest.approx(1.1, abs=0.01)
    assert figures["start_after_us"] == pytest.approx(1.5, abs=0.01)


def test_startup_counts_a_case_that_never_settles(tmp_path, capsys):
    rawfile.write(tmp_path / "bias_startup.raw", "time", startup(after_settles=False))
    code, figures, _ = run_post(capsys, "bias_startup", tmp_path)
    assert code == 0
    assert figures["started"] == 1
    assert "start_after_us" not in figures


def test_startup_without_reference_current_fails(tmp_path, capsys):
    vectors = startup()
    vectors["i(v.xsteady.vpin)"] = -vectors["i(v.xsteady.vpin)"]
    rawfile.write(tmp_path / "bias_startup.raw", "time", vectors)
    code, figures, _ = run_post(capsys, "bias_startup", tmp_path)
    assert code == 1 and not figures


# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------

# open, 0.5 uA, tie, two frames without IBIAS, two timeouts, then right
ALLOWED = [3, None, None, 6, None, None, None, None, 7, 4, 1, 6]


def write_bad_inputs(folder, results, count=None):
    waves = macro_run(results, [2.5e-9] * len(results), count)
    rawfile.write(folder / "bad_inputs.raw", "time", {"time": waves.time, **waves.signals})


def test_bad_inputs_allowed_run(tmp_path, capsys):
    write_bad_inputs(tmp_path, ALLOWED)
    code, figures, _ = run_post(capsys, "bad_inputs", tmp_path)
    assert code == 0
    assert figures["wrong_reports"] == 0
    assert figures["recovery_frames"] == 2


@pytest.mark.parametrize("frame, address", [(3, 3), (1, 5), (4, 0), (7, 3), (11, None)])
def test_bad_inputs_counts_a_report_the_table_refuses(tmp_path, capsys, frame, address):
    results = list(ALLOWED)
    results[frame] = address
    write_bad_inputs(tmp_path, results)
    code, figures, out = run_post(capsys, "bad_inputs", tmp_path)
    assert code == 0
    if frame == 11:
        # a late timeout is allowed, but normal reports have not resumed
        assert figures["wrong_reports"] == 0
        assert "recovery_frames" not in figures
    else:
        assert figures["wrong_reports"] == 1
        assert f"frame {frame}:" in out and "WRONG" in out


def test_bad_inputs_tie_takes_either_address(tmp_path, capsys):
    results = list(ALLOWED)
    results[3] = 1
    write_bad_inputs(tmp_path, results)
    code, figures, _ = run_post(capsys, "bad_inputs", tmp_path)
    assert code == 0 and figures["wrong_reports"] == 0


def test_bad_inputs_short_run_fails(tmp_path, capsys):
    write_bad_inputs(tmp_path, ALLOWED[:8])
    code, figures, _ = run_post(capsys, "bad_inputs", tmp_path)
    assert code == 1 and not figures


def test_bad_input_frames_follow_the_table():
    frames = bad_input_frames()
    assert len(frames) == len(ALLOWED)
    assert frames[1].currents[5] == 0.0 and frames[1].addresses == ()
    assert frames[2].currents[2] == pytest.approx(0.5e-6) and frames[2].addresses == ()
    assert frames[3].addresses == (1, 6)
    assert [frame.reference for frame in frames].count(False) == 2
    for frame in frames:
        inside = [current for current in frame.currents if 1e-6 <= current <= 5e-6]
        assert len(inside) >= 7


def test_stimulus_removes_the_reference_in_frames_4_and_5():
    text = deck_text("bad_inputs")
    assert ".subckt stimulus_bad_inputs IIN0" in text and "IBENCH IBIAS" in text
    source = text[text.index("IREFERENCE"):]
    assert "{tf0+1001.000n} -2u" in source and "{tf0+1501.000n} 0" in source
    assert "IREFERENCE" not in deck_text("proof")


def test_stimulus_refuses_frames_that_start_without_reference():
    frames = bad_input_frames()
    frames[0], frames[4] = frames[4], frames[0]
    with pytest.raises(ValueError):
        reference_lines(frames)
