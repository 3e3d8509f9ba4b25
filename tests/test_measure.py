import numpy as np
import pytest

from mintree.measure import (MeasureError, average, crossings, first_crossing,
                             offset_pct, phase_margin)


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def pulse():
    time = np.array([0, 1, 2, 3, 5, 6, 7, 10]) * 1e-9
    signal = np.array([0, 0, 0, 1.8, 1.8, 0.9, 0, 0])
    return time, signal


def test_rise_and_fall_are_told_apart():
    time, signal = pulse()
    rise = crossings(time, signal, 0.9, "rise")
    fall = crossings(time, signal, 0.9, "fall")
    assert rise == pytest.approx([2.5e-9], abs=1e-15)
    assert fall == pytest.approx([6.0e-9], abs=1e-15)


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 0.4, 2.0])
    assert crossings(time, signal, 0.9, "rise")[0] == pytest.approx(1.3125)


def test_first_crossing_window():
    time, signal = pulse()
    assert first_crossing(time, signal, 0.9, "rise", after=3e-9) is None
    assert first_crossing(time, signal, 0.9, "fall", after=3e-9) == pytest.approx(6.0e-9)


def test_garbled_edge_input_fails():
    time, signal = pulse()
    with pytest.raises(MeasureError):
        crossings(time, signal, 0.9, "up")
    with pytest.raises(MeasureError):
        crossings(time[:-1], signal, 0.9, "rise")
    signal[5] = np.nan
    with pytest.raises(MeasureError):
        crossings(time, signal, 0.9, "rise")


def test_average_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert average(time, 4 * time, 0.25, 0.75) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        average(time, time, 0.5, 1.5)


# ---------------------------------------------------------------------------
# Phase margin
# ---------------------------------------------------------------------------

def two_pole(gain, pole1, pole2):
    frequency = np.logspace(2, 10, 2001)
    s = 1j * frequency / pole1
    t = 1j * frequency / pole2
    return frequency, gain / ((1 + s) * (1 + t))


def analytic_margin(gain, pole1, pole2):
    frequency = np.logspace(2, 10, 200001)
    magnitude = gain / np.abs((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
    unity = frequency[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(unity / pole1) + np.arctan(unity / pole2))


@pytest.mark.parametrize("pole2", [1e6, 1e7, 1e8])
def test_two_pole_margin(pole2):
    frequency, loopgain = two_pole(1000, 1e4, pole2)
    margin, unity = phase_margin(frequency, loopgain)
    assert margin == pytest.approx(analytic_margin(1000, 1e4, pole2), abs=0.3)


def test_margin_tells_low_from_high():
    low, _ = phase_margin(*two_pole(1000, 1e4, 1e6))
    high, _ = phase_margin(*two_pole(1000, 1e4, 1e8))
    assert low < 25 < 80 < high


def test_margin_rejects_inverted_loop():
    frequency, loopgain = two_pole(1000, 1e4, 1e7)
    with pytest.raises(MeasureError):
        phase_margin(frequency, -loopgain)


def test_margin_rejects_loop_that_never_crosses():
    frequency, loopgain = two_pole(1e9, 1e4, 1e7)
    with pytest.raises(MeasureError):
        phase_margin(frequency[:100], loopgain[:100])


# ---------------------------------------------------------------------------
# Offset
# ---------------------------------------------------------------------------

def crossing(charge, current):
    return charge / current


@pytest.mark.parametrize("error", [0.012, -0.012, 0.003])
def test_offset_known_answer(error):
    charge = 120e-15
    i7 = 1e-6
    i0 = i7 * (1 + error)
    t0_a, t7_a, t0_b = crossing(charge, i0), crossing(charge, i7), crossing(charge, i0 * 1.02)
    # a constant detector delay must not matter
    delay = 2e-9
    assert offset_pct(t0_a + delay, t7_a + delay, t0_b + delay) == pytest.approx(
        100 * error, rel=0.03)


def test_offset_fails_without_step_response():
    with pytest.raises(MeasureError):
        offset_pct(100e-9, 101e-9, 100e-9)
