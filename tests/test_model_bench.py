import numpy as np
import pytest

import rawfile
from mintree import model, model_bench, model_record, raw, wrong_winner
from mintree.measure import MeasureError

VDD = 1.8

NETLIST = """* itc_array, extracted by Magic
.subckt itc_array IIN0 FLAG0 RST VDD VSS
X0 xch0_ramp RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
Cw0 VSS xch0_ramp 1.5e-14
Cw1 xch0_ramp xch0_xdetector_trip_b 8e-16
Cw2 xch0_ramp xch1_ramp 2e-16
Cw3 FLAG0 xch0_xmirror_gate 1f
Cw4 xch1_ramp VSS 1.5e-14
Cw5 RST VSS 5e-14
.ends itc_array
"""


# ---------------------------------------------------------------------------
# Numbers and wiring
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("1u", 1e-6), ("5u", 5e-6), ("20.7f", 20.7e-15),
                                         ("2e-6", 2e-6), ("1meg", 1e6), ("3", 3.0)])
def test_spice_number(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u1", "1x", "1.2.3u"])
def test_spice_number_refuses_garbled_text(text):
    with pytest.raises(MeasureError):
        model_bench.spice_number(text)


def test_schematic_nets():
    assert model_bench.schematic_net("xch0_ramp") == "xchannel.ramp"
    assert model_bench.schematic_net("xch0_xdetector_trip_b") == "xchannel.xdetector.trip_b"
    assert model_bench.schematic_net("xch0_xmirror_gate") == "xchannel.xmirror.gate"
    assert model_bench.schematic_net("FLAG0") == "flag"
    assert model_bench.schematic_net("VSS") == "0"
    assert model_bench.schematic_net("xch1_ramp") is None
    assert model_bench.schematic_net("FLAG1") is None


def test_extracted_wiring_of_channel_zero():
    caps = model_bench.extracted_wiring(NETLIST)
    assert ("0", "xchannel.ramp", 15e-15) in caps
    assert ("xchannel.ramp", "xchannel.xdetector.trip_b", 0.8e-15) in caps
    assert ("xchannel.ramp", "0", 0.2e-15) in caps
    assert ("flag", "xchannel.xmirror.gate", 1e-15) in caps
    # the other channel's capacitor and the shared rail stay out
    assert len(caps) == 4
    assert model_bench.node_wiring(caps, "xchannel.ramp") == pytest.approx(16e-15)


def test_extracted_wiring_refuses_a_netlist_without_the_array():
    with pytest.raises(MeasureError):
        model_bench.extracted_wiring(NETLIST.replace("itc_array", "other"))


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def ramp_run(path, trip_at, flag_at, start=60e-9, dip=-2e-3):
    time = np.arange(0, 300e-9, 0.1e-9)
    rst = np.where(time < start, VDD, 0.0)
    slope = 0.6 / (trip_at - start)
    ramp = np.where(time < start, 0.0, dip + slope * (time - start))
    flag = np.where(time < flag_at, 0.0, VDD)
    rawfile.write(path, "time", {"time": time, "v(vdd)": np.full_like(time, VDD),
                                 "v(rst)": rst, "v(flag)": flag, "v(xchannel.ramp)": ramp})
    return raw.read_one(path)


def test_ramp_events_known_answer(tmp_path):
    plot = ramp_run(tmp_path / "run.raw", trip_at=200e-9, flag_at=215e-9)
    start, delay = model_bench.ramp_events(plot, 0.6, VDD)
    # 2 mV below zero at the start of a 0.6 V / 140 ns ramp
    assert start == pytest.approx(2e-3 / 0.6 * 140e-9, abs=0.1e-9)
    assert delay == pytest.approx(15e-9 - start, abs=0.2e-9)


def test_ramp_events_head_start_is_negative(tmp_path):
    plot = ramp_run(tmp_path / "run.raw", trip_at=200e-9, flag_at=215e-9, dip=10e-3)
    start, delay = model_bench.ramp_events(plot, 0.5, VDD)
    assert start == pytest.approx(-10e-3 / 0.6 * 140e-9, abs=0.1e-9)
    reached = 60e-9 + (0.5 - 10e-3) / (0.6 / 140e-9)
    assert delay == pytest.approx(215e-9 - reached, abs=0.2e-9)


def test_ramp_events_needs_a_flag(tmp_path):
    plot = ramp_run(tmp_path / "run.raw", trip_at=200e-9, flag_at=400e-9)
    with pytest.raises(MeasureError):
        model_bench.ramp_events(plot, 0.6, VDD)


def delay_run(path, edges):
    time = np.arange(0, 500e-9, 0.1e-9)
    rst = np.where((time < 62.5e-9) | ((time > 250e-9) & (time < 312.5e-9)), VDD, 0.0)
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(rst)": rst}
    for k, edge in enumerate(edges):
        vectors[f"v(flag{k})"] = np.where(((time > 62.5e-9 + edge) & (time < 250e-9))
                                          | (time > 312.5e-9 + edge), VDD, 0.0)
    rawfile.write(path, "time", vectors)
    return raw.read_one(path)


def test_array_delays_from_the_last_frame(tmp_path):
    edges = [150e-9 + k * 1e-9 for k in range(8)]
    delays = model_bench.array_delays(delay_run(tmp_path / "run.raw", edges), VDD)
    assert delays == pytest.approx(edges, abs=0.15e-9)


def test_array_delays_refuse_a_missing_flag(tmp_path):
    plot = delay_run(tmp_path / "run.raw", [150e-9] * 7)
    with pytest.raises(raw.RawError):
        model_bench.array_delays(plot, VDD)


def test_delay_error_takes_the_worst_sign_in_both_orders():
    assert model_bench.delay_error_pct([103.0, 98.0], [100.0, 100.0]) == pytest.approx(3.0)
    assert model_bench.delay_error_pct([98.0, 103.0], [100.0, 100.0]) == pytest.approx(3.0)
    assert model_bench.delay_error_pct([96.0, 101.0], [100.0, 100.0]) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        model_bench.delay_error_pct([1.0], [1.0, 2.0])
    with pytest.raises(MeasureError):
        model_bench.delay_error_pct([1.0], [0.0])


def test_detector_trip_and_noise(tmp_path):
    ramp = np.linspace(0, VDD, 1801)
    flag = np.clip((ramp - 0.61) * 200 + VDD / 2, 0, VDD)
    rawfile.write(tmp_path / "trip.raw", "v(ramp)", {"v(ramp)": ramp, "v(flag)": flag},
                  "DC transfer characteristic")
    assert model_bench.detector_trip(raw.read_one(tmp_path / "trip.raw"), VDD) == pytest.approx(0.61, abs=1e-3)

    frequency = np.linspace(1e3, 1e9 + 1e3, 1001)
    output = np.full_like(frequency, 1e-6)
    rawfile.write(tmp_path / "noise.raw", "frequency",
                  {"frequency": frequency, "onoise_spectrum": output,
                   "inoise_spectrum": output / 100.0}, "Noise Spectral Density Curves")
    # 1 uV/rtHz over 1 GHz is 31.6 mV at the output, 0.316 mV at the input
    sigma = model_bench.detector_noise(raw.read_one(tmp_path / "noise.raw"))
    assert sigma == pytest.approx(0.316e-3, rel=0.01)


def test_ramp_curves_need_every_channel(tmp_path):
    volts = np.linspace(0, 0.9, 10)
    vectors = {"ramp_v": volts}
    for k in range(7):
        vectors[f"copy{k}"] = np.full_like(volts, -1e-6)
        vectors[f"cap{k}"] = np.full_like(volts, 200e-15)
    rawfile.write(tmp_path / "gain.raw", "ramp_v", vectors)
    with pytest.raises(raw.RawError):
        model_bench.ramp_curves(raw.read_one(tmp_path / "gain.raw"))


def test_ramp_curves_refuse_a_copy_of_the_wrong_sign(tmp_path):
    volts = np.linspace(0, 0.9, 10)
    vectors = {"ramp_v": volts}
    for k in range(8):
        vectors[f"copy{k}"] = np.full_like(volts, 1e-6 if k == 3 else -1e-6)
        vectors[f"cap{k}"] = np.full_like(volts, 200e-15)
    rawfile.write(tmp_path / "gain.raw", "ramp_v", vectors)
    with pytest.raises(MeasureError):
        model_bench.ramp_curves(raw.read_one(tmp_path / "gain.raw"))


# ---------------------------------------------------------------------------
# Runs and the bench's exit
# ---------------------------------------------------------------------------

def test_a_failing_deck_stops_the_bench(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\nR1 a 0 1k\n.control\nset num_threads=1\nfoo_not_a_command\n"
                    "tran 1n 10n\n.endc\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.simulate(deck, ["bad.raw"])


def test_a_deck_that_writes_nothing_stops_the_bench(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("quiet deck\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.simulate(deck, ["quiet.raw"])


def test_bench_exits_non_zero_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_IIN"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "delay_error_pct" not in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Wrong-winner runs and the record
# ---------------------------------------------------------------------------

MODEL_LOG = """gain_error_pct = {gain}
ramp_cap_ff = 226
trip_v = 0.61
level_v = 0.51
start_ns = 1
detector_delay_ns = {delay}
jitter_ps = {jitter}
delay_error_pct = 1
"""


def write_corner(folder, corner="tt", skew="decision_from0_ps = 5\ndecision_from1_ps = -5\n"):
    for label, delay, jitter, gain in (("1u", 21, 150, 1.5), ("5u", 9, 20, 0.3)):
        path = folder / corner / "spec" / "model" / f"{corner}_iin_{label}" / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text(MODEL_LOG.format(gain=gain, delay=delay, jitter=jitter))
    path = folder / corner / "spec" / "comparator_skew" / corner / "post.log"
    path.parent.mkdir(parents=True)
    path.write_text(skew)


def test_corner_parameters_from_the_runs(tmp_path):
    write_corner(tmp_path)
    corner = wrong_winner.corner_parameters(tmp_path, "tt")
    assert corner.at("gain", 1e-6) == pytest.approx(1.015)
    assert corner.at("detector_delay", 5e-6) == pytest.approx(9e-9)
    assert corner.at("jitter", 1e-6) == pytest.approx(150e-12)
    assert corner.decision_offset == pytest.approx(0.0)
    assert corner.decision_window == pytest.approx(10e-12)
    assert corner.history.shape == (len(model.HISTORY_FINALS), len(model.HISTORY_PREVIOUS))


def test_corner_parameters_refuse_missing_or_garbled_runs(tmp_path):
    with pytest.raises(MeasureError):
        wrong_winner.corner_parameters(tmp_path, "tt")
    write_corner(tmp_path, skew="decision_from0_ps = 5\n")
    with pytest.raises(MeasureError):
        wrong_winner.corner_parameters(tmp_path, "tt")
    (tmp_path / "tt" / "spec" / "comparator_skew" / "tt" / "post.log").write_text(
        "decision_from0_ps = five\n")
    with pytest.raises(MeasureError):
        wrong_winner.corner_parameters(tmp_path, "tt")


def test_record_reports(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("frame 1: expected 0, got ready 0\nframe 2: expected 6, got ready 1\n"
                   "frame 3: expected 7, got timeout\nframe 4: expected 7, got ready 7, ready 7\n"
                   "correct_frames = 1\n")
    assert model_record.transistor_reports(log) == {1: 0, 2: 1, 3: None, 4: None}
    log.write_text("correct_frames = 1\n")
    with pytest.raises(MeasureError):
        model_record.transistor_reports(log)
    with pytest.raises(MeasureError):
        model_record.transistor_reports(tmp_path / "missing.log")
