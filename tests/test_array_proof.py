# ---------------------------------------------------------------------------
# test_array_proof.py    flag order figure of the drawn array's bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

import rawfile
from postrun import run_post
from macro_waves import VDD
from mintree.frames import proof_frames

CLOCK = 15.625e-9
FRAME = 16 * CLOCK
START = 7 * CLOCK
CHARGE = 0.6 * 200e-15          # trip voltage times ramp capacitance
BASE = 1e-6


def crossing_times():
    """Flag delay of each channel in each proof frame, from its current."""
    return [[CHARGE / (BASE * float(current.split("*")[1])) for current in frame.currents]
            for frame in proof_frames()]


def write_array(folder, delays, drop=None, frames=10, sample=True):
    """Ramps at clock 3 of frames 0 to frames; frame n is converted in the
    ramp of frame n + 1 and SAMPLE falls at clock 15 of every frame."""
    time = np.arange(0, START + (frames + 1) * FRAME + CLOCK, 20e-12)
    rst = np.full_like(time, VDD)
    falls = np.zeros_like(time)
    flags = np.zeros((8, time.size))
    for ramp_frame in range(frames + 1):
        ramp = START + ramp_frame * FRAME + 3 * CLOCK
        end = START + (ramp_frame + 1) * FRAME
        rst[(time >= ramp) & (time < end)] = 0.0
        falls[(time >= START + ramp_frame * FRAME) & (time < ramp + 12 * CLOCK)] = VDD
        if ramp_frame == 0:
            continue
        for channel in range(8):
            flags[channel, (time >= ramp + delays[ramp_frame - 1][channel]) & (time < end)] = VDD
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(rst)": rst}
    if sample:
        vectors["v(sample)"] = falls
    for channel in range(8):
        if channel != drop:
            vectors[f"v(flag{channel})"] = flags[channel]
    rawfile.write(folder / "array_proof.raw", "time", vectors)


def test_ladders_all_in_order(tmp_path, capsys):
    write_array(tmp_path, crossing_times())
    code, figures, _ = run_post(capsys, "array_proof", tmp_path)
    assert code == 0
    assert figures["correct_frames"] == 10
    # 120 ns at the smallest input, 3% below its rival: 120 (1 - 1/1.03)
    assert figures["order_margin_ns"] == pytest.approx(120 * (1 - 1 / 1.03), abs=0.03)
    # 120 ns of the smallest input from clock 3 to SAMPLE's fall at clock 15
    assert figures["flag_to_sample_ns"] == pytest.approx(187.5 - 120, abs=0.03)


def test_swapped_pair_counts_wrong(tmp_path, capsys):
    delays = crossing_times()
    for frame in (2, 6):
        winner = int(np.argmax(delays[frame]))
        rival = int(np.argsort(delays[frame])[-2])
        delays[frame][winner], delays[frame][rival] = delays[frame][rival], delays[frame][winner]
    write_array(tmp_path, delays)
    code, figures, _ = run_post(capsys, "array_proof", tmp_path)
    assert code == 0
    assert figures["correct_frames"] == 8
    assert figures["order_margin_ns"] == pytest.approx(-120 * (1 - 1 / 1.03), abs=0.03)


@pytest.mark.parametrize("tight", [1, 8])
def test_margin_is_the_worst_frame(tmp_path, capsys, tight):
    delays = crossing_times()
    other = 9 - tight
    for frame, gap in ((tight, 1.0e-9), (other, 2.0e-9)):
        winner = int(np.argmax(delays[frame]))
        rival = int(np.argsort(delays[frame])[-2])
        delays[frame][rival] = delays[frame][winner] - gap
    write_array(tmp_path, delays)
    code, figures, _ = run_post(capsys, "array_proof", tmp_path)
    assert code == 0
    assert figures["correct_frames"] == 10
    assert figures["order_margin_ns"] == pytest.approx(1.0, abs=0.03)


def test_missing_flag_vector_fails(tmp_path, capsys):
    write_array(tmp_path, crossing_times(), drop=5)
    code, figures, err = run_post(capsys, "array_proof", tmp_path)
    assert code == 1 and not figures and "flag5" in err


def test_flag_that_never_rises_fails(tmp_path, capsys):
    delays = crossing_times()
    delays[4][3] = 1.0                  # after the frame ends
    write_array(tmp_path, delays)
    code, figures, err = run_post(capsys, "array_proof", tmp_path)
    assert code == 1 and not figures and "frame 4" in err


def test_short_run_fails(tmp_path, capsys):
    write_array(tmp_path, crossing_times(), frames=9)
    code, figures, _ = run_post(capsys, "array_proof", tmp_path)
    assert code == 1 and not figures


def test_conversion_reads_the_frame_sampled_before_it(tmp_path, capsys):
    # flags of each frame shown in its own ramp, one frame early
    delays = crossing_times()
    write_array(tmp_path, delays[1:] + delays[:1])
    code, figures, _ = run_post(capsys, "array_proof", tmp_path)
    assert code == 0
    assert figures["correct_frames"] == 0


def test_missing_sample_fails(tmp_path, capsys):
    write_array(tmp_path, crossing_times(), sample=False)
    code, figures, err = run_post(capsys, "array_proof", tmp_path)
    assert code == 1 and not figures and "v(sample)" in err


def test_missing_raw_fails(tmp_path, capsys):
    code, figures, err = run_post(capsys, "array_proof", tmp_path)
    assert code == 1 and not figures and "no such raw file" in err
