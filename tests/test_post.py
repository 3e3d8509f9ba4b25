# ---------------------------------------------------------------------------
# test_post.py    bench figures from synthetic runs
# ---------------------------------------------------------------------------
import numpy as np
import pytest
from pathlib import Path

import rawfile
from postrun import run_post
from macro_waves import VDD, macro_run
from mintree.frames import (HistoryFrame, bad_input_frames, expected_addresses, history_frames,
                            history_plan, pair_frames, slew_frames)
from mintree.stimulus import deck_text, reference_lines


def write_macro(folder, bench, results, supply=-60e-6, bench_current=22e-6, extra=None):
    waves = macro_run(results, [2.5e-9] * len(results))
    if extra:
        extra(waves)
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
    assert figures["flag_to_sample_ns"] == pytest.approx(95.4, abs=0.05)


def test_proof_counts_a_swapped_address(tmp_path, capsys):
    results = expected_addresses("proof")
    results[3], results[4] = results[4], results[3]
    write_macro(tmp_path, "proof", results)
    code, figures, _ = run_post(capsys, "proof", tmp_path)
    assert code == 0
    assert figures["correct_frames"] == 8


def test_proof_counts_a_strobe_before_the_first_report(tmp_path, capsys):
    def early(waves):
        start = waves.frame_start(1) + 2 * 15.625e-9
        waves.pulse("v(ready)", start, start + 15.625e-9)

    write_macro(tmp_path, "proof", expected_addresses("proof"), extra=early)
    code, figures, out = run_post(capsys, "proof", tmp_path)
    assert code == 0
    assert figures["correct_frames"] == 9
    assert "frame 1 before the first report: got ready 0  WRONG" in out


def test_proof_run_without_the_last_report_fails(tmp_path, capsys):
    waves = macro_run(expected_addresses("proof"), [2.5e-9] * 10, count=11)
    vectors = {"time": waves.time, **waves.signals,
               "i(vdd)": np.full_like(waves.time, -60e-6),
               "i(vbench)": np.full_like(waves.time, 22e-6)}
    rawfile.write(tmp_path / "proof.raw", "time", vectors)
    code, figures, err = run_post(capsys, "proof", tmp_path)
    assert code == 1 and not figures and "12 needed" in err


def test_proof_without_sample_fails(tmp_path, capsys):
    def no_sample(waves):
        del waves.signals["v(sample)"]

    write_macro(tmp_path, "proof", expected_addresses("proof"), extra=no_sample)
    code, figures, err = run_post(capsys, "proof", tmp_path)
    assert code == 1 and not figures and "v(sample)" in err


def test_pair_ignores_its_entry_frames(tmp_path, capsys):
    results = [7, 6] + expected_addresses("pair")[2:]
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


def write_offset(folder, inputs, step=0.02, ramps=4, drift=1.0):
    """Flags 0 and 7 crossing at charge / current from each ramp start; the
    last ramp has channel 0 raised by step and every crossing stretched by
    drift."""
    time = np.arange(0, ramps * 250e-9, 10e-12)
    charge = 0.6 * 200e-15
    rst = np.full_like(time, VDD)
    flag0 = np.zeros_like(time)
    flag7 = np.zeros_like(time)
    conversions = list(inputs) + [(inputs[0][0] * (1 + step), inputs[0][1])]
    for frame in range(ramps):
        start = frame * 250e-9 + 46.875e-9
        end = (frame + 1) * 250e-9
        rst[(time > start) & (time < end)] = 0.0
        i0, i7 = conversions[frame - ramps + 3] if frame >= ramps - 3 else (1e-6, 1e-6)
        stretch = drift if frame == ramps - 1 else 1.0
        flag0[(time > start + stretch * charge / i0) & (time < end)] = VDD
        flag7[(time > start + stretch * charge / i7) & (time < end)] = VDD
    rawfile.write(folder / "offset.raw", "time",
                  {"time": time, "v(vdd)": np.full_like(time, VDD), "v(rst)": rst,
                   "v(flag0)": flag0, "v(flag7)": flag7})


@pytest.mark.parametrize("a, b", [(1.01, 0.995), (0.995, 1.01)])
def test_offset_of_both_copiers(tmp_path, capsys, a, b):
    write_offset(tmp_path, [(a * 1e-6, 1e-6), (b * 1e-6, 1e-6)])
    code, figures, _ = run_post(capsys, "offset", tmp_path)
    assert code == 0
    # channel 0 copies 1% more in one copier and 0.5% less in the other
    assert figures["offset_a_pct"] == pytest.approx(100 * (a - 1), abs=0.03)
    assert figures["offset_b_pct"] == pytest.approx(100 * (b - 1), abs=0.03)
    assert figures["offset_pct"] == pytest.approx(1.0, abs=0.03)


def test_offset_step_is_read_against_channel_7(tmp_path, capsys):
    # every crossing of the step conversion 0.3% later, as while VBPC settles
    write_offset(tmp_path, [(1.01e-6, 1e-6), (0.995e-6, 1e-6)], drift=1.003)
    code, figures, _ = run_post(capsys, "offset", tmp_path)
    assert code == 0
    assert figures["offset_a_pct"] == pytest.approx(1.0, abs=0.03)
    assert figures["offset_b_pct"] == pytest.approx(-0.5, abs=0.03)


def test_offset_takes_the_larger_negative(tmp_path, capsys):
    write_offset(tmp_path, [(0.99e-6, 1e-6), (1.005e-6, 1e-6)])
    code, figures, _ = run_post(capsys, "offset", tmp_path)
    assert code == 0
    assert figures["offset_pct"] == pytest.approx(-1.0, abs=0.03)


def test_offset_without_the_step_fails(tmp_path, capsys):
    write_offset(tmp_path, [(1e-6, 1e-6), (1e-6, 1e-6)], step=0.0)
    code, figures, err = run_post(capsys, "offset", tmp_path)
    assert code == 1 and not figures and "step" in err


def test_offset_short_run_fails(tmp_path, capsys):
    write_offset(tmp_path, [(1e-6, 1e-6), (1e-6, 1e-6)], ramps=2)
    code, figures, _ = run_post(capsys, "offset", tmp_path)
    assert code == 1 and not figures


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


# history

def write_history(folder, shifts_ns, held_ns=100.0, step_ns=(2.0, 2.0), copier_b_ns=0.0,
                  frames=None):
    """Flags 5, 6 and 7 crossing held_ns after each ramp start. Frame n is
    converted in the ramp of frame n + 1. The step references cross earlier
    by step_ns (copier A, copier B), copier B's frames later by copier_b_ns,
    and the frames in shifts_ns later by their shift, on flag 7 alone or on
    the flag that a key (channel, frame) names."""
    table = history_frames()
    frames = len(table) + 1 if frames is None else frames
    period = 250e-9
    time = np.arange(0, frames * period, 0.1e-9)
    rst = np.zeros_like(time)
    flags = {channel: np.zeros_like(time) for channel in (5, 6, 7)}
    for ramp in range(frames):
        start = ramp * period
        rst[(time >= start) & (time < start + 46.875e-9)] = VDD
        sampled = ramp - 1
        for channel, flag in flags.items():
            crossing = held_ns
            if 0 <= sampled < len(table):
                shift = shifts_ns.get((channel, sampled), 0.0)
                if channel == 7:
                    shift += shifts_ns.get(sampled, 0.0)
                crossing += shift + copier_b_ns * (sampled % 2)
                if table[sampled].role == "step":
                    crossing -= step_ns[sampled % 2]
            rise = start + 46.875e-9 + crossing * 1e-9
            flag[(time >= rise) & (time < start + period - 10e-9)] = VDD
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(rst)": rst}
    vectors.update({f"v(flag{channel})": flag for channel, flag in flags.items()})
    rawfile.write(folder / "history.raw", "time", vectors)


def measured_frame(previous):
    return history_plan(history_frames())[previous][0]


def test_history_frame_order():
    frames = history_frames()
    plan = history_plan(frames)
    assert len(frames) == 21
    assert sorted(plan) == [1.0e-6, 2.0e-6, 2.3e-6, 3.5e-6, 5.5e-6]
    for previous, (measured, held, step) in plan.items():
        # the measuring copier sampled the previous value last, and its twin
        # delivers it beside the measured frame
        assert [frames[n].value for n in (measured - 2, measured - 1, measured)] == \
            [previous, previous, "final"]
        assert measured % 2 == held % 2 == step % 2
        assert [frames[n].value for n in (held - 2, held - 1, held)] == ["final"] * 3
        assert [frames[n].value for n in (step - 2, step)] == ["final", "1.02*final"]
    assert {measured % 2 for measured, _, _ in plan.values()} == {0, 1}


def test_history_plan_refuses_alternating_frames():
    # P, F, P, F: the copier that samples F last sampled F, so it never steps
    frames = [HistoryFrame("final"), HistoryFrame("final", "held"),
              HistoryFrame("final"), HistoryFrame("1.02*final", "step"),
              HistoryFrame(2e-6, "previous"), HistoryFrame("final", "measured", 2e-6)]
    with pytest.raises(ValueError, match="frame 5"):
        history_plan(frames)


def test_history_plan_refuses_a_reference_on_the_other_copier():
    frames = history_frames()
    held = [n for n, frame in enumerate(frames) if frame.role == "held"]
    frames[held[1]] = HistoryFrame("final")
    with pytest.raises(ValueError, match="held"):
        history_plan(frames)


def test_history_late_step_reads_low(tmp_path, capsys):
    write_history(tmp_path, {measured_frame(5.5e-6): 2.0})
    code, figures, _ = run_post(capsys, "history", tmp_path)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(2.0, abs=0.02)
    assert figures["worst_signed_pct"] == pytest.approx(-2.0, abs=0.02)
    assert figures["worst_previous_ua"] == 5.5
    assert figures["worst_final_ua"] == pytest.approx(1.03)
    assert figures["error_1u03_after_5u5_pct"] == pytest.approx(-2.0, abs=0.02)
    assert figures["error_1u03_after_1u0_pct"] == pytest.approx(0.0, abs=0.02)
    assert figures["error_5u0_after_5u5_pct"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("channel, final", [(5, 5.0), (6, 2.0)])
def test_history_reads_every_stepped_channel(tmp_path, capsys, channel, final):
    write_history(tmp_path, {(channel, measured_frame(2.3e-6)): -1.0})
    code, figures, _ = run_post(capsys, "history", tmp_path)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(1.0, abs=0.02)
    assert figures["worst_signed_pct"] == pytest.approx(1.0, abs=0.02)
    assert figures["worst_final_ua"] == pytest.approx(final)
    assert figures["worst_previous_ua"] == 2.3


@pytest.mark.parametrize("early, late, worst, signed", [
    (1.0e-6, 2.3e-6, 2.3, -1.5), (2.3e-6, 1.0e-6, 1.0, -1.5)])
def test_history_picks_largest_magnitude(tmp_path, capsys, early, late, worst, signed):
    write_history(tmp_path, {measured_frame(early): -1.0, measured_frame(late): 3.0},
                  step_ns=(4.0, 4.0))
    code, figures, _ = run_post(capsys, "history", tmp_path)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(1.5, abs=0.02)
    assert figures["worst_signed_pct"] == pytest.approx(signed, abs=0.02)
    assert figures["worst_previous_ua"] == worst


def test_history_refers_each_copier_to_its_own_references(tmp_path, capsys):
    # copier B crosses 3 ns later in every frame and steps by 4 ns, copier A
    # by 2 ns; a 1 ns shift on each copier reads 1% and 0.5%
    write_history(tmp_path, {measured_frame(1.0e-6): 1.0, measured_frame(2.0e-6): 1.0},
                  step_ns=(2.0, 4.0), copier_b_ns=3.0)
    code, figures, _ = run_post(capsys, "history", tmp_path)
    assert code == 0
    assert measured_frame(1.0e-6) % 2 == 0 and measured_frame(2.0e-6) % 2 == 1
    assert figures["error_1u03_after_1u0_pct"] == pytest.approx(-1.0, abs=0.02)
    assert figures["error_1u03_after_2u0_pct"] == pytest.approx(-0.5, abs=0.02)
    assert figures["error_1u03_after_3u5_pct"] == pytest.approx(0.0, abs=0.02)
    assert figures["copier_ab_1u03_pct"] == pytest.approx(-3.0, abs=0.02)


def test_history_missing_flag_fails(tmp_path, capsys):
    frame = measured_frame(3.5e-6)
    write_history(tmp_path, {frame: 500.0})
    code, figures, err = run_post(capsys, "history", tmp_path)
    assert code == 1 and not figures and f"frame {frame}" in err


def test_history_short_run_fails(tmp_path, capsys):
    write_history(tmp_path, {}, frames=21)
    code, figures, err = run_post(capsys, "history", tmp_path)
    assert code == 1 and not figures and "22 needed" in err


# bad inputs

# ladder, open, 0.5 uA, tie, channel 1 open twice and back twice, the frame
# converted without IBIAS, two frames without it, two timeouts, then right
BAD_ALLOWED = [3, None, None, 6, None, None, 6, 6, 3, None, None, None, None, 7, 4, 1, 6]


def write_bad_inputs(folder, results, count=None, extra=None):
    waves = macro_run(results, [2.5e-9] * len(results), count)
    if extra:
        extra(waves)
    rawfile.write(folder / "bad_inputs.raw", "time", {"time": waves.time, **waves.signals})


def test_bad_inputs_allowed_run(tmp_path, capsys):
    write_bad_inputs(tmp_path, BAD_ALLOWED)
    code, figures, _ = run_post(capsys, "bad_inputs", tmp_path)
    assert code == 0
    assert figures["wrong_reports"] == 0
    assert figures["recovery_frames"] == 2
    assert figures["flag_to_sample_ns"] == pytest.approx(95.4, abs=0.05)


@pytest.mark.parametrize("frame, address", [
    (3, 3), (1, 5), (5, 6), (6, 1), (7, None), (9, 0), (16, None)])
def test_bad_inputs_counts_a_report_the_table_refuses(tmp_path, capsys, frame, address):
    results = list(BAD_ALLOWED)
    results[frame] = address
    write_bad_inputs(tmp_path, results)
    code, figures, out = run_post(capsys, "bad_inputs", tmp_path)
    assert code == 0
    if frame == 16:
        # a late timeout is allowed, but normal reports have not resumed
        assert figures["wrong_reports"] == 0
        assert "recovery_frames" not in figures
    else:
        assert figures["wrong_reports"] == 1
        assert f"frame {frame}:" in out and "WRONG" in out


@pytest.mark.parametrize("frame, address", [(8, None), (10, 7), (10, None), (11, 5)])
def test_bad_inputs_frames_beside_the_loss_take_a_timeout_or_the_address(
        tmp_path, capsys, frame, address):
    results = list(BAD_ALLOWED)
    results[frame] = address
    write_bad_inputs(tmp_path, results)
    code, figures, _ = run_post(capsys, "bad_inputs", tmp_path)
    assert code == 0 and figures["wrong_reports"] == 0


def test_bad_inputs_tie_takes_either_address(tmp_path, capsys):
    results = list(BAD_ALLOWED)
    results[3] = 1
    write_bad_inputs(tmp_path, results)
    code, figures, _ = run_post(capsys, "bad_inputs", tmp_path)
    assert code == 0 and figures["wrong_reports"] == 0


def test_bad_inputs_counts_a_strobe_before_the_first_report(tmp_path, capsys):
    def early(waves):
        start = waves.frame_start(0) + 2 * 15.625e-9
        waves.pulse("v(timeout)", start, start + 15.625e-9)

    write_bad_inputs(tmp_path, BAD_ALLOWED, extra=early)
    code, figures, out = run_post(capsys, "bad_inputs", tmp_path)
    assert code == 0
    assert figures["wrong_reports"] == 1
    assert "frame 0 before the first report: got timeout  WRONG" in out


def test_bad_inputs_short_run_fails(tmp_path, capsys):
    write_bad_inputs(tmp_path, BAD_ALLOWED, count=len(BAD_ALLOWED) + 1)
    code, figures, _ = run_post(capsys, "bad_inputs", tmp_path)
    assert code == 1 and not figures


def test_bad_input_frames_follow_the_table():
    frames = bad_input_frames()
    assert len(frames) == len(BAD_ALLOWED)
    assert frames[1].currents[5] == 0.0 and frames[1].addresses == ()
    assert frames[2].currents[2] == pytest.approx(0.5e-6) and frames[2].addresses == ()
    assert frames[3].addresses == (1, 6)
    # open in both copiers' samples, then 4% above the winner in both
    assert [frame.currents[1] for frame in frames[4:8]] == pytest.approx([0, 0, 1.25e-6, 1.25e-6])
    assert [frame.addresses for frame in frames[4:8]] == [(), (), (6,), (6,)]
    assert not any(frame.timeout for frame in frames[6:8])
    assert [frame.reference for frame in frames] == [True] * 9 + [False] * 2 + [True] * 6
    # only the frame sampled and converted without IBIAS must time out
    assert frames[9].addresses == () and frames[8].timeout and frames[10].timeout
    for frame in frames:
        inside = [current for current in frame.currents if 1e-6 <= current <= 5e-6]
        assert len(inside) >= 7


def test_stimulus_removes_the_reference_in_frames_9_and_10():
    text = deck_text("bad_inputs")
    assert ".subckt stimulus_bad_inputs IIN0" in text and "IBENCH IBIAS" in text
    source = text[text.index("IREFERENCE"):]
    assert "{tf0+2251.000n} -2u" in source and "{tf0+2751.000n} 0" in source
    assert "IREFERENCE" not in deck_text("proof")


def test_history_stimulus_follows_the_frame_table():
    text = deck_text("history")
    assert "IIN4 IIN4 IBENCH {others}" in text
    for channel in (5, 6, 7):
        source = text[text.index(f"IIN{channel} IIN{channel}"):text.index(f"RSRC{channel}")]
        assert f"+ 0 {{final{channel}}}" in source
        assert f"{{tf0+1001.000n}} {{1.02*final{channel}}}" in source
        # 1 uA in frames 6 and 7, the final value again in frame 8
        assert "{tf0+1501.000n} 1.0000e-06" in source
        assert f"{{tf0+2001.000n}} {{final{channel}}}" in source
        assert source.count("{tf0+") == 2 * 11


def test_stimulus_source_resistance_is_a_parameter_of_100_megohm():
    text = deck_text("proof")
    assert ".subckt stimulus_proof IIN0 IIN1 IIN2 IIN3 IIN4 IIN5 IIN6 IIN7 IBENCH params: rsrc=100meg" in text
    for channel in range(8):
        assert f"RSRC{channel} IIN{channel} IBENCH {{rsrc}}" in text
    assert "100meg" not in text.split("params:")[1].split("\n", 1)[1]


def test_proof_pin_sets_ten_gigohm_sources():
    deck = (Path(__file__).resolve().parent.parent / "bench" / "proof_pin.spice").read_text()
    assert "stimulus_proof rsrc=10g" in deck
    assert "write proof.raw" in deck


def test_stimulus_refuses_frames_that_start_without_reference():
    frames = bad_input_frames()
    frames[0], frames[9] = frames[9], frames[0]
    with pytest.raises(ValueError):
        reference_lines(frames)


def test_pair_winners_step_from_5u5_on_their_own_copier():
    frames = pair_frames()
    scored = [index for index, frame in enumerate(frames) if frame.scored]
    assert scored == [2, 3, 4, 5]
    for index in scored:
        winner = frames[index].winner
        assert frames[index - 2].currents[winner] == 5.5e-6
    # both copiers of the first winner step
    assert frames[3].winner == frames[2].winner


def test_slew_steps_both_copiers_of_channel_0():
    levels = [frame.currents[0] for frame in slew_frames()]
    assert levels == [1.0e-6, 1.0e-6, 5.0e-6, 5.0e-6, 1.0e-6, 1.0e-6]
    assert [slew_frames()[index].winner for index in (2, 3)] == [1, 1]
