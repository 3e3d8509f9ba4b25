# ---------------------------------------------------------------------------
# frames.py    input frames of the whole-macro benches
# ---------------------------------------------------------------------------
"""Input currents of each frame, as multiples of a base current, and winners.

A frame is a list of eight input currents, channel 0 first. Frames that a
bench scores are listed with the address the macro must report.
"""

from dataclasses import dataclass

FRAME_PERIOD = 250e-9
CLOCK_PERIOD = FRAME_PERIOD / 16
LADDER_RATIO = 1.03


@dataclass(frozen=True)
class Frame:
    currents: tuple
    scored: bool = True

    @property
    def winner(self):
        smallest = min(self.currents)
        if sum(1 for current in self.currents if current == smallest) != 1:
            raise ValueError("a scored frame needs one smallest input")
        return self.currents.index(smallest)


def _ladder(exponent):
    return tuple(f"base*{LADDER_RATIO ** exponent(k):.6f}" for k in range(8))


def proof_frames():
    """Rising ladder, reversed ladder, then the smallest rotated through 0..7.

    Currents are strings in terms of the deck's parameter base.
    """
    frames = [Frame(_ladder(lambda k: k)), Frame(_ladder(lambda k: 7 - k))]
    for r in range(8):
        frames.append(Frame(_ladder(lambda k, r=r: (r - k) % 8)))
    return frames


def pair_frames():
    """A 4.90/5.00 uA pair among 5.50 uA inputs, on one first-layer node and
    across the root, smaller side either way, each winner entered from 5.50 uA
    where the order allows."""
    def frame(pair, scored=True):
        currents = [5.50e-6] * 8
        for channel, current in pair.items():
            currents[channel] = current
        return Frame(tuple(currents), scored)

    return [
        frame({}, scored=False),
        frame({3: 4.90e-6, 4: 5.00e-6}),
        frame({2: 4.90e-6, 3: 5.00e-6}),
        frame({3: 5.00e-6, 4: 4.90e-6}),
        frame({2: 5.00e-6, 3: 4.90e-6}),
    ]


def slew_frames():
    """One channel far below the rest, then a close pair whose loser held
    the far value, then back: the largest gate steps a frame can ask for."""
    def frame(low):
        currents = [5.0e-6] * 8
        for channel, current in low.items():
            currents[channel] = current
        return Frame(tuple(currents))

    return [frame({0: 1.0e-6}), frame({1: 4.5e-6}), frame({0: 1.0e-6})]


FRAMES = {"proof": proof_frames, "pair": pair_frames, "slew": slew_frames}


def expected_addresses(bench, base=1.0):
    """Expected address of every frame, None where the frame is not scored."""
    result = []
    for frame in FRAMES[bench]():
        if not frame.scored:
            result.append(None)
            continue
        values = [_value(current, base) for current in frame.currents]
        result.append(Frame(tuple(values)).winner)
    return result


def _value(current, base):
    if isinstance(current, str):
        factor, _, multiplier = current.partition("*")
        if factor != "base":
            raise ValueError(f"unknown current expression '{current}'")
        return base * float(multiplier)
    return current
