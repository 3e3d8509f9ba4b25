# ---------------------------------------------------------------------------
# proof_report.py    frames and figures of a make proof run
# ---------------------------------------------------------------------------
"""python3 -m mintree.proof_report RUN_FOLDER...

Prints each frame line and the figures of the proof bench's post-processing
logs (RUN_FOLDER/post.log), one folder for each base current. The exit
status is zero only when every folder scored at least one frame and every
scored frame reported the right address.
"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
FRAME = re.compile(r"^frame \d+: expected \d+, got .*$")


class ReportError(ValueError):
    pass


def read_run(folder):
    """Frame lines and figures of one proof run."""
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise ReportError(f"{log}: no post-processing log; the simulation did not finish")
    frames, figures = [], {}
    for line in log.read_text().splitlines():
        line = line.strip()
        if FRAME.match(line):
            frames.append(line)
        elif match := FIGURE.match(line):
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ReportError(f"{log}: '{line}' is not a figure") from None
    if not frames:
        raise ReportError(f"{log}: no scored frame")
    if "correct_frames" not in figures:
        raise ReportError(f"{log}: no correct_frames figure")
    return frames, figures


def main(argv):
    if not argv:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    right = True
    try:
        for folder in argv:
            frames, figures = read_run(folder)
            print(f"{folder}:")
            for line in frames:
                print(f"  {line}")
            for name, value in figures.items():
                print(f"  {name} = {value:g}")
            right &= figures["correct_frames"] == len(frames)
    except ReportError as error:
        print(f"proof: {error}", file=sys.stderr)
        return 1
    print("every frame right" if right else "proof: a frame reported the wrong address")
    return 0 if right else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
