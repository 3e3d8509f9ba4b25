# ---------------------------------------------------------------------------
# model_record.py    model prediction beside the transistor record
# ---------------------------------------------------------------------------
"""python3 -m mintree.model_record POSTLOG FOLDER

POSTLOG is the post.log of the model_record bench, FOLDER the wrong-winner
runs, whose typical corner gives the model's parameters. Each frame is
predicted from its own inputs and the previous frame's, without mismatch
or jitter, because the transistor run has neither.
"""

import re
import sys
from pathlib import Path

import numpy as np

from mintree import frames as frame_tables
from mintree import model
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


def predictions(corner, frames):
    """Address that the model predicts for every frame after the first."""
    inputs = np.array([frame.currents for frame in frames], dtype=float)
    times = model.crossing_times(corner, inputs[1:], previous=inputs[:-1])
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
    predicted = predictions(corner, frames)
    wrong_model = wrong_transistor = agree = 0
    print("frame  gap     winner  previous  model  transistor")
    for index, frame in enumerate(frames[1:], start=1):
        if index not in reports:
            print(f"model_record: frame {index} has no report in {argv[0]}", file=sys.stderr)
            return 1
        ordered = sorted(frame.currents)
        winner = frame.winner
        previous = frames[index - 1].currents[winner]
        found = reports[index]
        wrong_model += predicted[index - 1] != winner
        wrong_transistor += found != winner
        agree += predicted[index - 1] == found
        print(f"{index:>5}  {100 * (ordered[1] / ordered[0] - 1):4.2f}%  {winner:>6}  "
              f"{1e6 * previous:6.3f}u  {predicted[index - 1]:>5}  "
              f"{found if found is not None else '-':>10}")
    print(f"wrong_model = {wrong_model}")
    print(f"wrong_transistor = {wrong_transistor}")
    print(f"agreeing_frames = {agree}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
