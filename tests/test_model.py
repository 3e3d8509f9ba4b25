import numpy as np
import pytest

from mintree import model
from mintree.measure import MeasureError

VOLTS = np.linspace(0.0, 1.0, 41)


def corner(**changes):
    values = dict(name="tt", currents=[1e-6, 5e-6], cap=[200e-15, 200e-15],
                  gain=[1.0, 1.0], trip=0.6, start=[1e-9, 1e-9],
                  detector_delay=[20e-9, 4e-9], jitter=[0.0, 0.0])
    values.update(changes)
    return model.Corner(**values)


# ---------------------------------------------------------------------------
# Ramp
# ---------------------------------------------------------------------------

def test_ramp_charge_of_a_linear_capacitance():
    caps = 200e-15 + 100e-15 * VOLTS
    # 200f * 0.6 + 100f * 0.6^2 / 2
    assert model.ramp_charge(VOLTS, caps, 0.6) == pytest.approx(138e-15, rel=1e-6)


def test_ramp_time_and_channel():
    caps = np.full_like(VOLTS, 200e-15)
    copies = np.full_like(VOLTS, 1.02e-6)
    assert model.ramp_time(VOLTS, caps, copies, 0.6) == pytest.approx(120e-15 / 1.02e-6)
    channel = model.Channel.from_curves(VOLTS, caps, copies, 0.6, 1e-6)
    assert channel.cap == pytest.approx(200e-15)
    assert channel.gain == pytest.approx(1.02)


def test_ramp_time_weights_the_copy_where_the_charge_is():
    caps = np.where(VOLTS < 0.3, 100e-15, 300e-15)
    copies = np.where(VOLTS < 0.3, 2e-6, 1e-6)
    # about 100f * 0.3 / 2u + 300f * 0.3 / 1u, less the step's share
    assert model.ramp_time(VOLTS, caps, copies, 0.6) == pytest.approx(105e-9, rel=0.03)


def test_ramp_refuses_bad_curves():
    with pytest.raises(MeasureError):
        model.ramp_charge(VOLTS, np.full_like(VOLTS, 200e-15), 1.5)
    with pytest.raises(MeasureError):
        model.ramp_charge(VOLTS[::-1], np.full_like(VOLTS, 200e-15), 0.5)
    with pytest.raises(MeasureError):
        model.ramp_time(VOLTS, np.full_like(VOLTS, 200e-15), -np.ones_like(VOLTS), 0.5)
    with pytest.raises(MeasureError):
        model.ramp_charge(VOLTS, np.full(5, 200e-15), 0.5)
    caps = np.full_like(VOLTS, 200e-15)
    caps[3] = np.nan
    with pytest.raises(MeasureError):
        model.ramp_charge(VOLTS, caps, 0.5)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def test_white_current_noise_over_a_window():
    frequency = np.logspace(2, 12, 4001)
    psd = np.full_like(frequency, 4e-26)
    window = 100e-9
    expected = np.sqrt(4e-26 * window / 2)
    assert model.integrated_charge_sigma(frequency, psd, window) == pytest.approx(expected, rel=0.02)
    # a window twice as long leaves sqrt(2) times the charge
    longer = model.integrated_charge_sigma(frequency, psd, 2 * window)
    assert longer / expected == pytest.approx(np.sqrt(2), rel=0.02)


def test_integrated_sigma_and_jitter():
    frequency = np.linspace(1.0, 1e6 + 1.0, 1001)
    assert model.integrated_sigma(frequency, np.full_like(frequency, 1e-12)) == pytest.approx(1e-3)
    # 0.3 mV of ramp noise and 0.4 mV at the detector over 5 mV/ns
    jitter = model.jitter_sigma(0.3e-3 * 200e-15, 200e-15, 0.4e-3, 5e6)
    assert jitter == pytest.approx(100e-12)


def test_noise_refuses_bad_spectra():
    frequency = np.logspace(3, 9, 10)
    with pytest.raises(MeasureError):
        model.integrated_sigma(frequency, -np.ones(10))
    with pytest.raises(MeasureError):
        model.integrated_sigma(frequency[::-1], np.ones(10))
    with pytest.raises(MeasureError):
        model.integrated_charge_sigma(frequency, np.ones(10), 0.0)
    with pytest.raises(MeasureError):
        model.jitter_sigma(1e-16, 0.0, 1e-3, 5e6)


# ---------------------------------------------------------------------------
# History
# ---------------------------------------------------------------------------

def grid_table(value_at):
    """A history table whose entry at each grid point is value_at(final, previous) in %."""
    return model.history_table([[value_at(final, previous) for previous in model.HISTORY_PREVIOUS]
                                for final in model.HISTORY_FINALS])


def test_history_table_reads_its_grid_points_with_the_right_sign():
    # -10% for the fall from 5.5 to 1.03 uA, +20% for the rise from 1.0 to 5.0 uA
    table = grid_table(lambda final, previous: -10.0 if (final, previous) == (1.03e-6, 5.5e-6)
                       else 20.0 if (final, previous) == (5.0e-6, 1.0e-6) else 0.0)
    assert model.history_error(1.03e-6, 5.5e-6, table) == pytest.approx(-0.10)
    assert model.history_error(5.0e-6, 1.0e-6, table) == pytest.approx(0.20)
    assert model.history_error(5.0e-6, 5.5e-6, table) == pytest.approx(0.0)


def test_history_table_interpolates_in_log_current_and_holds_its_edges():
    table = grid_table(lambda final, previous: 100.0 * np.log(final / previous))
    # midway in log current between grid points, and beyond the grid
    assert model.history_error(np.sqrt(2.0e-6 * 5.0e-6), 2.0e-6, table) == pytest.approx(
        np.log(np.sqrt(2.0e-6 * 5.0e-6) / 2.0e-6))
    assert model.history_error(1.03e-6, np.sqrt(3.5e-6 * 5.5e-6), table) == pytest.approx(
        np.log(1.03e-6 / np.sqrt(3.5e-6 * 5.5e-6)))
    assert model.history_error(0.5e-6, 6.0e-6, table) == pytest.approx(np.log(1.03 / 5.5))
    errors = model.history_error([1.03e-6, 5.0e-6], [[5.5e-6, 1.0e-6]], table)
    assert errors.shape == (1, 2)


def test_history_table_refuses_bad_input():
    with pytest.raises(MeasureError):
        model.history_table([[0.0] * 4] * 2)
    with pytest.raises(MeasureError):
        model.history_table([[0.0, 0.0, float("nan"), 0.0]] * 3)
    with pytest.raises(MeasureError):
        model.history_error(1e-6, 0.0, grid_table(lambda final, previous: 0.0))


def test_a_fallen_input_crosses_late():
    falls_late = grid_table(lambda final, previous: 5.0 * np.log(final / previous))
    settled = model.crossing_times(corner(history=falls_late), [1e-6, 1e-6], [1e-6, 1e-6])
    moved = model.crossing_times(corner(history=falls_late), [1e-6, 1e-6], [5e-6, 1e-6])
    assert moved[0] > settled[0]
    assert moved[1] == pytest.approx(settled[1])


# ---------------------------------------------------------------------------
# Conversion and tree
# ---------------------------------------------------------------------------

def test_crossing_time_known_answer():
    times = model.crossing_times(corner(), [1e-6, 5e-6])
    assert times[0] == pytest.approx(1e-9 + 120e-9 + 20e-9)
    assert times[1] == pytest.approx(1e-9 + 24e-9 + 4e-9)
    doubled = model.crossing_times(corner(gain=[2.0, 2.0]), [1e-6])
    assert doubled[0] == pytest.approx(1e-9 + 60e-9 + 20e-9)


@pytest.mark.parametrize("latest", range(8))
def test_tree_reports_the_latest_flag(latest):
    times = np.full((1, 8), 50e-9)
    times[0, latest] = 60e-9
    assert model.tree_address(times)[0] == latest


def test_tree_pair_in_both_orders_and_offset():
    early, late = 100e-9, 100.02e-9
    assert model.tree_address(np.array([[early, late] + [0.0] * 6]))[0] == 1
    assert model.tree_address(np.array([[late, early] + [0.0] * 6]))[0] == 0
    # an offset of +30 ps needs B later by more than 30 ps
    assert model.tree_address(np.array([[early, late] + [0.0] * 6]), offset=30e-12)[0] == 0
    # inside the window the draw decides
    times = np.array([[early, late] + [0.0] * 6] * 2)
    draws = np.array([[0.2] * 7, [0.8] * 7])
    assert list(model.tree_address(times, window=100e-12, draws=draws)) == [1, 0]
    with pytest.raises(MeasureError):
        model.tree_address(times, window=100e-12)
    with pytest.raises(MeasureError):
        model.tree_address(np.zeros((1, 6)))


def test_random_frames_place_the_gap():
    inputs, winners = model.random_frames(np.random.default_rng(1), 2000, 0.02)
    ordered = np.sort(inputs, axis=1)
    assert np.allclose(ordered[:, 1] / ordered[:, 0], 1.02)
    assert np.all(inputs[np.arange(2000), winners] == ordered[:, 0])
    assert inputs.min() >= 1e-6 and inputs.max() <= 5e-6
    assert np.bincount(winners, minlength=8).min() > 150


def test_wrong_winners_follow_the_errors():
    quiet = corner()
    # mismatch alone, 5% apart against about 0.95% of pair sigma
    assert model.wrong_winner_probability(quiet, 0.05, 20000, seed=3) == 0.0
    noisy = corner(history=grid_table(lambda final, previous: 13.8 * np.log(final / previous)))
    wide = model.wrong_winner_probability(noisy, 0.05, 20000, seed=3)
    close = model.wrong_winner_probability(noisy, 0.01, 20000, seed=3)
    assert 0.0 < wide < close < 0.875


def test_gain_sigma_from_the_offset_figures():
    assert model.gain_sigma(1e-6) == pytest.approx(0.0110 / np.sqrt(2))
    assert model.gain_sigma(5e-6) == pytest.approx(0.0060 / np.sqrt(2))
    assert model.gain_sigma(2e-6) < model.gain_sigma(1e-6)
