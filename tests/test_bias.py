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
        vectors[f"v(x{case}.xbias.vbn)"] = np.where(late, 0.1, 0.6)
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
