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


# ---------------------------------------------------------------------------
# Inputs outside the range
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class JudgedFrame:
    """A frame with the reports that the table of defined behaviour allows."""
    currents: tuple
    addresses: tuple = ()
    timeout: bool = False
    reference: bool = True


def bad_input_frames():
    """An open input, an input at 0.5 uA, a tie, then IBIAS removed for two
    frames and restored under six frames with a clear winner."""
    def normal(currents, reference=True, timeout=False):
        winner = Frame(tuple(currents)).winner
        return JudgedFrame(tuple(currents), (winner,), timeout, reference)

    def timeout(currents, reference=True):
        return JudgedFrame(tuple(currents), (), True, reference)

    micro = 1e-6
    ladder = [2.0, 3.0, 4.0, 1.2, 5.0, 2.5, 3.5, 4.5]

    def winner_at(address, runner_up):
        currents = [value * micro for value in (3.0, 4.0, 2.5, 5.0, 3.5, 2.0, 4.5, 1.8)]
        currents[address], currents[runner_up] = 1.2 * micro, 1.5 * micro
        return currents

    open_input = [value * micro for value in ladder]
    open_input[5] = 0.0
    low_input = [value * micro for value in ladder]
    low_input[2] = 0.5 * micro
    tie = [value * micro for value in ladder]
    tie[3], tie[1], tie[6] = 3.0 * micro, 1.2 * micro, 1.2 * micro

    frames = [
        normal([value * micro for value in ladder]),
        timeout(open_input),
        timeout(low_input),
        JudgedFrame(tuple(tie), (1, 6)),
        timeout(winner_at(0, 7), reference=False),
        timeout(winner_at(7, 0), reference=False),
    ]
    for address, runner_up in ((5, 4), (2, 3), (7, 6), (4, 5), (1, 0), (6, 7)):
        frames.append(normal(winner_at(address, runner_up), timeout=True))
    return frames


# ---------------------------------------------------------------------------
# Model record
# ---------------------------------------------------------------------------

RECORD_SEED = 7
RECORD_FRAMES = 16


def _spice_current(value):
    """The current as the stimulus writes it, so that the model reads the
    same number as the deck."""
    return float(f"{value:.4e}")


def model_record_frames():
    """Random frames whose two smallest inputs lie 1 to 3% apart.

    An unscored entry frame comes first. Every input is uniform in 1 to
    5 uA apart from the runner-up, which sits the frame's gap above the
    smallest, and the frames are drawn with a fixed seed.
    """
    import numpy as np

    rng = np.random.default_rng(RECORD_SEED)
    frames = [Frame(tuple(_spice_current(value) for value in rng.uniform(1e-6, 5e-6, 8)),
                    scored=False)]
    for _ in range(RECORD_FRAMES):
        gap = rng.uniform(0.01, 0.03)
        smallest = rng.uniform(1e-6, 5e-6 / (1.0 + gap))
        currents = rng.uniform(smallest * (1.0 + gap), 5e-6, 8)
        places = rng.permutation(8)
        currents[places[0]] = smallest
        currents[places[1]] = smallest * (1.0 + gap)
        frames.append(Frame(tuple(_spice_current(value) for value in currents)))
    return frames


FRAMES = {"proof": proof_frames, "pair": pair_frames, "slew": slew_frames,
          "bad_inputs": bad_input_frames,
          "model_record": model_record_frames}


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
