# ---------------------------------------------------------------------------
# post.py    figures of each bench from its raw file
# ---------------------------------------------------------------------------
"""python3 -m mintree.post BENCH [FOLDER]

Reads FOLDER/BENCH.raw (FOLDER defaults to $SIGNOFF_DIR) and prints the
bench's figures as 'name = value'. Any missing file, vector or edge is an
error with a non-zero exit, never a figure.
"""

import os
import sys
from pathlib import Path

import numpy as np

from mintree import frames as frame_tables
from mintree import frames_decode as decode
from mintree import raw
from mintree.measure import MeasureError, crossings, first_crossing, offset_pct, phase_margin

FLAGS = [f"v(xmacro.flag{k})" for k in range(8)]
ADDRESS = ["v(address2)", "v(address1)", "v(address0)"]
ADDR_Q = ["v(addr_q2)", "v(addr_q1)", "v(addr_q0)"]


def _vdd(plot):
    return float(np.median(plot["v(vdd)"]))


# ---------------------------------------------------------------------------
# Whole macro
# ---------------------------------------------------------------------------

def macro(bench, plot):
    time = plot.scale
    vdd = _vdd(plot)
    expected = frame_tables.expected_addresses(bench)
    starts = decode.frame_starts(time, plot["v(frame)"], vdd)
    if starts.size < len(expected) + 1:
        raise MeasureError(f"{starts.size} frame strobes, {len(expected) + 1} needed")
    found = decode.reports(time, vdd, starts, plot["v(ready)"], plot["v(timeout)"],
                           [plot[name] for name in ADDRESS])
    figures = {"correct_frames": decode.correct_frames(found, expected)}
    for frame, address in enumerate(expected):
        if address is None:
            continue
        mine = [f"{r.kind} {r.address}" if r.address is not None else r.kind
                for r in found if r.frame == frame]
        print(f"frame {frame}: expected {address}, got {', '.join(mine) or 'nothing'}")

    scored = [frame for frame, address in enumerate(expected) if address is not None]
    delays = decode.latch_delays(time, vdd, starts, plot["v(ramp_reset)"],
                                 [plot[name] for name in FLAGS], plot["v(valid)"],
                                 [plot[name] for name in ADDR_Q], scored)
    if not delays:
        raise MeasureError("no scored frame latched an address")
    figures["latch_delay_ns"] = 1e9 * max(delays.values())
    figures["supply_ua"] = 1e6 * decode.supply_current(
        time, plot["i(vdd)"], plot["i(vbench)"], starts[scored[0]], starts[scored[-1] + 1])
    return figures


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

def mirror_loop(plot):
    margin, unity = phase_margin(plot.scale, plot["loopgain"])
    return {"phase_margin_deg": margin, "unity_gain_mhz": unity / 1e6}


def offset(plot):
    """Frames by ramp start; the last two are frame A and frame B.

    Crossing times count from each frame's own ramp start.
    """
    time = plot.scale
    vdd = _vdd(plot)
    reset = plot["v(rst)"]
    ramp_starts = crossings(time, reset, vdd / 2, "fall")
    if ramp_starts.size < 2:
        raise MeasureError("offset run needs two ramp starts")
    start_a, start_b = ramp_starts[-2], ramp_starts[-1]
    edges = {}
    for name in ("flag0", "flag7"):
        for frame, start, stop in (("a", start_a, start_b), ("b", start_b, time[-1])):
            edge = first_crossing(time, plot[f"v({name})"], vdd / 2, "rise", start, stop)
            if edge is None:
                raise MeasureError(f"{name} did not rise in frame {frame}")
            edges[name, frame] = edge - start
    return {"offset_pct": offset_pct(edges["flag0", "a"], edges["flag7", "a"],
                                     edges["flag0", "b"])}


def detector(plot):
    """The last frame's ramp start to its flag; earlier frames settle."""
    time = plot.scale
    vdd = _vdd(plot)
    starts = crossings(time, plot["v(rst)"], vdd / 2, "fall")
    if starts.size == 0:
        raise MeasureError("the ramp never starts")
    start = starts[-1]
    flag = first_crossing(time, plot["v(flag)"], vdd / 2, "rise", after=start)
    if flag is None:
        raise MeasureError("the flag never rises after the ramp start")
    trip = float(np.interp(flag, time, plot["v(xchannel.ramp)"]))
    return {"crossing_1u_ns": 1e9 * (flag - start), "trip_v": trip}


def _decision(skews, levels, threshold):
    """Skew at which the decision flips, from one sweep.

    Steps read low before the flip and high after it. Where the readings
    overlap (a low read at a larger skew than a high read) the band edge of
    larger magnitude is returned, so a non-monotonic sweep is never kinder.
    """
    high = levels > threshold
    if high.all() or not high.any():
        raise MeasureError("the decision never flips across the sweep")
    if high[np.argmin(skews)] or not high[np.argmax(skews)]:
        raise MeasureError("the sweep's ends read the wrong way round")
    largest_low = float(skews[~high].max())
    smallest_high = float(skews[high].min())
    if largest_low < smallest_high:
        return 0.5 * (largest_low + smallest_high)
    return max(largest_low, smallest_high, key=abs)


def comparator_skew(plot):
    """Decision point of a time comparator, swept up and swept down."""
    skews = plot["skew_ps"]
    figures = {}
    for sweep in ("from0", "from1"):
        valid = plot[f"valid_{sweep}"]
        threshold = 0.5 * float(valid.max())
        if not (valid > threshold).all() or threshold < 0.5:
            raise MeasureError(f"VALID was low at a step of the {sweep} sweep")
        figures[f"decision_{sweep}_ps"] = _decision(skews, plot[f"addr_q0_{sweep}"], threshold)
    figures["decision_abs_ps"] = max(abs(value) for value in figures.values())
    return figures


TIE_SKEWS_PS = (0, 1, -1, 10, -10)


def tree_tie(plot):
    """Flags 3 and 4 tied: every frame must give address 3 or 4 with VALID.

    A frame opens where RAMP_RESET falls and is read 30 ns after it rises
    again, just before CLEAR.
    """
    time = plot.scale
    reset = plot["v(ramp_reset)"]
    vdd = float(reset.max())
    opens = crossings(time, reset, vdd / 2, "fall")
    closes = crossings(time, reset, vdd / 2, "rise")
    frames = []
    for start in opens:
        later = closes[closes > start]
        if later.size:
            frames.append((start, float(later[0]) + 30e-9))
    if len(frames) != len(TIE_SKEWS_PS):
        raise MeasureError(f"{len(frames)} frames found, {len(TIE_SKEWS_PS)} expected")

    wrong = 0
    delays = []
    bits = [plot["v(addr_q2)"], plot["v(addr_q1)"], plot["v(addr_q0)"]]
    for (start, read), skew in zip(frames, TIE_SKEWS_PS):
        if read > time[-1]:
            raise MeasureError("the run ends before the last frame is read")
        address = 0
        for bit in bits:
            address = 2 * address + int(np.interp(read, time, bit) > vdd / 2)
        valid_before = np.interp(start, time, plot["v(valid)"]) > vdd / 2
        valid_read = np.interp(read, time, plot["v(valid)"]) > vdd / 2
        good = address in (3, 4) and valid_read and not valid_before
        wrong += not good
        print(f"skew {skew:+d} ps: address {address}, VALID {'high' if valid_read else 'low'}")

        flags = [first_crossing(time, plot[name], vdd / 2, "rise", start, read)
                 for name in ("v(flag3)", "v(flag4)")]
        if None in flags:
            raise MeasureError(f"a tied flag did not rise in the {skew:+d} ps frame")
        decisive = max(flags)
        latched = first_crossing(time, plot["v(valid)"], vdd / 2, "rise", decisive, read)
        if latched is None:
            continue
        for bit in bits:
            for edge in ("rise", "fall"):
                moves = crossings(time, bit, vdd / 2, edge)
                moves = moves[(moves > decisive) & (moves < read)]
                if moves.size:
                    latched = max(latched, float(moves[-1]))
        delays.append(latched - decisive)
    if not delays:
        raise MeasureError("no tie frame latched")
    return {"wrong_frames": wrong, "latch_delay_ns": 1e9 * max(delays)}


def mirror_step(plot):
    """Leftover mirror error at each ramp start after the settling frame.

    The error of a channel is its output copy against its pin current at
    the instant the ramps start, relative to the pin current.
    """
    time = plot.scale
    vdd = _vdd(plot)
    starts = crossings(time, plot["v(rst)"], vdd / 2, "fall")
    if starts.size < 2:
        raise MeasureError("the step run needs a settling frame and one more")
    if starts.size < 3:
        raise MeasureError("the step run needs its settling frame and frames 1 and 2")
    worst = 0.0
    outputs = {}
    for frame, start in enumerate(starts[1:], start=1):
        errors = []
        for channel in range(8):
            out = abs(np.interp(start, time, plot[f"i(vout{channel})"]))
            pin = abs(np.interp(start, time, plot[f"i(vpin{channel})"]))
            if pin <= 0:
                raise MeasureError(f"channel {channel} has no input current")
            errors.append(100.0 * (out - pin) / pin)
            outputs[frame, channel] = out
        print("frame {}: {}".format(frame, " ".join(f"{e:+.2f}%" for e in errors)))
        worst = max(worst, max(abs(e) for e in errors))
    # frame 2: channel 0 has just risen from 1 uA and must still deliver more
    # than channel 1, the frame's true smallest input
    margin = 100.0 * (outputs[2, 0] - outputs[2, 1]) / outputs[2, 1]
    return {"leftover_pct": worst, "order_margin_pct": margin}


BENCHES = {
    "mirror_step": mirror_step,
    "comparator_skew": comparator_skew,
    "tree_tie": tree_tie,
    "mirror_loop": mirror_loop,
    "offset": offset,
    "detector": detector,
}


def figures(bench, folder):
    path = Path(folder) / f"{bench}.raw"
    plot = raw.read_one(path)
    if bench in frame_tables.FRAMES:
        return macro(bench, plot)
    if bench not in BENCHES:
        raise MeasureError(f"no figures are defined for bench '{bench}'")
    return BENCHES[bench](plot)


def main(argv):
    if not argv or len(argv) > 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: no folder given and SIGNOFF_DIR is unset", file=sys.stderr)
        return 2
    try:
        results = figures(argv[0], folder)
    except (MeasureError, raw.RawError) as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
