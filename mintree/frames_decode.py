# ---------------------------------------------------------------------------
# frames_decode.py    reads frame reports off whole-macro waveforms
# ---------------------------------------------------------------------------
"""Frame strobes, reports, latch delays and supply current of a macro run.

The inputs held through frame n are sampled in frame n, converted in frame
n + 1 and reported at clock 2 of frame n + 2. Frames are counted from the
first frame strobe.
"""

from dataclasses import dataclass

import numpy as np

from mintree.measure import MeasureError, average, crossings, first_crossing, level_at

LATENCY = 2


@dataclass
class Report:
    frame: int
    kind: str
    address: int = None

    @property
    def armed(self):
        return self.frame >= 0

    def text(self):
        return self.kind if self.address is None else f"{self.kind} {self.address}"


def frame_starts(time, frame, vdd):
    starts = crossings(time, frame, vdd / 2, "rise")
    if starts.size < 2:
        raise MeasureError("fewer than two frame strobes in the run")
    return starts


def reports(time, vdd, starts, ready, timeout, address_bits):
    """Every ready or timeout strobe, assigned to the frame it reports.

    A strobe inside frame m reports the inputs of frame m - 2. A strobe in
    the first two frames has nothing to report and comes back with a
    negative frame. The address is sampled midway through the ready pulse.
    address_bits lists bit 2 first.
    """
    found = []
    for kind, strobe in (("ready", ready), ("timeout", timeout)):
        rises = crossings(time, strobe, vdd / 2, "rise")
        falls = crossings(time, strobe, vdd / 2, "fall")
        for rise in rises:
            later = falls[falls > rise]
            if later.size == 0:
                raise MeasureError(f"{kind} strobe at {rise:.4g} s never ends")
            frame = int(np.searchsorted(starts, rise, side="right")) - 1 - LATENCY
            address = None
            if kind == "ready":
                middle = 0.5 * (rise + later[0])
                address = 0
                for bit in address_bits:
                    address = 2 * address + int(level_at(time, bit, middle) > vdd / 2)
            found.append(Report(frame, kind, address))
    found.sort(key=lambda report: report.frame)
    return found


def unarmed(found):
    """Strobes in the first two frames, each an error of the run."""
    return [report for report in found if not report.armed]


def correct_frames(found, expected):
    """Scored frames with exactly one report, a ready with the right address.

    Every strobe in the first two frames takes one off the count.
    """
    count = 0
    for frame, address in enumerate(expected):
        if address is None:
            continue
        mine = [report for report in found if report.frame == frame]
        if len(mine) == 1 and mine[0].kind == "ready" and mine[0].address == address:
            count += 1
    return max(0, count - len(unarmed(found)))


# ---------------------------------------------------------------------------
# Conversion window
# ---------------------------------------------------------------------------

def conversion_window(time, vdd, starts, ramp_reset, frame):
    """Ramp start and end of the conversion of frame's inputs, or None where
    the sequencer held the ramps in reset through that frame.

    They are converted in the next frame, from its ramp start (ramp_reset
    falling) to the frame strobe after it.
    """
    converting = frame + 1
    if converting + 1 >= starts.size:
        raise MeasureError(f"frame {frame} is converted in frame {converting}, "
                           "which has no following frame strobe")
    end = starts[converting + 1]
    ramp_start = first_crossing(time, ramp_reset, vdd / 2, "fall",
                                after=starts[converting], before=end)
    if ramp_start is None:
        return None
    return ramp_start, end


def decisive_flag(time, vdd, flags, start, end):
    """The last of the flags to rise inside (start, end), None if one never does."""
    rises = [first_crossing(time, flag, vdd / 2, "rise", after=start, before=end)
             for flag in flags]
    if any(rise is None for rise in rises):
        return None
    return max(rises)


def latch_delays(time, vdd, starts, ramp_reset, flags, valid, addr_q, frames):
    """Decisive flag to latched address, for each listed frame whose ramps
    ran and latched.

    The decisive flag is the last of the eight to rise in the frame's
    conversion window, and the address is latched when VALID has risen and
    no ADDR_Q bit moves any more within 20 ns of that flag.
    """
    delays = {}
    for frame in frames:
        window = conversion_window(time, vdd, starts, ramp_reset, frame)
        if window is None:
            continue
        ramp_start, end = window
        decisive = decisive_flag(time, vdd, flags, ramp_start, end)
        if decisive is None:
            continue
        latched = first_crossing(time, valid, vdd / 2, "rise", after=decisive, before=end)
        if latched is None:
            continue
        for bit in addr_q:
            for edge in ("rise", "fall"):
                moves = crossings(time, bit, vdd / 2, edge)
                moves = moves[(moves > decisive) & (moves < decisive + 20e-9)]
                if moves.size:
                    latched = max(latched, float(moves[-1]))
        delays[frame] = latched - decisive
    return delays


def flag_to_sample(time, vdd, starts, ramp_reset, flags, sample, frames):
    """Decisive flag to SAMPLE's fall in the same frame, for each listed frame
    whose ramps ran and whose eight flags rose.

    The time is negative when the flag comes after SAMPLE has fallen. A
    conversion frame without a fall of SAMPLE is an error.
    """
    margins = {}
    every_fall = crossings(time, sample, vdd / 2, "fall")
    for frame in frames:
        window = conversion_window(time, vdd, starts, ramp_reset, frame)
        if window is None:
            continue
        ramp_start, end = window
        falls = every_fall[(every_fall > ramp_start) & (every_fall < end)]
        if falls.size != 1:
            raise MeasureError(f"SAMPLE falls {falls.size} times in the conversion of frame {frame}")
        decisive = decisive_flag(time, vdd, flags, ramp_start, end)
        if decisive is not None:
            margins[frame] = float(falls[0]) - decisive
    return margins


def supply_current(time, supply_branch, bench_branch, start, stop):
    """Mean supply current less the bench's input and reference currents.

    supply_branch is ngspice's branch current of the VDD source (negative
    while it delivers), bench_branch that of the ammeter which returns every
    input and reference current to ground.
    """
    drawn = -average(time, supply_branch, start, stop)
    bench = average(time, bench_branch, start, stop)
    if drawn <= 0 or bench <= 0:
        raise MeasureError("supply or bench current has the wrong sign; check the ammeters")
    return drawn - bench
