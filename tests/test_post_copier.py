# ---------------------------------------------------------------------------
# test_post_copier.py    copier, ramp-slope and step figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

import rawfile
from mintree import post_copier
from mintree.measure import MeasureError
from mintree.raw import Plot

FRAME = post_copier.FRAME_PERIOD
CLOCK = post_copier.CLOCK_PERIOD
VDD = 1.8
STEP = 0.1e-9


def copier_plot(gain_a, gain_b, pin_low=0.45, frames=17, phase_flipped=False):
    """Copies with a known gain error for each copier and input.

    gain_a and gain_b map an input current to the gain error in percent.
    The pin sits at 0.8 V, and at pin_low in frames at 5.5 uA.
    """
    time = np.arange(0, frames * FRAME + STEP / 2, STEP)
    frame = np.minimum((time // FRAME).astype(int), frames - 1)
    phase_low = frame % 2 == 0
    if phase_flipped:
        phase_low = ~phase_low
    phase = np.where(phase_low, 0.0, VDD)
    inputs = post_copier.COPIER_INPUTS + [post_copier.COPIER_INPUTS[-1]]
    current = np.array([inputs[k] for k in frame])
    pin = np.where(np.isclose(current, 5.5e-6), pin_low, 0.8)
    device = {"a": np.zeros_like(time), "b": np.zeros_like(time)}
    ramp = np.zeros_like(time)
    for n in range(frames):
        inside = frame == n
        sampler = "a" if phase_low[inside][0] else "b"
        other = "b" if sampler == "a" else "a"
        drawn = inputs[n] + 0.8 / post_copier.SOURCE_RESISTANCE
        device[sampler][inside] = -drawn
        if n:
            held = inputs[n - 1] + (0.8 if not np.isclose(inputs[n - 1], 5.5e-6) else pin_low) \
                / post_copier.SOURCE_RESISTANCE
            table = gain_a if other == "a" else gain_b
            device[other][inside] = -held * (1 + table.get(inputs[n - 1], 0.0) / 100)
        start = n * FRAME + 3 * CLOCK
        ramp[inside] = np.clip((time[inside] - start) * 5e6, 0, VDD)
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(phase)": phase,
               "v(iin)": pin, "v(ramp)": ramp,
               post_copier.DEVICE.format(copier="a"): device["a"],
               post_copier.DEVICE.format(copier="b"): device["b"]}
    return Plot("tran", vectors)


def test_copier_known_gain_and_pin():
    gains = {1.00e-6: -1.0, 1.02e-6: -1.03, 5.00e-6: -2.0, 5.10e-6: -2.0}
    figures = post_copier.copier(copier_plot(gains, gains))
    assert figures["gain_1u_a_pct"] == pytest.approx(-1.0, abs=1e-3)
    assert figures["gain_5u_b_pct"] == pytest.approx(-2.0, abs=1e-3)
    assert figures["gain_step_pts"] == pytest.approx(0.03, abs=1e-3)
    assert figures["pin_v"] == pytest.approx(0.45, abs=1e-6)


@pytest.mark.parametrize("worse", ["a", "b"])
def test_copier_step_takes_the_worse_copier(worse):
    even = {1.00e-6: 0.0, 1.02e-6: 0.01, 5.00e-6: 0.0, 5.10e-6: 0.0}
    odd = {1.00e-6: 0.0, 1.02e-6: 0.01, 5.00e-6: 0.0, 5.10e-6: -0.04}
    plot = copier_plot(odd, even) if worse == "a" else copier_plot(even, odd)
    assert post_copier.copier(plot)["gain_step_pts"] == pytest.approx(0.04, abs=1e-3)


def test_copier_phase_names_the_copier():
    gain_a = {1.00e-6: -1.0}
    gain_b = {1.00e-6: -3.0}
    plain = post_copier.copier(copier_plot(gain_a, gain_b))
    assert plain["gain_1u_a_pct"] == pytest.approx(-1.0, abs=1e-3)
    assert plain["gain_1u_b_pct"] == pytest.approx(-3.0, abs=1e-3)


def test_copier_short_run_fails():
    with pytest.raises(MeasureError):
        post_copier.copier(copier_plot({}, {}, frames=11))


def ramp_plot(bends, trip=0.605):
    """Ramps at 25 mV/ns bending to (1 - bend) of that slope above 0.5 V,
    and a DC sweep of a detector that trips at trip; one conversion a frame
    from frame 1.
    """
    frames = len(bends) + 1
    time = np.arange(0, frames * FRAME + STEP / 2, STEP)
    ramp = np.zeros_like(time)
    trip_b = np.full_like(time, VDD)
    rst = np.full_like(time, VDD)
    for n, bend in enumerate(bends, start=1):
        start = n * FRAME + 3 * CLOCK
        inside = (time >= n * FRAME) & (time < (n + 1) * FRAME)
        rst[inside & (time >= start)] = 0.0
        elapsed = np.clip(time[inside] - start, 0, None)
        knee = 0.5 / 25e6
        slow = 25e6 * (1 - bend)
        volts = np.where(elapsed < knee, 25e6 * elapsed, 0.5 + slow * (elapsed - knee))
        ramp[inside] = np.minimum(volts, VDD)
        tripped = inside & (time >= start + knee + 0.1 / slow)
        trip_b[tripped] = 0.0
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(rst)": rst,
               "v(xchannel.ramp)": ramp}
    sweep = np.linspace(0, VDD, 181)
    inverter = np.where(sweep < trip, VDD, 0.0) + 0 * trip_b[0]
    return Plot("tran", vectors), Plot("dc", {"v(sweep)": sweep, "v(xtrip.trip_b)": inverter})


def test_ramp_slope_known_bend():
    figures = post_copier.ramp_slope(*ramp_plot([0.10, 0.10]))
    assert figures["slope_error_pct"] == pytest.approx(10.0, abs=0.5)
    assert figures["trip_v"] == pytest.approx(0.605, abs=0.006)


def test_ramp_slope_needs_one_trip():
    run, sweep = ramp_plot([0.1, 0.1])
    sweep.vectors["v(xtrip.trip_b)"] = np.full_like(sweep.vectors["v(sweep)"], VDD)
    with pytest.raises(MeasureError):
        post_copier.ramp_slope(run, sweep)


@pytest.mark.parametrize("bends", [[0.02, 0.08], [0.08, 0.02]])
def test_ramp_slope_takes_the_worse_frame(bends):
    assert post_copier.ramp_slope(*ramp_plot(bends))["slope_error_pct"] == pytest.approx(8.0, abs=0.5)


def test_ramp_slope_needs_two_conversions():
    with pytest.raises(MeasureError):
        post_copier.ramp_slope(*ramp_plot([0.1]))


def step_plot(copy0, copy1, frames=6):
    """Channel 0 at 1 uA then 5 uA from frame 3, channel 1 at 5 then 4.5 uA;
    each copy is the sample times copy0 or copy1 in the frames after the step."""
    time = np.arange(0, frames * FRAME + STEP / 2, STEP)
    frame = np.minimum((time // FRAME).astype(int), frames - 1)
    phase = np.where(frame % 2 == 0, 0.0, VDD)
    rst = np.where((time - frame * FRAME) < 3 * CLOCK, VDD, 0.0)
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(rst)": rst, "v(phase)": phase}
    inputs = {0: [1e-6] * 3 + [5e-6] * 3, 1: [5e-6] * 3 + [4.5e-6] * 3}
    for channel, factor in ((0, copy0), (1, copy1)):
        for side in ("a", "b"):
            current = np.zeros_like(time)
            for n in range(frames):
                inside = frame == n
                samples = (n % 2 == 0) == (side == "a")
                if samples:
                    current[inside] = -inputs[channel][n]
                elif n:
                    scale = factor if n - 1 >= post_copier.STEP_FRAME else 1.0
                    current[inside] = -inputs[channel][n - 1] * scale
            vectors[post_copier.STEP_DEVICE.format(channel=channel, copier=side)] = current
    return Plot("tran", vectors)


def test_step_order_margin():
    figures = post_copier.mirror_step(step_plot(1.0, 1.0))
    assert figures["order_margin_pct"] == pytest.approx(100 * (5 / 4.5 - 1), abs=0.01)
    assert figures["leftover_pct"] == pytest.approx(0.0, abs=1e-6)
    late = post_copier.mirror_step(step_plot(0.8, 1.0))
    assert late["order_margin_pct"] == pytest.approx(100 * (4 / 4.5 - 1), abs=0.01)
    assert late["leftover_pct"] == pytest.approx(20.0, abs=0.01)


def test_step_short_run_fails():
    with pytest.raises(MeasureError):
        post_copier.mirror_step(step_plot(1.0, 1.0, frames=4))


def test_missing_raw_fails(tmp_path, capsys):
    assert post_copier.main(["copier", str(tmp_path)]) == 1
    assert "no such raw file" in capsys.readouterr().err
    rawfile.write(tmp_path / "ramp_slope.raw", "time",
                  {"time": np.linspace(0, 1e-6, 10), "v(vdd)": np.full(10, VDD)})
    assert post_copier.main(["ramp_slope", str(tmp_path)]) == 1
    assert post_copier.main(["nothing"]) == 2
