import numpy as np
import pytest

import rawfile
from postrun import run_post
from macro_waves import VDD, macro_run
from mintree.frames import expected_addresses


def write_macro(folder, bench, results, supply=-60e-6, bench_current=22e-6):
    waves = macro_run(results, [2.5e-9] * len(results))
    vectors = {"time": waves.time}
    vectors.update(waves.signals)
    vectors["i(vdd)"] = np.full_like(waves.time, supply)
    vectors["i(vbench)"] = np.full_like(waves.time, bench_current)
    rawfile.write(folder / f"{bench}.raw", "time", vectors)


def test_proof_all_right(tmp_path, capsys):
    write_macro(tmp_path, "proof", expected_addresses("proof"))
    code, figures, _ = run_post(capsys, "proof", tmp_path)
    assert code == 0
    assert figures["correct_frames"] == 10
    assert figures["latch_delay_ns"] == pytest.approx(2.5, abs=0.05)
    assert figures["supply_ua"] == pytest.approx(38.0, abs=0.01)


def test_proof_counts_a_swapped_address(tmp_path, capsys):
    results = expected_addresses("proof")
    results[3], results[4] = results[4], results[3]
    write_macro(tmp_path, "proof", results)
    code, figures, _ = run_post(capsys, "proof", tmp_path)
    assert code == 0
    assert figures["correct_frames"] == 8


def test_pair_ignores_its_entry_frame(tmp_path, capsys):
    results = [7] + expected_addresses("pair")[1:]
    write_macro(tmp_path, "pair", results)
    code, figures, _ = run_post(capsys, "pair", tmp_path)
    assert code == 0
    assert figures["correct_frames"] == 4


def test_mirror_loop_margin(tmp_path, capsys):
    frequency = np.logspace(3, 10, 701)
    loopgain = 300 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 3e7))
    rawfile.write(tmp_path / "mirror_loop.raw", "frequency",
                  {"frequency": frequency, "loopgain": loopgain}, "AC Analysis")
    code, figures, _ = run_post(capsys, "mirror_loop", tmp_path)
    assert code == 0
    # unity near 30 MHz against a second pole at 30 MHz
    assert figures["phase_margin_deg"] == pytest.approx(52, abs=3)


def test_offset_sign_and_size(tmp_path, capsys):
    time = np.arange(0, 700e-9, 10e-12)
    charge = 0.6 * 200e-15
    rst = np.where((time < 62.5e-9) | ((time > 250e-9) & (time < 312.5e-9))
                   | ((time > 500e-9) & (time < 562.5e-9)), VDD, 0.0)
    flag0 = np.zeros_like(time)
    flag7 = np.zeros_like(time)
    for start, i0 in ((62.5e-9, 1.01e-6), (312.5e-9, 1.01e-6), (562.5e-9, 1.01e-6 * 1.02)):
        end = start + 187.5e-9
        flag0[(time > start + charge / i0) & (time < end)] = VDD
        flag7[(time > start + charge / 1e-6) & (time < end)] = VDD
    rawfile.write(tmp_path / "offset.raw", "time",
                  {"time": time, "v(vdd)": np.full_like(time, VDD), "v(rst)": rst,
                   "v(flag0)": flag0, "v(flag7)": flag7})
    code, figures, _ = run_post(capsys, "offset", tmp_path)
    assert code == 0
    assert figures["offset_pct"] == pytest.approx(1.0, abs=0.05)


def test_missing_raw_fails(tmp_path, capsys):
    code, figures, err = run_post(capsys, "offset", tmp_path)
    assert code == 1 and not figures and "no such raw file" in err


def test_missing_vector_fails(tmp_path, capsys):
    time = np.linspace(0, 1e-6, 11)
    rawfile.write(tmp_path / "detector.raw", "time",
                  {"time": time, "v(vdd)": np.full_like(time, VDD)})
    code, figures, _ = run_post(capsys, "detector", tmp_path)
    assert code == 1 and not figures


def test_unknown_bench_fails(tmp_path, capsys):
    time = np.linspace(0, 1e-6, 11)
    rawfile.write(tmp_path / "nothing.raw", "time", {"time": time})
    code, _, _ = run_post(capsys, "nothing", tmp_path)
    assert code == 1


def test_detector_uses_last_frame(tmp_path, capsys):
    time = np.arange(0, 500e-9, 20e-12)
    starts = (62.5e-9, 312.5e-9)
    rst = np.where((time < starts[0]) | ((time > 250e-9) & (time < starts[1])), VDD, 0.0)
    ramp = np.zeros_like(time)
    flag = np.zeros_like(time)
    for start, slope, delay in ((starts[0], 4e6, 140e-9), (starts[1], 5e6, 120e-9)):
        inside = (time > start) & (time < start + 187e-9)
        ramp[inside] = slope * (time[inside] - start)
        flag[(time > start + delay) & (time < start + 187e-9)] = VDD
    rawfile.write(tmp_path / "detector.raw", "time",
                  {"time": time, "v(vdd)": np.full_like(time, VDD), "v(rst)": rst,
                   "v(flag)": flag, "v(xchannel.ramp)": ramp})
    code, figures, _ = run_post(capsys, "detector", tmp_path)
    assert code == 0
    assert figures["crossing_1u_ns"] == pytest.approx(120.0, abs=0.05)
    assert figures["trip_v"] == pytest.approx(0.6, abs=0.005)


def write_skew(folder, flip_up, flip_down, valid=1.8):
    skews = np.arange(-100.0, 101.0, 5.0)
    vectors = {"skew_ps": skews}
    for sweep, flip in (("from0", flip_up), ("from1", flip_down)):
        vectors[f"addr_q0_{sweep}"] = np.where(skews > flip, 1.8, 0.0)
        vectors[f"valid_{sweep}"] = np.full_like(skews, valid)
    rawfile.write(folder / "comparator_skew.raw", "skew_ps", vectors)


@pytest.mark.parametrize("up, down, worst", [(-12, 23, 22.5), (23, -12, 22.5)])
def test_comparator_skew_worst_sweep(tmp_path, capsys, up, down, worst):
    write_skew(tmp_path, up, down)
    code, figures, _ = run_post(capsys, "comparator_skew", tmp_path)
    assert code == 0
    assert figures["decision_abs_ps"] == pytest.approx(worst)


def test_comparator_skew_inverted_sense_fails(tmp_path, capsys):
    skews = np.arange(-100.0, 101.0, 5.0)
    vectors = {"skew_ps": skews}
    for sweep in ("from0", "from1"):
        vectors[f"addr_q0_{sweep}"] = np.where(skews < 0, 1.8, 0.0)
        vectors[f"valid_{sweep}"] = np.full_like(skews, 1.8)
    rawfile.write(tmp_path / "comparator_skew.raw", "skew_ps", vectors)
    code, figures, _ = run_post(capsys, "comparator_skew", tmp_path)
    assert code == 1 and not figures


def test_comparator_skew_without_valid_fails(tmp_path, capsys):
    write_skew(tmp_path, 0, 0, valid=0.0)
    code, _, _ = run_post(capsys, "comparator_skew", tmp_path)
    assert code == 1


def write_tie(folder, addresses, valid_rise=2e-9):
    time = np.arange(0, 1300e-9, 50e-12)
    reset = np.ones_like(time) * VDD
    flag3 = np.zeros_like(time)
    flag4 = np.zeros_like(time)
    valid = np.zeros_like(time)
    bits = {b: np.zeros_like(time) for b in (2, 1, 0)}
    for frame, address in enumerate(addresses):
        start = frame * 250e-9 + 62.5e-9
        end = (frame + 1) * 250e-9
        reset[(time > start) & (time < end)] = 0.0
        tie = start + 120e-9
        window = (time > tie) & (time < end + 40e-9)
        flag3[window] = VDD
        flag4[window] = VDD
        valid[(time > tie + valid_rise) & (time < end + 40e-9)] = VDD
        for b in (2, 1, 0):
            if address >> b & 1:
                bits[b][(time > tie + valid_rise - 0.5e-9) & (time < end + 40e-9)] = VDD
    rawfile.write(folder / "tree_tie.raw", "time",
                  {"time": time, "v(flag3)": flag3, "v(flag4)": flag4, "v(valid)": valid,
                   "v(addr_q2)": bits[2], "v(addr_q1)": bits[1], "v(addr_q0)": bits[0],
                   "v(ramp_reset)": reset})


def test_tree_tie_counts_wrong_addresses(tmp_path, capsys):
    write_tie(tmp_path, [3, 4, 4, 0, 7])
    code, figures, _ = run_post(capsys, "tree_tie", tmp_path)
    assert code == 0
    assert figures["wrong_frames"] == 2
    assert figures["latch_delay_ns"] == pytest.approx(2.0, abs=0.06)


def test_tree_tie_needs_five_frames(tmp_path, capsys):
    write_tie(tmp_path, [3, 4, 4])
    code, _, _ = run_post(capsys, "tree_tie", tmp_path)
    assert code == 1


def test_mirror_step_worst_channel(tmp_path, capsys):
    time = np.arange(0, 800e-9, 0.5e-9)
    rst = np.where((time % 250e-9) < 62.5e-9, VDD, 0.0)
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(rst)": rst}
    for channel in range(8):
        pin = 5e-6 if channel else 1e-6
        pin = 4.5e-6 if channel == 1 else pin
        error = {0: 0.04, 3: -0.07}.get(channel, 0.01)
        vectors[f"i(vout{channel})"] = np.full_like(time, -pin * (1 + error))
        vectors[f"i(vpin{channel})"] = np.full_like(time, pin)
    rawfile.write(tmp_path / "mirror_step.raw", "time", vectors)
    code, figures, _ = run_post(capsys, "mirror_step", tmp_path)
    assert code == 0
    assert figures["leftover_pct"] == pytest.approx(7.0, abs=1e-6)
    # channel 0 delivers 1.04 uA against channel 1's 4.545 uA
    assert figures["order_margin_pct"] == pytest.approx(100 * (1.04 / 4.545 - 1), rel=1e-6)


# history

def write_history(folder, shifts_ns, held_ns=100.0, step_ns=2.0, frames=12):
    """Flag 7 crossing held_ns after each ramp start, frames 2 and 3 earlier
    by step_ns, and the stepped frames later by their shift."""
    period = 250e-9
    time = np.arange(0, frames * period + 50e-9, 0.1e-9)
    rst = np.zeros_like(time)
    flag = np.zeros_like(time)
    for frame in range(frames):
        start = frame * period
        rst[(time >= start) & (time < start + 62.5e-9)] = VDD
        crossing = held_ns + shifts_ns.get(frame, 0.0)
        if frame in (2, 3):
            crossing -= step_ns
        rise = start + 62.5e-9 + crossing * 1e-9
        flag[(time >= rise) & (time < start + period - 10e-9)] = VDD
    rawfile.write(folder / "history.raw", "time",
                  {"time": time, "v(vdd)": np.full_like(time, VDD), "v(rst)": rst, "v(flag7)": flag})


def test_history_late_step_reads_low(tmp_path, capsys):
    write_history(tmp_path, {11: 2.0})
    code, figures, _ = run_post(capsys, "history", tmp_path)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(2.0, abs=0.02)
    assert figures["worst_signed_pct"] == pytest.approx(-2.0, abs=0.02)
    assert figures["worst_previous_ua"] == 5.5


@pytest.mark.parametrize("early, late, worst, signed", [
    (5, 7, 2.0, -1.5), (7, 5, 1.0, -1.5)])
def test_history_picks_largest_magnitude(tmp_path, capsys, early, late, worst, signed):
    write_history(tmp_path, {early: -1.0, late: 3.0}, step_ns=4.0)
    code, figures, _ = run_post(capsys, "history", tmp_path)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(1.5, abs=0.02)
    assert figures["worst_signed_pct"] == pytest.approx(signed, abs=0.02)
    assert figures["worst_previous_ua"] == worst


def test_history_missing_flag_fails(tmp_path, capsys):
    write_history(tmp_path, {9: 500.0})
    code, figures, err = run_post(capsys, "history", tmp_path)
    assert code == 1 and not figures and "frame 9" in err


def test_history_short_run_fails(tmp_path, capsys):
    write_history(tmp_path, {}, frames=11)
    code, figures, err = run_post(capsys, "history", tmp_path)
    assert code == 1 and not figures
