# ---------------------------------------------------------------------------
# plots.py    datasheet plots from sign-off run folders
# ---------------------------------------------------------------------------
"""python3 -m mintree.plots RUNS OUT
python3 -m mintree.plots offset FOLDER OUT SAMPLES

RUNS is a sign-off spec folder (build/signoff/mintree/spec); the plots are
written to OUT as PNG files. The second form plots the offset samples in
FOLDER (build/offset300/spec/offset).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from mintree import post, raw


def proof(runs, out):
    plot = raw.read_one(runs / "proof" / "tt_base_1.00u" / "proof.raw")
    time = plot.scale * 1e9
    figure, (flags, address) = plt.subplots(2, 1, figsize=(7, 4), sharex=True,
                                            gridspec_kw={"height_ratios": [3, 1]})
    for channel in range(8):
        flags.plot(time, plot[f"v(xmacro.flag{channel})"] + 2.2 * channel, linewidth=0.6)
    flags.set_yticks([2.2 * k + 0.9 for k in range(8)], [f"FLAG{k}" for k in range(8)])
    flags.set_title("proof, tt, 1.00 uA ladders, extracted array")
    code = 4 * (plot["v(address2)"] > 0.9) + 2 * (plot["v(address1)"] > 0.9) \
        + (plot["v(address0)"] > 0.9)
    address.step(time, code, where="post", linewidth=0.8)
    address.plot(time, 8 * (plot["v(ready)"] > 0.9), linewidth=0.5, color="grey")
    address.set_ylabel("address")
    address.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out / "proof_tt.png", dpi=90)


def mirror_loop(runs, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for current in ("1u", "5.5u"):
        plot = raw.read_one(runs / "mirror_loop" / f"tt_iin_{current}" / "mirror_loop.raw")
        loopgain = plot["loopgain"]
        magnitude.semilogx(plot.scale, 20 * np.log10(np.abs(loopgain)), label=f"{current}A")
        phase.semilogx(plot.scale, np.degrees(np.unwrap(np.angle(loopgain))))
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.legend()
    magnitude.set_title("sampling copier loop gain, tt, schematic")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(out / "mirror_loop_tt.png", dpi=90)


def offset_histogram(folder, out, samples):
    """Histogram of the 300-sample offset run at 1 uA and 5 uA."""
    values = post.sample_values(folder, "offset_pct")
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.8), sharey=True)
    for axis, point in zip(axes, ("tt_iin_1u", "tt_iin_5u")):
        numbers = np.asarray(values.get(point, []))
        if numbers.size != samples:
            raise post.MeasureError(f"{point} has {numbers.size} samples, {samples} expected")
        axis.hist(numbers, bins=30, color="steelblue")
        axis.set_title(f"{point.rpartition('_')[2]}A: sigma {numbers.std(ddof=1):.2f}%")
        axis.set_xlabel("offset (%)")
    axes[0].set_ylabel("samples")
    figure.suptitle(f"channel 0 against 7, {samples} samples, tt, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "offset_300.png", dpi=90)


def main(argv):
    if len(argv) == 4 and argv[0] == "offset":
        out = Path(argv[2])
        out.mkdir(parents=True, exist_ok=True)
        offset_histogram(Path(argv[1]), out, int(argv[3]))
        return 0
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    runs, out = Path(argv[0]), Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    proof(runs, out)
    mirror_loop(runs, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
