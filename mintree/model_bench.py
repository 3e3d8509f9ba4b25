# ---------------------------------------------------------------------------
# model_bench.py    model parameters from block runs, delay against the array
# ---------------------------------------------------------------------------
"""python3 -m mintree.model_bench

Command bench of signoff. Simulates the detector; one frame of sampling on
the extracted array; its copy currents and ramp capacitance with each
copier A's gate held where that frame left it; and the extracted array
converting SIGNOFF_IIN on every channel. It then prints the model's
parameters and delay_error_pct. Every run is made afresh in $SIGNOFF_DIR.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from mintree import model, raw
from mintree.measure import MeasureError, crossings, first_crossing

ROOT = Path(__file__).resolve().parent.parent
CHANNELS = 8

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(RuntimeError):
    """A simulation that failed or left no result."""


def spice_number(text):
    """A SPICE number with its scale suffix, such as 1u or 20.7f."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)\s*", text)
    if not match:
        raise MeasureError(f"'{text}' is not a number")
    value, unit = float(match.group(1)), match.group(2).lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if unit.startswith(suffix):
            return value * SUFFIX[suffix]
    if unit:
        raise MeasureError(f"'{text}' has an unknown scale")
    return value


# ---------------------------------------------------------------------------
# Extracted wiring
# ---------------------------------------------------------------------------

CHANNEL_PARTS = ("xmirror", "xintegrator", "xdetector")

# The ramp is modelled up to a level below the detector's static trip, and
# the detector delay counts from that level. Near the trip the first
# inverter's gain multiplies its gate-drain capacitance, which a sweep at DC
# bias overstates for a ramp that passes the trip in nanoseconds.
LEVEL_BELOW_TRIP = 0.1
COPIERS = ("xa", "xb")
SWITCH_LINES = ("sia", "sib", "sda", "sdb", "sdan", "sdbn", "soa", "sob")
SHARED_NETS = {"rst": "rst", "vbpc": "vbpc", "vdd": "vdd", "vss": "0",
               **{line: line for line in SWITCH_LINES}}


def schematic_net(net, channel=0):
    """Net of the schematic channel bench for a net of the extracted array.

    Returns None for a net of another channel, which the bench grounds.
    """
    name = net.lower()
    prefix = f"xch{channel}_"
    if name.startswith(prefix):
        rest = name[len(prefix):]
        for part in CHANNEL_PARTS:
            if rest.startswith(part + "_"):
                inner = rest[len(part) + 1:]
                for copier in COPIERS:
                    if part == "xmirror" and inner.startswith(copier + "_"):
                        return f"xchannel.{part}.{copier}.{inner[len(copier) + 1:]}"
                return f"xchannel.{part}.{inner}"
        return f"xchannel.{rest}"
    if name == f"flag{channel}":
        return "flag"
    if name == f"iin{channel}":
        return "iin"
    return SHARED_NETS.get(name)


def extracted_wiring(text, channel=0):
    """Wiring capacitors of one channel from the extracted netlist.

    Returns (net_a, net_b, farads) with schematic net names; a capacitor
    between two nets outside the channel is left out, and a net of another
    channel goes to ground.
    """
    caps = []
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "itc_array"
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("c") or len(fields) < 4:
            continue
        ends = [schematic_net(net, channel) for net in fields[1:3]]
        own = [net for net in fields[1:3]
               if net.lower().startswith(f"xch{channel}_")
               or net.lower() in (f"flag{channel}", f"iin{channel}")]
        if not own:
            continue
        ends = [end if end is not None else "0" for end in ends]
        if ends[0] == ends[1]:
            continue
        caps.append((ends[0], ends[1], spice_number(fields[3])))
    if not caps:
        raise MeasureError(f"the netlist holds no wiring of channel {channel} of itc_array")
    return caps


def node_wiring(caps, net):
    """Sum of the wiring capacitors on one net."""
    return sum(farads for a, b, farads in caps if net in (a, b))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def write_deck(name, folder, header, netlist=None, fields=None):
    """Copy bench/NAME.spice into the run folder behind the corner's header.

    fields maps a $NAME placeholder of the deck to its text.
    """
    template = (ROOT / "bench" / f"{name}.spice").read_text()
    title, _, body = template.partition("\n")
    lines = [title, f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    body = body.replace("$ROOT", str(ROOT))
    for field, text in (fields or {}).items():
        body = body.replace("$" + field, text)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body)
    return deck


def held_gate_nodes(text):
    """The hold node of copier A of every channel, as the array instance
    XARRAY of a bench names it, in the extracted (flat) or the schematic
    (hierarchical) netlist."""
    flat = text.lower()
    nodes = []
    for channel in range(CHANNELS):
        name = f"xch{channel}_xmirror_ga"
        if re.search(rf"(?<![\w.]){name}(?![\w.])", flat):
            nodes.append(f"xarray.{name}")
        elif re.search(r"^\s*\.subckt\s+itc_copier\b", flat, re.MULTILINE):
            nodes.append(f"xarray.xch{channel}.xmirror.ga")
        else:
            raise MeasureError(f"the netlist names no hold node of channel {channel}'s copier A")
    return nodes


# Gmin stepping that fails before true gmin stepping succeeds is a warning
# only, so the failure pattern names the messages of a run that gave up.
FAILURE = re.compile(r"^\s*(error|fatal)|aborted|timestep too small|iteration limit"
                     r"|no such vector|not available|no convergence|singular matrix",
                     re.IGNORECASE)


def simulate(deck, outputs):
    """Run ngspice on a deck in its folder; any error or missing output fails."""
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if FAILURE.search(line)]
    if status != 0 or errors:
        raise BenchError(f"{deck.name}: ngspice {'exit ' + str(status) if status else 'error'}: "
                         + "; ".join(errors[:3]))
    for output in outputs:
        if not (deck.parent / output).is_file():
            raise BenchError(f"{deck.name} wrote no {output}")


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def detector_trip(plot, vdd):
    """Static trip of the detector, and its first inverter's gain there."""
    ramp = plot["v(ramp)"]
    trips = crossings(ramp, plot["v(flag)"], vdd / 2, "rise")
    if trips.size != 1:
        raise MeasureError(f"the detector's flag crosses {trips.size} times in the sweep")
    return float(trips[0])


def detector_noise(plot):
    """Input-referred noise sigma of the detector, in volts.

    The first inverter's output noise is integrated over the swept band and
    referred to the input by its gain at the lowest frequency.
    """
    output = np.asarray(plot["onoise_spectrum"]).real
    referred = np.asarray(plot["inoise_spectrum"]).real
    if not (output[0] > 0 and referred[0] > 0):
        raise MeasureError("the detector's noise spectrum is empty at its lowest frequency")
    gain = output[0] / referred[0]
    return model.integrated_sigma(plot.scale, output ** 2) / gain


def ramp_curves(plot):
    """Held voltages, and each channel's copy current and capacitance."""
    volts = np.asarray(plot["ramp_v"], dtype=float)
    copies = [-np.asarray(plot[f"copy{k}"], dtype=float) for k in range(CHANNELS)]
    caps = [np.asarray(plot[f"cap{k}"], dtype=float) for k in range(CHANNELS)]
    for k in range(CHANNELS):
        if not (np.all(copies[k] > 0) and np.all(caps[k] > 0)):
            raise MeasureError(f"channel {k}: copy current or capacitance is not positive")
    return volts, copies, caps


def ramp_events(plot, level, vdd, ramp="v(xchannel.ramp)", flag="v(flag)"):
    """Ramp start lag and detector delay of the last ramp of a run.

    The lag runs from RST falling through VDD/2 to the instant at which the
    ramp, extended back as a straight line through its 0.05 V and 0.15 V
    crossings, leaves 0 V. It is negative when the ramp starts from above
    0 V, as a large copy does across the reset switch's resistance. The
    delay runs from the ramp passing level to the flag rising through VDD/2.
    """
    time = plot.scale
    starts = crossings(time, plot["v(rst)"], vdd / 2, "fall")
    if starts.size == 0:
        raise MeasureError("the ramp never starts")
    start = float(starts[-1])
    voltage = plot[ramp]
    low = first_crossing(time, voltage, 0.05, "rise", after=start - 5e-9)
    high = first_crossing(time, voltage, 0.15, "rise", after=start - 5e-9)
    reached = first_crossing(time, voltage, level, "rise", after=start)
    flagged = first_crossing(time, plot[flag], vdd / 2, "rise", after=start)
    if None in (low, high, reached, flagged):
        raise MeasureError("the ramp or the flag does not cross after the ramp start")
    leave = low - 0.05 * (high - low) / 0.10
    return leave - start, flagged - reached


def array_delays(plot, vdd):
    """Ramp start to flag of every channel in the last frame."""
    time = plot.scale
    starts = crossings(time, plot["v(rst)"], vdd / 2, "fall")
    if starts.size < 2:
        raise MeasureError("the delay run needs a settling frame and one more")
    start = float(starts[-1])
    delays = []
    for k in range(CHANNELS):
        edge = first_crossing(time, plot[f"v(flag{k})"], vdd / 2, "rise", after=start)
        if edge is None:
            raise MeasureError(f"flag {k} did not rise in the last frame")
        delays.append(edge - start)
    return np.array(delays)


def delay_error_pct(modelled, measured):
    """Worst magnitude of the model's delay against the transistors', in %."""
    modelled = np.asarray(modelled, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if modelled.shape != measured.shape or modelled.size == 0 or np.any(measured <= 0):
        raise MeasureError("delays must be equal, non-empty and positive")
    return float(np.max(np.abs(modelled / measured - 1.0)) * 100.0)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_IIN")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("unset: " + ", ".join(missing))
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
            spice_number(os.environ["SIGNOFF_IIN"]))


def run(folder, header, netlist, vdd, iin):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    wiring = extracted_wiring(Path(netlist).read_text())
    (folder / "model_wiring.spice").write_text(
        "* wiring of channel 0, written by mintree.model_bench from the extracted array\n"
        + "".join(f"CWIRE{index} {a} {b} {farads:.6g}\n" for index, (a, b, farads) in enumerate(wiring)))

    # detector
    simulate(write_deck("model_trip", folder, header), ["model_trip.raw", "model_trip_noise.raw"])
    trip = detector_trip(raw.read_one(folder / "model_trip.raw"), vdd)
    level = trip - LEVEL_BELOW_TRIP
    detector_sigma = detector_noise(raw.read_one(folder / "model_trip_noise.raw"))

    # one frame of sampling, then copy and capacitance with those gates held
    nodes = held_gate_nodes(Path(netlist).read_text())
    vectors = " ".join(f"v({node})" for node in nodes)
    simulate(write_deck("model_sample", folder, header, netlist, {"HELD": vectors}),
             ["model_sample.raw"])
    sample = raw.read_one(folder / "model_sample.raw")
    (folder / "model_held.spice").write_text(
        "* copier A gates, written by mintree.model_bench from model_sample\n"
        + "".join(f"VHELD{channel} {node} 0 {float(sample[f'v({node})'][-1]):.9g}\n"
                  for channel, node in enumerate(nodes)))
    simulate(write_deck("model_gain", folder, header, netlist),
             ["model_gain.raw", "model_gain_noise.raw"])
    volts, copies, caps = ramp_curves(raw.read_one(folder / "model_gain.raw"))
    channels = [model.Channel.from_curves(volts, caps[k], copies[k], level, iin)
                for k in range(CHANNELS)]
    noise = raw.read_one(folder / "model_gain_noise.raw")
    current_psd = np.asarray(noise["onoise_spectrum"]).real ** 2

    # ramp start and detector delay, one channel with the extracted wiring
    simulate(write_deck("model_detector", folder, header), ["model_detector.raw"])
    start, detector_delay = ramp_events(raw.read_one(folder / "model_detector.raw"), level, vdd)

    # the extracted array converting iin
    simulate(write_deck("model_delay", folder, header, netlist), ["model_delay.raw"])
    measured = array_delays(raw.read_one(folder / "model_delay.raw"), vdd)

    cap = np.mean([channel.cap for channel in channels])
    gain = np.mean([channel.gain for channel in channels])
    ramp = cap * level / (gain * iin)
    charge_sigma = model.integrated_charge_sigma(noise.scale, current_psd, ramp)
    jitter = model.jitter_sigma(charge_sigma, cap, detector_sigma, gain * iin / cap)
    modelled = np.array([start + channel.cap * level / (channel.gain * iin) + detector_delay
                         for channel in channels])

    return {
        "gain_error_pct": 100.0 * (gain - 1.0),
        "gain_spread_pct": 100.0 * np.ptp([channel.gain for channel in channels]),
        "ramp_cap_ff": 1e15 * cap,
        "ramp_wire_ff": 1e15 * node_wiring(wiring, "xchannel.ramp"),
        "trip_v": trip,
        "level_v": level,
        "start_ns": 1e9 * start,
        "detector_delay_ns": 1e9 * detector_delay,
        "jitter_ps": 1e12 * jitter,
        "ramp_noise_mv": 1e3 * charge_sigma / cap,
        "detector_noise_mv": 1e3 * detector_sigma,
        "model_delay_ns": 1e9 * float(np.mean(modelled)),
        "array_delay_ns": 1e9 * float(np.mean(measured)),
        "delay_error_pct": delay_error_pct(modelled, measured),
    }


def main():
    try:
        figures = run(*environment())
    except (BenchError, MeasureError, raw.RawError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
