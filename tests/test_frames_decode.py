import numpy as np
import pytest

from macro_waves import VDD, macro_run
from mintree import frames_decode as decode
from mintree.measure import MeasureError

FLAGS = [f"v(xmacro.flag{k})" for k in range(8)]


def decode_run(waves, expected):
    time, s = waves.time, waves.signals
    starts = decode.frame_starts(time, s["v(frame)"], VDD)
    found = decode.reports(time, VDD, starts, s["v(ready)"], s["v(timeout)"],
                           [s["v(address2)"], s["v(address1)"], s["v(address0)"]])
    return starts, found, decode.correct_frames(found, expected)


def test_reports_are_assigned_to_the_previous_frame():
    waves = macro_run([6, 1, None, 3], [2e-9] * 4)
    starts, found, correct = decode_run(waves, [6, 1, 2, 3])
    assert [(r.frame, r.kind, r.address) for r in found] == [
        (0, "ready", 6), (1, "ready", 1), (2, "timeout", None), (3, "ready", 3)]
    assert correct == 3


def test_wrong_address_and_unscored_frames():
    waves = macro_run([5, 4, 3], [2e-9] * 3)
    _, _, correct = decode_run(waves, [None, 4, 2])
    assert correct == 1


def test_no_strobe_fails():
    waves = macro_run([1], [2e-9])
    waves.signals["v(frame)"][:] = 0
    with pytest.raises(MeasureError):
        decode_run(waves, [1])


@pytest.mark.parametrize("delays", [[2e-9, 5e-9, 1e-9], [5e-9, 1e-9, 2e-9]])
def test_latch_delay_worst_in_either_order(delays):
    waves = macro_run([1, 2, 3], delays)
    time, s = waves.time, waves.signals
    starts = decode.frame_starts(time, s["v(frame)"], VDD)
    measured = decode.latch_delays(time, VDD, starts, s["v(ramp_reset)"],
                                   [s[name] for name in FLAGS], s["v(valid)"],
                                   [s[f"v(addr_q{b})"] for b in (2, 1, 0)], [0, 1, 2])
    assert max(measured.values()) == pytest.approx(5e-9, abs=20e-12)
    assert sorted(measured.values()) == pytest.approx(sorted(delays), abs=20e-12)


def test_latch_delay_skips_a_frame_without_valid():
    waves = macro_run([1, None], [2e-9, 2e-9])
    time, s = waves.time, waves.signals
    starts = decode.frame_starts(time, s["v(frame)"], VDD)
    measured = decode.latch_delays(time, VDD, starts, s["v(ramp_reset)"],
                                   [s[name] for name in FLAGS], s["v(valid)"],
                                   [s[f"v(addr_q{b})"] for b in (2, 1, 0)], [0, 1])
    assert list(measured) == [0]


def test_supply_current_known_answer():
    time = np.linspace(0, 1e-6, 101)
    supply = np.full_like(time, -50e-6)
    bench = np.full_like(time, 20e-6)
    assert decode.supply_current(time, supply, bench, 0.1e-6, 0.9e-6) == pytest.approx(30e-6)
    with pytest.raises(MeasureError):
        decode.supply_current(time, -supply, bench, 0.1e-6, 0.9e-6)
