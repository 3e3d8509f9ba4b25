# ---------------------------------------------------------------------------
# frames_decode.py    reads frame reports off whole-macro waveforms
# ---------------------------------------------------------------------------
"""Frame strobes, reports, latch delays and supply current of a macro run."""

from dataclasses import dataclass

import numpy as np

from mintree.measure import MeasureError, average, crossings, first_crossing, level_at


@dataclass
class Report:
    frame: int
    kind: str
    address: int = None


def frame_starts(time, frame, vdd):
    starts = crossings(time, frame, vdd / 2, "rise")
    if starts.size < 2:
        raise MeasureError("fewer than two frame strobes in the run")
    return starts


def reports(time, vdd, starts, ready, timeout, address_bits):
    """Every ready or timeout strobe, assigned to the frame it reports.

    A strobe inside frame n reports frame n - 1. The address is sampled
    midway through the ready pulse. address_bits lists bit 2 first.
    """
    found = []
    for kind, strobe in (("ready", ready), ("timeout", timeout)):
        rises = crossings(time, strobe, vdd / 2, "rise")
        falls = crossings(time, strobe, vdd / 2, "fall")
        for rise in rises:
            later = falls[falls > rise]
            if later.size == 0:
                raise MeasureError(f"{kind} strobe at {rise:.4g} s never ends")
            frame = int(np.searchsorted(starts, rise, side="right")) - 2
            if frame < 0:
                raise MeasureError(f"{kind} strobe at {rise:.4g} s before any armed frame")
            address = None
            if kind == "ready":
                middle = 0.5 * (rise + later[0])
                address = 0
                for bit in address_bits:
                    address = 2 * address + int(level_at(time, bit, middle) > vdd / 2)
            found.append(Report(frame, kind, address))
    found.sort(key=lambda report: report.frame)
    return found


def correct_frames(found, expected):
    """Scored frames with exactly one report, a ready with the right address."""
    count = 0
    for frame, address in enumerate(expected):
        if address is None:
            continue
        mine = [report for report in found if report.frame == frame]
        if len(mine) == 1 and mine[0].kind == "ready" and mine[0].address == address:
            count += 1
    return count


def latch_delays(time, vdd, starts, ramp_reset, flags, valid, addr_q, frames):
    """Decisive flag to latched address, for each listed frame that latched.

    The window of frame n runs from its ramp start (ramp_reset falling) to
    the next frame strobe. The decisive flag is the last of the eight to rise
    in it, and the address is latched when VALID has risen and no ADDR_Q bit
    moves any more within 20 ns of that flag.
    """
    delays = {}
    for frame in frames:
        if frame + 1 >= starts.size:
            raise MeasureError(f"frame {frame} has no following frame strobe")
        ramp_start = first_crossing(time, ramp_reset, vdd / 2, "fall",
                                    after=starts[frame], before=starts[frame + 1])
        if ramp_start is None:
            raise MeasureError(f"frame {frame} has no ramp start")
        end = starts[frame + 1]
        rises = [first_crossing(time, flag, vdd / 2, "rise", after=ramp_start, before=end)
                 for flag in flags]
        if any(rise is None for rise in rises):
            continue
        decisive = max(rises)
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
