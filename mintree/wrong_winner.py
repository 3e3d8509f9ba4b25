# ---------------------------------------------------------------------------
# wrong_winner.py    wrong-winner probability of the model at each corner
# ---------------------------------------------------------------------------
"""python3 -m mintree.wrong_winner FOLDER PNG

FOLDER holds one signoff sim output folder a corner (FOLDER/CORNER), with
the model bench at 1 uA and 5 uA and the comparator_skew bench. Prints the
table of the probability at 1%, 2% and 3% and writes the plot to PNG.
"""

import sys
from pathlib import Path

import numpy as np

from mintree import model
from mintree.measure import MeasureError

CORNERS = ("tt", "ss_cold", "ff_hot")
CURRENTS = {"1u": 1e-6, "5u": 5e-6}
GAPS = np.array([0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0]) / 100.0
TABLE_GAPS = (0.01, 0.02, 0.03)
FRAMES = 100_000
SKEW_STEP = 5e-12


def read_figures(path):
    """Figures printed as 'name = value' in a log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        name, sep, value = line.partition(" = ")
        if not sep or " " in name.strip():
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: '{line}' is not a figure") from None
    return figures


def corner_parameters(folder, corner):
    """Model parameters of one corner from its model and skew runs."""
    runs = []
    for label in CURRENTS:
        figures = read_figures(Path(folder) / corner / "spec" / "model"
                               / f"{corner}_iin_{label}" / "command.log")
        needed = ("ramp_cap_ff", "gain_error_pct", "level_v", "start_ns",
                  "detector_delay_ns", "jitter_ps")
        missing = [name for name in needed if name not in figures]
        if missing:
            raise MeasureError(f"{corner} {label}: no {', '.join(missing)}")
        runs.append(figures)
    skew = read_figures(Path(folder) / corner / "spec" / "comparator_skew" / corner / "post.log")
    if "decision_from0_ps" not in skew or "decision_from1_ps" not in skew:
        raise MeasureError(f"{corner}: the comparator_skew run printed no decision points")
    points = 1e-12 * np.array([skew["decision_from0_ps"], skew["decision_from1_ps"]])
    return model.Corner(
        name=corner,
        currents=list(CURRENTS.values()),
        cap=[1e-15 * run["ramp_cap_ff"] for run in runs],
        gain=[1.0 + run["gain_error_pct"] / 100.0 for run in runs],
        trip=runs[0]["level_v"],
        start=[1e-9 * run["start_ns"] for run in runs],
        detector_delay=[1e-9 * run["detector_delay_ns"] for run in runs],
        jitter=[1e-12 * run["jitter_ps"] for run in runs],
        decision_offset=float(points.mean()),
        decision_window=float(max(np.ptp(points), SKEW_STEP)),
        history=model.history_table(model.HISTORY_PCT[corner]),
    )


def sweep(corner):
    """Probability at every gap, each with its own fixed seed."""
    return np.array([model.wrong_winner_probability(corner, gap, FRAMES, seed=1000 + index)
                     for index, gap in enumerate(GAPS)])


def table(results):
    lines = ["corner    " + "".join(f"{100 * gap:>10.0f}%" for gap in TABLE_GAPS)]
    for corner, probabilities in results.items():
        row = [np.interp(gap, GAPS, probabilities) for gap in TABLE_GAPS]
        lines.append(f"{corner:<10}" + "".join(f"{100 * value:>10.2f}%" for value in row))
    return "\n".join(lines)


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner, probabilities in results.items():
        axes.plot(100 * GAPS, 100 * probabilities, marker="o", markersize=3, label=corner)
    axes.set_xlabel("gap of the two smallest inputs (%)")
    axes.set_ylabel("wrong winners (%)")
    axes.set_title(f"model, {FRAMES} random frames a point")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        corners = {corner: corner_parameters(argv[0], corner) for corner in CORNERS}
    except MeasureError as error:
        print(f"wrong_winner: {error}", file=sys.stderr)
        return 1
    results = {corner: sweep(parameters) for corner, parameters in corners.items()}
    for corner, probabilities in results.items():
        print(f"{corner}: " + ", ".join(f"{100 * gap:g}% {100 * p:.2f}%"
                                        for gap, p in zip(GAPS, probabilities)))
    print(table(results))
    plot(results, argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
