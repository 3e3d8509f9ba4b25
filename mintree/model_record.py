# ---------------------------------------------------------------------------
# model_record.py    model prediction beside the transistor record
# ---------------------------------------------------------------------------
"""python3 -m mintree.model_record POSTLOG FOLDER

POSTLOG is the post.log of the model_record bench, FOLDER the wrong-winner
runs, whose typical corner gives the model's parameters. Each scored frame
is predicted from its own inputs and from the inputs that its copier
sampled last, two frames before, without mismatch or jitter, because the
transistor run has neither.
"""

import re
import sys
from pathlib import Path

import numpy as np

from mintree import frames as frame_tables
from mintree import model
from mintree.frames_decode import LATENCY
from mintree.measure import MeasureError
from mintree.wrong_winner import corner_parameters

REPORT = re.compile(r"^frame (\d+): expected (\d+), got (.*)$")


def transistor_reports(path):
    """Reported address of each scored frame, None for no or several reports."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    reports = {}
    for line in path.read_text().splitlines():
        match = REPORT.match(line.strip())
        if not match:
            continue
        got = match.group(3).split(", ")
        ready = [int(item.split()[1]) for item in got if item.startswith("ready ")]
        reports[int(match.group(1))] = ready[0] if len(got) == 1 and len(ready) == 1 else None
    if not reports:
        raise MeasureError(f"{path} holds no frame reports")
    return reports


def predictions(corner, frames, first):
    """Address that the model predicts for every frame from first on."""
    if first < LATENCY:
        raise MeasureError(f"frame {first} has no sample two frames before it")
    inputs = np.array([frame.currents for frame in frames], dtype=float)
    times = model.crossing_times(corner, inputs[first:], previous=inputs[first - LATENCY:-LATENCY])
    return model.tree_address(times, corner.decision_offset)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        reports = transistor_reports(argv[0])
        corner = corner_parameters(argv[1], "tt")
    except MeasureError as error:
        print(f"model_record: {error}", file=sys.stderr)
        return 1
    frames = frame_tables.model_record_frames()
    first = frame_tables.RECORD_ENTRY_FRAMES
    predicted = predictions(corner, frames, first)
    wrong_model = wrong_transistor = agree = 0
    print("frame  gap     winner  previous  model  transistor")
    for index, frame in enumerate(frames[first:], start=first):
        if index not in reports:
            print(f"model_record: frame {index} has no report in {argv[0]}", file=sys.stderr)
            return 1
        ordered = sorted(frame.currents)
        winner = frame.winner
        previous = frames[index - LATENCY].currents[winner]
        model_address = predicted[index - first]
        found = reports[index]
        wrong_model += model_address != winner
        wrong_transistor += found != winner
        agree += model_address == found
        print(f"{index:>5}  {100 * (ordered[1] / ordered[0] - 1):4.2f}%  {winner:>6}  "
              f"{1e6 * previous:6.3f}u  {model_address:>5}  "
              f"{found if found is not None else '-':>10}")
    print(f"wrong_model = {wrong_model}")
    print(f"wrong_transistor = {wrong_transistor}")
    print(f"agreeing_frames = {agree}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
