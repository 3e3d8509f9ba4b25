# ---------------------------------------------------------------------------
# post.py    figures of each bench from its raw file
# ---------------------------------------------------------------------------
"""python3 -m mintree.post BENCH [FOLDER]

Reads FOLDER/BENCH.raw (FOLDER defaults to $SIGNOFF_DIR) and prints the
bench's figures as 'name = value'. Any missing file, vector or edge is an
error with a non-zero exit, never a figure.

python3 -m mintree.post samples FOLDER FIGURE COUNT

Prints the count, mean and sigma of FIGURE over the sample runs in FOLDER.
"""

import os
import sys
from pathlib import Path

import numpy as np

from mintree import frames as frame_tables
from mintree import frames_decode as decode
from mintree import raw
from mintree.measure import (MeasureError, crossings, first_crossing, phase_margin,
                             referred_offset_pct)

FLAGS = [f"v(xmacro.flag{k})" for k in range(8)]
ADDRESS = ["v(address2)", "v(address1)", "v(address0)"]
ADDR_Q = ["v(addr_q2)", "v(addr_q1)", "v(addr_q0)"]


def _vdd(plot):
    return float(np.median(plot["v(vdd)"]))


# ---------------------------------------------------------------------------
# Whole macro
# ---------------------------------------------------------------------------

def _macro_reports(plot, vdd, frames):
    """Frame strobes and reports of a run that must report frames 0 to
    frames - 1, with the conversion of the last one closed by a strobe."""
    time = plot.scale
    starts = decode.frame_starts(time, plot["v(frame)"], vdd)
    needed = frames + decode.LATENCY
    if starts.size < needed:
        raise MeasureError(f"{starts.size} frame strobes, {needed} needed")
    found = decode.reports(time, vdd, starts, plot["v(ready)"], plot["v(timeout)"],
                           [plot[name] for name in ADDRESS])
    for report in decode.unarmed(found):
        print(f"frame {report.frame + decode.LATENCY} before the first report: "
              f"got {report.text()}  WRONG")
    return starts, found


def _flag_to_sample_ns(plot, vdd, starts, frames):
    margins = decode.flag_to_sample(plot.scale, vdd, starts, plot["v(ramp_reset)"],
                                    [plot[name] for name in FLAGS], plot["v(sample)"], frames)
    if not margins:
        raise MeasureError("no conversion raised all eight flags")
    return 1e9 * min(margins.values())


def macro(bench, plot):
    time = plot.scale
    vdd = _vdd(plot)
    expected = frame_tables.expected_addresses(bench)
    starts, found = _macro_reports(plot, vdd, len(expected))
    figures = {"correct_frames": decode.correct_frames(found, expected)}
    for frame, address in enumerate(expected):
        if address is None:
            continue
        mine = [report.text() for report in found if report.frame == frame]
        print(f"frame {frame}: expected {address}, got {', '.join(mine) or 'nothing'}")

    scored = [frame for frame, address in enumerate(expected) if address is not None]
    delays = decode.latch_delays(time, vdd, starts, plot["v(ramp_reset)"],
                                 [plot[name] for name in FLAGS], plot["v(valid)"],
                                 [plot[name] for name in ADDR_Q], scored)
    if not delays:
        raise MeasureError("no scored frame latched an address")
    figures["latch_delay_ns"] = 1e9 * max(delays.values())
    figures["flag_to_sample_ns"] = _flag_to_sample_ns(plot, vdd, starts, scored)

    # whole frames in which the scored inputs are converted
    figures["supply_ua"] = 1e6 * decode.supply_current(
        time, plot["i(vdd)"], plot["i(vbench)"], starts[scored[0] + 1], starts[scored[-1] + 2])
    return figures


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

def mirror_loop(plot):
    margin, unity = phase_margin(plot.scale, plot["loopgain"])
    return {"phase_margin_deg": margin, "unity_gain_mhz": unity / 1e6}


def offset(plot):
    """Offsets of both copiers from the last three conversions.

    Copier A converts the equal inputs first, copier B next, and copier A
    then converts channel 0 raised by 2%, which sets the time per percent
    for both. Crossing times count from each frame's own ramp start. The
    step is read against channel 7, because VBPC is still settling in the
    first frames after the start and moves every crossing by about 0.3%
    between the two conversions of copier A.
    offset_pct is the copier of the larger magnitude, so a sample is judged
    on its worse copier.
    """
    time = plot.scale
    vdd = _vdd(plot)
    ramp_starts = crossings(time, plot["v(rst)"], vdd / 2, "fall")
    if ramp_starts.size < 3:
        raise MeasureError("offset run needs three ramp starts")
    windows = {"a": (ramp_starts[-3], ramp_starts[-2]), "b": (ramp_starts[-2], ramp_starts[-1]),
               "step": (ramp_starts[-1], time[-1])}
    edges = {}
    for name in ("flag0", "flag7"):
        for frame, (start, stop) in windows.items():
            edge = first_crossing(time, plot[f"v({name})"], vdd / 2, "rise", start, stop)
            if edge is None:
                raise MeasureError(f"{name} did not rise in conversion {frame}")
            edges[name, frame] = edge - start
    figures = {}
    held = (edges["flag0", "a"], edges["flag7", "a"])
    stepped = (edges["flag0", "step"], edges["flag7", "step"])
    for copier in ("a", "b"):
        figures[f"offset_{copier}_pct"] = referred_offset_pct(
            edges["flag0", copier], edges["flag7", copier], held, stepped)
    figures["offset_pct"] = max(figures.values(), key=abs)
    return figures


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


# ---------------------------------------------------------------------------
# Bias generator
# ---------------------------------------------------------------------------

def bias_guard(plots):
    """Trip of the bias-lost guard in pin current, from a rising and a
    falling sweep of the reference source.

    The present level is the largest pin current of a sweep and the lost
    level the smallest, where the source is at zero and only the bench's
    100 MOhm draws on the pin. Both margins take the worse trip of the two
    sweeps.
    """
    if len(plots) != 2:
        raise MeasureError(f"the guard run needs a rising and a falling sweep, found {len(plots)}")
    trips = []
    present = []
    lost = []
    lifted = []
    for plot in plots:
        pin = np.asarray(plot["i(vpin)"], dtype=float)
        guard = plot["v(xbias.biasok)"]
        vdd = _vdd(plot)
        low, high = int(np.argmin(pin)), int(np.argmax(pin))
        if not pin[low] > 0.0:
            raise MeasureError("the pin current is not positive at the lost end; check the ammeter")
        if guard[low] > vdd / 2 or guard[high] < vdd / 2:
            raise MeasureError("the guard does not read lost at the lost end and present at the other")
        index = np.arange(pin.size, dtype=float)
        edges = np.concatenate([crossings(index, guard, vdd / 2, "rise"),
                                crossings(index, guard, vdd / 2, "fall")])
        trips.extend(np.interp(edges, index, pin))
        present.append(pin[high])
        lost.append(pin[low])
        lifted.append(vdd - float(plot["v(vbpc)"][low]))
    print("trips: " + ", ".join(f"{1e9 * trip:.1f} nA" for trip in trips))
    return {
        "present_margin": min(present) / max(trips),
        "lost_margin": min(trips) / max(lost),
        "trip_na": 1e9 * max(trips),
        "lost_na": 1e9 * max(lost),
        "vbpc_lost_mv": 1e3 * max(lifted),
    }


STARTUP_CASES = ("before", "after")
STARTUP_TOLERANCE = 10e-3


def bias_startup(plot):
    """Start of the bias with the reference applied before and after VDD.

    Each case is timed from the instant that both its supply and its
    reference pin current are above 90% of the steady case's, to the last
    instant at which VBN or VBPC lies more than 10 mV from the steady
    case's or the guard still reads the reference as lost.
    """
    time = plot.scale
    vdd = float(plot["v(vdd_steady)"][-1])
    steady_pin = float(plot["i(v.xsteady.vpin)"][-1])
    if not steady_pin > 0.0:
        raise MeasureError("the steady case draws no reference current; check the ammeter")
    figures = {"started": 0}
    for case in STARTUP_CASES:
        supply = plot[f"v(vdd_{case})"]
        pin = plot[f"i(v.x{case}.vpin)"]
        present = (supply >= 0.9 * vdd) & (pin >= 0.9 * steady_pin)
        if not present[-1]:
            raise MeasureError(f"the {case} case ends without its supply and reference")
        start = time[np.nonzero(~present)[0][-1] + 1] if not present.all() else time[0]
        away = ((np.abs(plot[f"v(x{case}.xbias.vbn)"] - plot["v(xsteady.xbias.vbn)"])
                 > STARTUP_TOLERANCE)
                | (np.abs(plot[f"v(x{case}.vbpc)"] - plot["v(xsteady.vbpc)"]) > STARTUP_TOLERANCE)
                | (plot[f"v(x{case}.xbias.biasok)"] < vdd / 2))
        if away[-1]:
            print(f"{case}: the bias has not started by the end of the run")
            continue
        settled = time[np.nonzero(away)[0][-1] + 1] if away.any() else time[0]
        figures["started"] += 1
        figures[f"start_{case}_us"] = 1e6 * max(0.0, settled - start)
    return figures


# ---------------------------------------------------------------------------
# Inputs outside the range
# ---------------------------------------------------------------------------

def bad_inputs(plot):
    """Every frame's report against the reports that its frame allows.

    A frame with no report, or more than one, is wrong, and so is every
    strobe in the first two frames. The recovery counts the frames from the
    first one sampled after IBIAS returns up to the first of the unbroken
    run of right addresses that ends the bench.
    """
    vdd = _vdd(plot)
    frames = frame_tables.bad_input_frames()
    starts, found = _macro_reports(plot, vdd, len(frames))

    wrong = len(decode.unarmed(found))
    right = []
    for index, frame in enumerate(frames):
        mine = [report for report in found if report.frame == index]
        allowed = [f"ready {address}" for address in frame.addresses]
        if frame.timeout:
            allowed.append("timeout")
        got = [report.text() for report in mine]
        good = len(got) == 1 and got[0] in allowed
        wrong += not good
        right.append(len(frame.addresses) == 1 and got == [f"ready {frame.addresses[0]}"])
        print(f"frame {index}: allowed {' or '.join(allowed)}, got {', '.join(got) or 'nothing'}"
              + ("" if good else "  WRONG"))
    figures = {"wrong_reports": wrong}

    returns = [index for index in range(1, len(frames))
               if frames[index].reference and not frames[index - 1].reference]
    if len(returns) != 1:
        raise MeasureError("the bad-input frames must restore IBIAS exactly once")
    resumed = len(frames)
    while resumed > returns[0] and right[resumed - 1]:
        resumed -= 1
    if resumed == len(frames):
        print("recovery: normal reports have not resumed by the last frame")
    else:
        figures["recovery_frames"] = resumed - returns[0]

    normal = [index for index, frame in enumerate(frames) if frame.addresses]
    figures["flag_to_sample_ns"] = _flag_to_sample_ns(plot, vdd, starts, normal)
    return figures


# ---------------------------------------------------------------------------
# Drawn array
# ---------------------------------------------------------------------------

ARRAY_FLAGS = [f"v(flag{k})" for k in range(8)]


def array_proof(plot):
    """Proof frames on the array: in each conversion the last flag to rise
    must be the smallest input's of the frame sampled before it.

    A conversion runs from its ramp start (RST falling) to the next rise of
    RST, and every flag must rise inside it. The ramps run in every frame
    from frame 0, so frame n is converted in the ramp that starts in frame
    n + 1. The margin of a frame is the smallest input's flag time less the
    latest of the other seven, so it is negative in a wrong frame.
    """
    time = plot.scale
    vdd = _vdd(plot)
    reset = plot["v(rst)"]
    flags = [plot[name] for name in ARRAY_FLAGS]
    expected = frame_tables.expected_addresses("proof")
    starts = crossings(time, reset, vdd / 2, "fall")
    ends = crossings(time, reset, vdd / 2, "rise")
    sample_falls = crossings(time, plot["v(sample)"], vdd / 2, "fall")
    if starts.size != len(expected) + 1:
        raise MeasureError(f"{starts.size} ramp starts, {len(expected) + 1} expected")

    correct = 0
    margins = []
    to_sample = []
    for frame, (start, winner) in enumerate(zip(starts[1:], expected)):
        later = ends[ends > start]
        if later.size == 0:
            raise MeasureError(f"the run ends inside the conversion of frame {frame}")
        rises = []
        for channel, flag in enumerate(flags):
            rise = first_crossing(time, flag, vdd / 2, "rise", start, later[0])
            if rise is None:
                raise MeasureError(f"flag {channel} did not rise in the conversion of frame {frame}")
            rises.append(rise)
        falls = sample_falls[(sample_falls > start) & (sample_falls < later[0])]
        if falls.size != 1:
            raise MeasureError(f"SAMPLE falls {falls.size} times in the conversion of frame {frame}")
        last = int(np.argmax(rises))
        margin = rises[winner] - max(rise for channel, rise in enumerate(rises) if channel != winner)
        correct += last == winner
        margins.append(margin)
        to_sample.append(float(falls[0]) - max(rises))
        print(f"frame {frame}: last flag {last}, expected {winner}, margin {1e9 * margin:+.3f} ns")
    return {"correct_frames": correct, "order_margin_ns": 1e9 * min(margins),
            "flag_to_sample_ns": 1e9 * min(to_sample)}


# ---------------------------------------------------------------------------
# Mismatch samples
# ---------------------------------------------------------------------------

def sample_values(folder, figure):
    """One figure of every sample run, by point.

    Each run folder is named POINT_sample_N and holds the post.log that its
    post script wrote.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder} is missing")
    values = {}
    for run in sorted(folder.iterdir()):
        point, sep, number = run.name.rpartition("_sample_")
        if not sep or not number.isdigit():
            continue
        log = run / "post.log"
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        found = [line.partition(" = ")[2] for line in log.read_text().splitlines()
                 if line.partition(" = ")[0].strip() == figure]
        if len(found) != 1:
            raise MeasureError(f"{log} holds {figure} {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"{log}: '{found[0]}' is not a number")
        if not np.isfinite(value):
            raise MeasureError(f"{log}: {figure} is not finite")
        values.setdefault(point, []).append(value)
    if not values:
        raise MeasureError(f"{folder} holds no sample runs")
    return values


def sample_summary(folder, figure, count):
    """Count, mean and sigma of one figure over each point's sample runs.

    Every point must hold exactly count samples.
    """
    summary = {}
    for point, numbers in sample_values(folder, figure).items():
        if len(numbers) != count:
            raise MeasureError(f"{point} has {len(numbers)} samples, {count} expected")
        numbers = np.asarray(numbers)
        summary[point] = {"count": numbers.size, "mean": float(numbers.mean()),
                          "sigma": float(numbers.std(ddof=1))}
    return summary


def samples_main(argv):
    if len(argv) != 3 or not argv[2].isdigit() or int(argv[2]) < 2:
        print("usage: python3 -m mintree.post samples FOLDER FIGURE COUNT", file=sys.stderr)
        return 2
    try:
        summary = sample_summary(argv[0], argv[1], int(argv[2]))
    except MeasureError as error:
        print(f"post samples: {error}", file=sys.stderr)
        return 1
    for point, numbers in summary.items():
        print(f"{point}: {argv[1]} count {numbers['count']}, "
              f"mean {numbers['mean']:+.4g}, sigma {numbers['sigma']:.4g}")
    return 0


# ---------------------------------------------------------------------------
# History
# ---------------------------------------------------------------------------

def _label(current):
    """A current as a figure-name label, 1.03e-6 as 1u03."""
    whole, _, part = f"{1e6 * current:.2f}".rstrip("0").partition(".")
    return f"{whole}u{part or '0'}"


def history(plot):
    """Crossing shift after each previous value, referred to the input.

    Each stepped channel is measured on its own: every measured frame is
    compared with the held reference of its own copier, and the 2% step of
    that copier sets the time per percent. A crossing later than the held
    frame's reads as a smaller input. Frame n is converted in the ramp that
    starts in frame n + 1.
    """
    time = plot.scale
    vdd = _vdd(plot)
    frames = frame_tables.history_frames()
    plan = frame_tables.history_plan(frames)
    starts = crossings(time, plot["v(rst)"], vdd / 2, "fall")
    if starts.size < len(frames) + 1:
        raise MeasureError(f"{starts.size} ramp starts, {len(frames) + 1} needed")
    ends = np.append(starts[1:], time[-1])

    figures = {}
    errors = {}
    for channel, final in frame_tables.HISTORY_CHANNELS.items():
        flag = plot[f"v(flag{channel})"]
        label = _label(final)

        def crossing(frame):
            converting = frame + 1
            edge = first_crossing(time, flag, vdd / 2, "rise", starts[converting], ends[converting])
            if edge is None:
                raise MeasureError(f"flag {channel} did not rise in the conversion of frame {frame}")
            return edge - starts[converting]

        def per_step(held, step):
            shift = crossing(held) - crossing(step)
            if not shift > 0.0:
                raise MeasureError(f"the 2% step of frame {step} did not advance flag {channel}")
            return shift

        for previous, (measured, held, step) in plan.items():
            error = (100.0 * frame_tables.HISTORY_STEP
                     * (crossing(held) - crossing(measured)) / per_step(held, step))
            errors[final, previous] = (error, crossing(held))
            copier = "AB"[measured % 2]
            print(f"{1e6 * final:.2f} uA after {1e6 * previous:.1f} uA, copier {copier}: "
                  f"{error:+.3f}%")
            figures[f"error_{label}_after_{_label(previous)}_pct"] = error

        # copier B's held frame against copier A's, positive where B copies more
        references = sorted({(held, step) for _, held, step in plan.values()})
        if len(references) == 2:
            (held_a, step_a), (held_b, _) = references
            figures[f"copier_ab_{label}_pct"] = (100.0 * frame_tables.HISTORY_STEP
                                                 * (crossing(held_a) - crossing(held_b))
                                                 / per_step(held_a, step_a))

    worst = max(errors, key=lambda point: abs(errors[point][0]))
    figures.update({"error_pct": abs(errors[worst][0]), "worst_signed_pct": errors[worst][0],
                    "worst_final_ua": 1e6 * worst[0], "worst_previous_ua": 1e6 * worst[1],
                    "held_crossing_ns": 1e9 * errors[worst][1]})
    return figures

BENCHES = {
    "history": history,
    "array_proof": array_proof,
    "comparator_skew": comparator_skew,
    "tree_tie": tree_tie,
    "mirror_loop": mirror_loop,
    "offset": offset,
    "detector": detector,
    "bias_startup": bias_startup,
}

SWEEP_BENCHES = {
    "bias_guard": bias_guard,
}


def figures(bench, folder):
    path = Path(folder) / f"{bench}.raw"
    if bench in SWEEP_BENCHES:
        return SWEEP_BENCHES[bench](raw.read(path))
    plot = raw.read_one(path)
    if bench == "bad_inputs":
        return bad_inputs(plot)
    if bench in frame_tables.FRAMES:
        return macro(bench, plot)
    if bench not in BENCHES:
        raise MeasureError(f"no figures are defined for bench '{bench}'")
    return BENCHES[bench](plot)


def main(argv):
    if argv and argv[0] == "samples":
        return samples_main(argv[1:])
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
