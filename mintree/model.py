# ---------------------------------------------------------------------------
# model.py    conversion, error and noise model of the converter
# ---------------------------------------------------------------------------
"""Crossing times of the eight channels and the address that the tree reports.

Channel k crosses at

    t_k = t_start + C_k V_trip / (G_k I_k (1 + e_hist,k)) + t_det + t_jit,k

after the ramp start, and the tree reports the channel that crosses last,
except where an arbiter's two inputs come within its decision window.
"""

from dataclasses import dataclass, field

import numpy as np

from mintree.measure import MeasureError


# ---------------------------------------------------------------------------
# Recorded figures
# ---------------------------------------------------------------------------
# Channel-to-channel offset sigma of the offset bench (CI run of 0cadf60 on
# the follower mirror, 30 samples, tt, schematic), which is the difference of
# two channels, so one channel's gain sigma is the offset over sqrt(2). The
# same values serve every corner.

OFFSET_SIGMA_PCT = {1e-6: 1.10, 5e-6: 0.60}

# History errors of the history bench in % of the input, a row for each
# final current and a column for each previous one. Each entry is the larger
# magnitude of the two backgrounds (CI run of 0cadf60 on the follower mirror,
# extracted array). Positive reads as a larger input, so the channel crosses
# early.
HISTORY_FINALS = (1.03e-6, 2.0e-6, 5.0e-6)
HISTORY_PREVIOUS = (1.0e-6, 2.0e-6, 3.5e-6, 5.5e-6)
HISTORY_PCT = {
    "tt":      [[0.18,   1.59,  -0.26,  -0.32],
                [1.22,   0.05,  -4.55,  -5.80],
                [30.53, 14.44,   3.01,  -0.65]],
    "ss_cold": [[0.13,  -1.33,  -4.93,  -6.01],
                [5.62,  -0.06,  -6.83,  -9.11],
                [39.50, 32.01,   3.74,  -0.97]],
    "ff_hot":  [[0.08,   6.64,   9.34,  10.53],
                [-5.22,  0.18,   0.85,   0.98],
                [24.54,  1.94,   2.14,  -0.46]],
}


# ---------------------------------------------------------------------------
# Ramp
# ---------------------------------------------------------------------------

def _curve(volts, values, name):
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    if volts.ndim != 1 or volts.shape != values.shape or volts.size < 2:
        raise MeasureError(f"{name}: voltage and value vectors must be equal, two points or more")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{name}: a value is not finite")
    if np.any(np.diff(volts) <= 0):
        raise MeasureError(f"{name}: voltages must rise")
    return volts, values


def _integral(volts, values, level):
    """Trapezoidal integral of values over volts from volts[0] to level."""
    if not volts[0] <= level <= volts[-1]:
        raise MeasureError(f"level {level:g} V lies outside the swept {volts[0]:g} to {volts[-1]:g} V")
    inside = volts < level
    grid = np.append(volts[inside], level)
    return float(np.trapezoid(np.interp(grid, volts, values), grid))


def ramp_charge(volts, caps, level):
    """Charge on the ramp node from 0 V to level, from its capacitance curve."""
    volts, caps = _curve(volts, caps, "capacitance")
    if np.any(caps <= 0):
        raise MeasureError("capacitance: a value is not positive")
    return _integral(volts, caps, level)


def ramp_time(volts, caps, copies, level):
    """Time for the copy current to charge the ramp from 0 V to level."""
    volts, caps = _curve(volts, caps, "capacitance")
    volts, copies = _curve(volts, copies, "copy current")
    if np.any(caps <= 0) or np.any(copies <= 0):
        raise MeasureError("capacitance and copy current must be positive")
    return _integral(volts, caps / copies, level)


@dataclass
class Channel:
    """Effective ramp capacitance and mirror gain of one channel at one input."""
    cap: float
    gain: float

    @classmethod
    def from_curves(cls, volts, caps, copies, level, iin):
        charge = ramp_charge(volts, caps, level)
        time = ramp_time(volts, caps, copies, level)
        return cls(cap=charge / level, gain=charge / (iin * time))


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def integrated_charge_sigma(frequency, current_psd, window):
    """Sigma of the charge that a noise current leaves over a window.

    current_psd is one-sided in A^2/Hz. The window's transfer is
    sin(pi f T) / (pi f), so white noise S gives S T / 2.
    """
    frequency, current_psd = _spectrum(frequency, current_psd)
    if not window > 0:
        raise MeasureError("the integration window must be positive")
    transfer = np.sinc(frequency * window) ** 2 * window ** 2
    return float(np.sqrt(np.trapezoid(current_psd * transfer, frequency)))


def integrated_sigma(frequency, psd):
    """Square root of a one-sided power spectral density integrated."""
    frequency, psd = _spectrum(frequency, psd)
    return float(np.sqrt(np.trapezoid(psd, frequency)))


def _spectrum(frequency, psd):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 2:
        raise MeasureError("frequency and spectrum must be equal vectors of two points or more")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0)):
        raise MeasureError("the spectrum holds a negative or non-finite value")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rise")
    return frequency, psd


def jitter_sigma(charge_sigma, cap, detector_sigma, slope):
    """Crossing time sigma from the ramp's charge noise and the detector's
    input noise, both as voltages at the trip, over the ramp's slope.

    ngspice has no periodic noise analysis and its devices are silent in
    transient, so this is an estimate from .noise at fixed bias points.
    """
    if not (cap > 0 and slope > 0):
        raise MeasureError("capacitance and slope must be positive")
    return float(np.hypot(charge_sigma / cap, detector_sigma) / slope)


# ---------------------------------------------------------------------------
# History
# ---------------------------------------------------------------------------

def history_table(percent):
    """History errors as fractions, a row a final and a column a previous
    current of the history bench."""
    table = np.asarray(percent, dtype=float) / 100.0
    if table.shape != (len(HISTORY_FINALS), len(HISTORY_PREVIOUS)):
        raise MeasureError(f"a history table needs {len(HISTORY_FINALS)} x "
                           f"{len(HISTORY_PREVIOUS)} entries, not {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError("a history table entry is not a number")
    return table


def grid_weights(values, grid):
    """Lower grid index of each value and the weight of the point above it,
    with the values held at the grid's edges."""
    held = np.clip(values, grid[0], grid[-1])
    index = np.clip(np.searchsorted(grid, held, side="right") - 1, 0, len(grid) - 2)
    return index, (held - grid[index]) / (grid[index + 1] - grid[index])


def history_error(present, previous, table):
    """Input-referred error of a channel whose input moved from previous.

    The history bench's errors are interpolated bilinearly in log current
    and held at the edges of its grid. Negative reads as a smaller input and
    crosses late.
    """
    present, previous = np.broadcast_arrays(np.asarray(present, dtype=float),
                                            np.asarray(previous, dtype=float))
    if np.any(present <= 0) or np.any(previous <= 0):
        raise MeasureError("input currents must be positive")
    row, row_weight = grid_weights(np.log(present), np.log(HISTORY_FINALS))
    column, column_weight = grid_weights(np.log(previous), np.log(HISTORY_PREVIOUS))
    low = table[row, column] * (1 - column_weight) + table[row, column + 1] * column_weight
    high = table[row + 1, column] * (1 - column_weight) + table[row + 1, column + 1] * column_weight
    return low * (1 - row_weight) + high * row_weight


# ---------------------------------------------------------------------------
# Parameters at one corner
# ---------------------------------------------------------------------------

def log_interp(current, currents, values):
    """Linear in log current through the given points, flat outside them."""
    order = np.argsort(currents)
    return np.interp(np.log(current), np.log(np.asarray(currents)[order]),
                     np.asarray(values, dtype=float)[order])


@dataclass
class Corner:
    """Model parameters at one corner, each a value at each fitted input."""
    name: str
    currents: list
    cap: list                  # F, effective ramp capacitance, channel mean
    gain: list                 # mirror gain, channel mean
    trip: float                # V, ramp level where t_det starts
    start: list                # s, ramp start lag
    detector_delay: list       # s
    jitter: list               # s, estimate
    gain_sigma: list = field(default_factory=list)
    decision_offset: float = 0.0   # s
    decision_window: float = 0.0   # s
    history: np.ndarray = None  # history_table, or None for no history term

    def at(self, name, current):
        return log_interp(current, self.currents, getattr(self, name))


def gain_sigma(current):
    """One channel's gain sigma from the recorded offset figures."""
    currents = list(OFFSET_SIGMA_PCT)
    return log_interp(current, currents, [OFFSET_SIGMA_PCT[i] for i in currents]) / 100.0 / np.sqrt(2)


# ---------------------------------------------------------------------------
# Conversion
# ---------------------------------------------------------------------------

def crossing_times(corner, currents, previous=None, gains=None, jitter=None):
    """Crossing times of a frame's channels after the ramp start.

    gains multiplies each channel's mean gain (mismatch); jitter adds to
    each crossing.
    """
    currents = np.asarray(currents, dtype=float)
    effective = currents.copy()
    if previous is not None and corner.history is not None:
        effective = effective * (1.0 + history_error(currents, previous, corner.history))
    gain = corner.at("gain", currents)
    if gains is not None:
        gain = gain * gains
    times = (corner.at("start", currents)
             + corner.at("cap", currents) * corner.trip / (gain * effective)
             + corner.at("detector_delay", currents))
    if jitter is not None:
        times = times + jitter
    return times


def tree_address(times, offset=0.0, window=0.0, draws=None):
    """Address that the tree reports for the crossing times of its inputs.

    Each comparator passes the later flag upward. Its arbiter reads B as
    the later one when t_B - t_A exceeds offset, and picks either input when
    the two come within window / 2 of that point, by the draw given (0 to 1).
    """
    times = np.asarray(times, dtype=float)
    frames, width = times.shape
    if width & (width - 1) or width < 2:
        raise MeasureError("the tree needs a power of two of inputs")
    address = np.tile(np.arange(width), (frames, 1))
    node = 0
    while times.shape[1] > 1:
        a, b = times[:, 0::2], times[:, 1::2]
        skew = b - a - offset
        b_later = skew > 0
        if window > 0:
            near = np.abs(skew) < window / 2
            if draws is None:
                raise MeasureError("draws are needed when the decision window is open")
            coin = draws[:, node:node + a.shape[1]] < 0.5
            b_later = np.where(near, coin, b_later)
        node += a.shape[1]
        times = np.where(b_later, b, a)
        address = np.where(b_later, address[:, 1::2], address[:, 0::2])
    return address[:, 0]


# ---------------------------------------------------------------------------
# Wrong winners over random records
# ---------------------------------------------------------------------------

def random_frames(rng, frames, gap, channels=8, low=1e-6, high=5e-6):
    """Inputs uniform in low to high, with the two smallest set gap apart.

    The smallest input is drawn, the runner-up is set gap above it, and the
    other six lie uniform above the runner-up. Channels are shuffled.
    """
    smallest = rng.uniform(low, high / (1.0 + gap) ** 1.001, frames)
    second = smallest * (1.0 + gap)
    rest = second[:, None] + rng.uniform(0.0, 1.0, (frames, channels - 2)) * (high - second)[:, None]
    values = np.column_stack([smallest, second, rest])
    order = rng.permuted(np.tile(np.arange(channels), (frames, 1)), axis=1)
    inputs = np.take_along_axis(values, np.argsort(order, axis=1), axis=1)
    winners = np.argmin(inputs, axis=1)
    return inputs, winners


def wrong_winner_probability(corner, gap, frames, seed, channels=8):
    """Share of frames in which the tree reports another channel than the
    smallest input, with mismatch, history, jitter and arbiter window."""
    rng = np.random.default_rng(seed)
    inputs, winners = random_frames(rng, frames, gap, channels)
    previous = rng.uniform(1e-6, 5e-6, (frames, channels))
    gains = 1.0 + rng.standard_normal((frames, channels)) * gain_sigma(inputs)
    jitter = rng.standard_normal((frames, channels)) * corner.at("jitter", inputs)
    times = crossing_times(corner, inputs, previous, gains, jitter)
    draws = rng.uniform(0.0, 1.0, (frames, channels - 1))
    found = tree_address(times, corner.decision_offset, corner.decision_window, draws)
    return float(np.mean(found != winners))
