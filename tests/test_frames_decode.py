# ---------------------------------------------------------------------------
# test_frames_decode.py    frame reports, pipeline and latch timing
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from macro_waves import CLOCK, EDGE, FRAME, LAST_FLAG, RAMP_CLOCK, SAMPLE_CLOCK, VDD, macro_run
from mintree import frames_decode as decode
from mintree.measure import MeasureError

FLAGS = [f"v(xmacro.flag{k})" for k in range(8)]

# last flag to SAMPLE's fall, both read at half swing on 100 ps edges
FLAG_TO_SAMPLE = (SAMPLE_CLOCK - RAMP_CLOCK) * CLOCK - LAST_FLAG - EDGE


def decode_run(waves, expected):
    time, s = waves.time, waves.signals
    starts = decode.frame_starts(time, s["v(frame)"], VDD)
    found = decode.reports(time, VDD, starts, s["v(ready)"], s["v(timeout)"],
                           [s["v(address2)"], s["v(address1)"], s["v(address0)"]])
    return starts, found, decode.correct_frames(found, expected)


def strobe(waves, name, frame, clock=2):
    report = waves.frame_start(frame) + clock * CLOCK
    waves.pulse(name, report, report + CLOCK)


def test_reports_are_assigned_two_frames_back():
    waves = macro_run([6, 1, None, 3], [2e-9] * 4)
    starts, found, correct = decode_run(waves, [6, 1, 2, 3])
    assert [(r.frame, r.kind, r.address) for r in found] == [
        (0, "ready", 6), (1, "ready", 1), (2, "timeout", None), (3, "ready", 3)]
    assert correct == 3


def test_report_one_frame_later_does_not_count():
    # the sequencer of the follower mirror reported at clock 2 of frame n + 1
    waves = macro_run([None, None, None], [2e-9] * 3)
    for frame, address in enumerate([5, 4, 3]):
        strobe(waves, "v(ready)", frame + 1)
        for bit in range(3):
            if address >> (2 - bit) & 1:
                start = waves.frame_start(frame + 1) + 2 * CLOCK
                waves.pulse(f"v(address{2 - bit})", start, start + CLOCK)
    waves.signals["v(timeout)"][:] = 0.0
    _, found, correct = decode_run(waves, [5, 4, 3])
    assert correct == 0
    assert [(r.frame, r.address) for r in found if r.armed] == [(0, 4), (1, 3)]


def test_report_two_frames_later_counts():
    waves = macro_run([5, 4, 3], [2e-9] * 3)
    _, _, correct = decode_run(waves, [5, 4, 3])
    assert correct == 3


@pytest.mark.parametrize("frame", [0, 1])
def test_strobe_before_the_first_report_counts_wrong(frame):
    waves = macro_run([5, 4, 3], [2e-9] * 3)
    strobe(waves, "v(timeout)", frame)
    _, found, correct = decode_run(waves, [5, 4, 3])
    assert [report.frame for report in decode.unarmed(found)] == [frame - 2]
    assert correct == 2


def test_wrong_address_and_unscored_frames():
    waves = macro_run([5, 4, 3], [2e-9] * 3)
    _, _, correct = decode_run(waves, [None, 4, 2])
    assert correct == 1


def test_no_strobe_fails():
    waves = macro_run([1], [2e-9])
    waves.signals["v(frame)"][:] = 0
    with pytest.raises(MeasureError):
        decode_run(waves, [1])


def latch_delays(waves, frames):
    time, s = waves.time, waves.signals
    starts = decode.frame_starts(time, s["v(frame)"], VDD)
    return decode.latch_delays(time, VDD, starts, s["v(ramp_reset)"],
                               [s[name] for name in FLAGS], s["v(valid)"],
                               [s[f"v(addr_q{b})"] for b in (2, 1, 0)], frames)


@pytest.mark.parametrize("delays", [[2e-9, 5e-9, 1e-9], [5e-9, 1e-9, 2e-9]])
def test_latch_delay_worst_in_either_order(delays):
    measured = latch_delays(macro_run([1, 2, 3], delays), [0, 1, 2])
    assert max(measured.values()) == pytest.approx(5e-9, abs=20e-12)
    assert [measured[frame] for frame in range(3)] == pytest.approx(delays, abs=20e-12)


def test_latch_delay_skips_a_frame_without_valid():
    measured = latch_delays(macro_run([1, None], [2e-9, 2e-9]), [0, 1])
    assert list(measured) == [0]


def test_latch_delay_needs_the_conversion_frame():
    waves = macro_run([1, 2], [2e-9, 2e-9], count=3)
    with pytest.raises(MeasureError, match="frame 2"):
        latch_delays(waves, [0, 1])


def flag_to_sample(waves, frames):
    time, s = waves.time, waves.signals
    starts = decode.frame_starts(time, s["v(frame)"], VDD)
    return decode.flag_to_sample(time, VDD, starts, s["v(ramp_reset)"],
                                 [s[name] for name in FLAGS], s["v(sample)"], frames)


def test_flag_to_sample_known_answer():
    measured = flag_to_sample(macro_run([1, 2], [2e-9] * 2), [0, 1])
    # ramp at clock 3, last flag 92 ns later, SAMPLE falls at clock 15
    assert FLAG_TO_SAMPLE == pytest.approx(95.4e-9, abs=1e-12)
    assert [measured[0], measured[1]] == pytest.approx([FLAG_TO_SAMPLE] * 2, abs=20e-12)


@pytest.mark.parametrize("late", [[30e-9, 100e-9], [100e-9, 30e-9]])
def test_flag_to_sample_reads_a_late_flag_in_either_order(late):
    measured = flag_to_sample(macro_run([1, 2], [2e-9] * 2, late_flags=late), [0, 1])
    # the 100 ns late flag comes 4.6 ns after SAMPLE has fallen
    assert min(measured.values()) == pytest.approx(FLAG_TO_SAMPLE - 100e-9, abs=20e-12)
    assert max(measured.values()) == pytest.approx(FLAG_TO_SAMPLE - 30e-9, abs=20e-12)


def test_flag_to_sample_without_a_sample_edge_fails():
    waves = macro_run([1, 2], [2e-9] * 2)
    fall = waves.frame_start(2) + SAMPLE_CLOCK * CLOCK
    waves.signals["v(sample)"][(waves.time > fall - 1e-9) & (waves.time < waves.frame_start(3) + 1e-9)] = VDD
    with pytest.raises(MeasureError, match="SAMPLE"):
        flag_to_sample(waves, [0, 1])


def test_flag_to_sample_skips_a_conversion_without_all_flags():
    waves = macro_run([1, 2], [2e-9] * 2)
    waves.signals["v(xmacro.flag3)"][waves.time > waves.frame_start(2)] = 0.0
    assert list(flag_to_sample(waves, [0, 1])) == [0]


def test_supply_current_known_answer():
    time = np.linspace(0, 1e-6, 101)
    supply = np.full_like(time, -50e-6)
    bench = np.full_like(time, 20e-6)
    assert decode.supply_current(time, supply, bench, 0.1e-6, 0.9e-6) == pytest.approx(30e-6)
    with pytest.raises(MeasureError):
        decode.supply_current(time, -supply, bench, 0.1e-6, 0.9e-6)


def test_a_held_conversion_is_skipped():
    # the sequencer kept ramp_reset high through frame 2, the conversion of frame 1
    waves = macro_run([1, None, 3], [2e-9] * 3)
    start = waves.frame_start(2)
    waves.signals["v(ramp_reset)"][(waves.time > start) & (waves.time < start + FRAME + 1e-9)] = VDD
    assert list(latch_delays(waves, [0, 1, 2])) == [0, 2]
    assert list(flag_to_sample(waves, [0, 1, 2])) == [0, 2]
