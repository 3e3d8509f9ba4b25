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


BENCHES = {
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
