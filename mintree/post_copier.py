# ---------------------------------------------------------------------------
# post_copier.py    figures of the copier and ramp-slope benches
# ---------------------------------------------------------------------------
"""python3 -m mintree.post_copier BENCH [FOLDER]

Reads FOLDER/BENCH.raw (FOLDER defaults to $SIGNOFF_DIR) and prints the
bench's figures as 'name = value'.
"""

import os
import sys
from pathlib import Path

import numpy as np

from mintree import raw
from mintree.measure import MeasureError, average, crossings, first_crossing, level_at

FRAME_PERIOD = 250e-9
CLOCK_PERIOD = FRAME_PERIOD / 16
SOURCE_RESISTANCE = 100e6

# Input of the copier bench, frame by frame
COPIER_INPUTS = [1.00e-6] * 4 + [1.02e-6] * 3 + [5.00e-6] * 3 + [5.10e-6] * 3 + [5.5e-6] * 3
COPIER_STEPS = [(1.00e-6, 1.02e-6), (5.00e-6, 5.10e-6)]
HEADROOM_INPUT = 5.5e-6
DEVICE = "i(@m.xmirror.x{copier}.xm.msky130_fd_pr__pfet_01v8[id])"


# ---------------------------------------------------------------------------
# Copier gain
# ---------------------------------------------------------------------------

def sampled_frames(time, phase, vdd, inputs):
    """Frame number, input and sampling copier of every frame but the first two.

    The first two frames are left out, because each copier's first sample
    starts from the operating point. PHASE is read in the middle of each
    frame, low for copier A.
    """
    frames = []
    for frame, current in enumerate(inputs):
        if frame < 2:
            continue
        middle = (frame + 0.5) * FRAME_PERIOD
        copier = "b" if level_at(time, phase, middle) > vdd / 2 else "a"
        frames.append((frame, current, copier))
    return frames


def copier_gain(time, device, pin, ramp, frame, current, vdd):
    """Gain error of one copy in percent, and the pin at the freeze.

    The pin current is the source's current plus what its 100 MOhm draws at
    the pin. The copy is the copier device's current averaged over the next
    frame's ramp from 2 ns after the ramp start to the trip region (0.6 V).
    """
    freeze = frame * FRAME_PERIOD + 15 * CLOCK_PERIOD
    pin_v = level_at(time, pin, freeze - 0.5e-9)
    drawn = current + pin_v / SOURCE_RESISTANCE

    start = (frame + 1) * FRAME_PERIOD + 3 * CLOCK_PERIOD + 2e-9
    stop = first_crossing(time, ramp, 0.6, "rise", after=start,
                          before=(frame + 2) * FRAME_PERIOD)
    if stop is None:
        raise MeasureError(f"the ramp after frame {frame} never reaches 0.6 V")
    copy = abs(average(time, device, start, stop))
    return 100 * (copy / drawn - 1), pin_v


def gain_step(gains, steps):
    """Largest change of the gain error across each step, either copier."""
    worst = None
    for before, after in steps:
        for copier in ("a", "b"):
            if (before, copier) not in gains or (after, copier) not in gains:
                raise MeasureError(f"no copy of copier {copier.upper()} on the step "
                                   f"from {before * 1e6:.2f} uA")
            change = abs(gains[after, copier] - gains[before, copier])
            worst = change if worst is None else max(worst, change)
    return worst


def copier(plot):
    time = plot.scale
    vdd = float(np.median(plot["v(vdd)"]))
    if time[-1] < (len(COPIER_INPUTS) + 1) * FRAME_PERIOD - 1e-9:
        raise MeasureError("the run ends before the last sample is delivered")
    gains = {}
    pins = []
    for frame, current, side in sampled_frames(time, plot["v(phase)"], vdd, COPIER_INPUTS):
        gain, pin_v = copier_gain(time, plot[DEVICE.format(copier=side)], plot["v(iin)"],
                                  plot["v(ramp)"], frame, current, vdd)
        gains[current, side] = gain      # the last copy of each value is kept
        if current == HEADROOM_INPUT:
            pins.append(pin_v)
    if not pins:
        raise MeasureError("no frame sampled the headroom input")
    return {
        "gain_step_pts": gain_step(gains, COPIER_STEPS),
        "gain_1u_a_pct": gains[1.00e-6, "a"],
        "gain_1u_b_pct": gains[1.00e-6, "b"],
        "gain_5u_a_pct": gains[5.00e-6, "a"],
        "gain_5u_b_pct": gains[5.00e-6, "b"],
        "pin_v": min(pins),
    }


# ---------------------------------------------------------------------------
# Ramp slope
# ---------------------------------------------------------------------------

def slope_at(time, ramp, level, after, before, span=0.015):
    """Ramp slope in V/s where it rises through level, by a straight-line fit
    of the points within span of it."""
    crossing = first_crossing(time, ramp, level, "rise", after=after, before=before)
    if crossing is None:
        raise MeasureError(f"the ramp never rises through {level:.3f} V")
    near = (time > after) & (time < before) & (np.abs(ramp - level) < span)
    near &= np.abs(time - crossing) < 20e-9
    if np.count_nonzero(near) < 4:
        raise MeasureError(f"too few points about {level:.3f} V for a slope")
    return float(np.polyfit(time[near], ramp[near], 1)[0])


def static_trip(sweep, vdd):
    """Input at which the detector's first inverter passes half the supply
    in a DC sweep of its input."""
    trips = crossings(sweep["v(sweep)"], sweep["v(xtrip.trip_b)"], vdd / 2, "fall")
    if trips.size != 1:
        raise MeasureError(f"the swept detector passes half the supply {trips.size} times")
    return float(trips[0])


def ramp_slope(plot, sweep):
    """Slope at the detector's static trip against the slope at 0.2 V, in
    percent, worst of every conversion after the first frame."""
    time = plot.scale
    vdd = float(np.median(plot["v(vdd)"]))
    ramp = plot["v(xchannel.ramp)"]
    trip = static_trip(sweep, vdd)
    starts = crossings(time, plot["v(rst)"], vdd / 2, "fall")
    starts = starts[starts > FRAME_PERIOD]
    if starts.size < 2:
        raise MeasureError("fewer than two conversions after the first frame")
    worst = None
    for start in starts:
        before = start + 12 * CLOCK_PERIOD
        low = slope_at(time, ramp, 0.2, start, before)
        high = slope_at(time, ramp, trip, start, before)
        error = 100 * (1 - high / low)
        worst = error if worst is None else max(worst, error, key=abs)
    return {"slope_error_pct": abs(worst), "trip_v": trip}

# ---------------------------------------------------------------------------
# Copies after a large step
# ---------------------------------------------------------------------------

STEP_DEVICE = "i(@m.xch{channel}.xmirror.x{copier}.xm.msky130_fd_pr__pfet_01v8[id])"
STEP_FRAME = 3


def mirror_step(plot):
    """Copies at each ramp start from frame 2 on, against their own samples.

    A copy is the delivering copier's device current 5 ns after the ramp
    start. Its sample is the same device's current 0.5 ns before its diode
    switch opened at clock 15 of the frame before. Channel 0 steps from
    1 uA to 5 uA at frame 3 and channel 1 from 5 uA to 4.5 uA, so the copies
    of frames 3 and 4 must put channel 0 above channel 1.
    """
    time = plot.scale
    vdd = float(np.median(plot["v(vdd)"]))
    starts = crossings(time, plot["v(rst)"], vdd / 2, "fall")
    frames = sorted({int(start // FRAME_PERIOD) for start in starts})
    if STEP_FRAME + 2 not in frames:
        raise MeasureError("the run ends before the step is converted by both copiers")
    worst = 0.0
    copies = {}
    for frame in frames:
        if frame < 2:
            continue
        sampled = frame - 1
        middle = (sampled + 0.5) * FRAME_PERIOD
        side = "b" if level_at(time, plot["v(phase)"], middle) > vdd / 2 else "a"
        start = starts[(starts > frame * FRAME_PERIOD) & (starts < (frame + 1) * FRAME_PERIOD)][0]
        for channel in (0, 1):
            device = plot[STEP_DEVICE.format(channel=channel, copier=side)]
            copy = abs(level_at(time, device, start + 5e-9))
            sample = abs(level_at(time, device,
                                  sampled * FRAME_PERIOD + 15 * CLOCK_PERIOD - 0.5e-9))
            if sample <= 0:
                raise MeasureError(f"channel {channel} sampled no current in frame {sampled}")
            worst = max(worst, 100 * abs(copy - sample) / sample)
            copies[sampled, channel] = copy
    margins = [100 * (copies[frame, 0] - copies[frame, 1]) / copies[frame, 1]
               for frame in (STEP_FRAME, STEP_FRAME + 1)]
    return {"leftover_pct": worst, "order_margin_pct": min(margins)}


BENCHES = {"copier": copier, "ramp_slope": ramp_slope, "mirror_step": mirror_step}


def main(argv):
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m mintree.post_copier {{{'|'.join(BENCHES)}}} [FOLDER]",
              file=sys.stderr)
        return 2
    bench = argv[0]
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        plots = raw.read(folder / f"{bench}.raw")
        if bench == "ramp_slope":
            if len(plots) != 2:
                raise MeasureError(f"{bench}.raw holds {len(plots)} plots, not a run and a sweep")
            figures = ramp_slope(*plots)
        else:
            figures = BENCHES[bench](plots[-1])
    except (MeasureError, raw.RawError) as error:
        print(f"error: {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
