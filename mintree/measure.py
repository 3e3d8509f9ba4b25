# ---------------------------------------------------------------------------
# measure.py    waveform measurements behind the bench figures
# ---------------------------------------------------------------------------
"""Edge times, loop margins and frame decoding on simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from the waveforms given."""


def _paired(scale, values, kind):
    """Scale and values as arrays of one length, two points or more, finite."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=kind)
    if scale.shape != values.shape or scale.size < 2:
        raise MeasureError("scale and values must be equal vectors of two points or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold a number that is not finite")
    return scale, values


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def crossings(time, signal, level, edge):
    """Times at which signal passes level, rising or falling, interpolated."""
    time, signal = _paired(time, signal, float)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not '{edge}'")

    above = signal >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, signal, level, edge, after=-np.inf, before=np.inf):
    """The first crossing inside (after, before), or None when there is none."""
    times = crossings(time, signal, level, edge)
    times = times[(times > after) & (times < before)]
    return float(times[0]) if times.size else None


def level_at(time, signal, instant):
    """Signal value at an instant, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"instant {instant:g} s lies outside the simulated time")
    return float(np.interp(instant, time, signal))


def average(time, signal, start, stop):
    """Mean of a signal over [start, stop] by trapezoidal integration."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging interval lies outside the simulated time")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


# ---------------------------------------------------------------------------
# Loop stability
# ---------------------------------------------------------------------------

def phase_margin(frequency, loopgain):
    """Phase margin in degrees of a loop gain T, negative feedback taken out.

    T reads about +|T| at low frequency for a stable negative-feedback loop,
    and the margin is 180 deg plus the unwrapped phase of T where |T| first
    falls through one.
    """
    frequency, loopgain = _paired(frequency, loopgain, complex)
    magnitude = np.abs(loopgain)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain is below one at the lowest frequency")
    if abs(np.angle(loopgain[0], deg=True)) > 90.0:
        raise MeasureError("loop gain starts with inverted sign; check the break")
    below = np.nonzero(magnitude <= 1.0)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to one in the swept range")
    k = below[0]
    phase = np.unwrap(np.angle(loopgain[: k + 1]))
    # interpolate on log frequency and log magnitude
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    share = (0.0 - y0) / (y1 - y0)
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + float(np.degrees(crossing_phase)), float(np.exp(x0 + share * (x1 - x0)))


# ---------------------------------------------------------------------------
# Channel offset
# ---------------------------------------------------------------------------

def offset_pct(t0_a, t7_a, t0_b, step=0.02):
    """Input-referred offset of channel 0 against channel 7, in percent.

    Frame A has both channels at the same input, frame B raises channel 0 by
    step. A crossing time goes as 1/I, so frame B moves channel 0 by
    t0_a (1 - 1/(1 + step)), and the offset is the relative current change
    that would bring channel 0 onto channel 7. Positive means channel 0
    converts as a larger current (it crosses first).
    """
    shift = t0_a - t0_b
    if not shift > 0.0:
        raise MeasureError("the input step did not advance channel 0's crossing")
    sensitivity = (1.0 - 1.0 / (1.0 + step)) / shift
    return 100.0 * (t7_a - t0_a) * sensitivity


def referred_offset_pct(t_channel, t_reference, held, stepped, step=0.02):
    """Offset of a channel against a reference channel, in percent, with the
    time per percent taken from a separate step of the channel's input.

    held and stepped are (channel, reference) crossings of a conversion
    before and of one after the channel's input rose by step. The shift is
    taken against the reference channel, so that a drift common to both
    conversions drops out. Positive means the channel converts as a larger
    current than the reference (it crosses first).
    """
    shift = (held[0] - held[1]) - (stepped[0] - stepped[1])
    if not shift > 0.0:
        raise MeasureError("the input step did not advance the crossing")
    return 100.0 * (t_reference - t_channel) * (1.0 - 1.0 / (1.0 + step)) / shift
