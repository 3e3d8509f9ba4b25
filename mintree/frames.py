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
    across the root, smaller side either way.

    Two unscored frames at 5.50 uA come first, so that both copiers of the
    first winner step from 5.50 uA. The scored frames are ordered so that
    every winner's copier last sampled it at 5.50 uA.
    """
    def frame(pair, scored=True):
        currents = [5.50e-6] * 8
        for channel, current in pair.items():
            currents[channel] = current
        return Frame(tuple(currents), scored)

    return [
        frame({}, scored=False),
        frame({}, scored=False),
        frame({3: 4.90e-6, 4: 5.00e-6}),
        frame({2: 5.00e-6, 3: 4.90e-6}),
        frame({2: 4.90e-6, 3: 5.00e-6}),
        frame({3: 5.00e-6, 4: 4.90e-6}),
    ]


def slew_frames():
    """One channel far below the rest, then a close pair whose loser held
    the far value, then back: the largest gate steps a frame can ask for.

    Each value is held for two frames, so that both copiers of the stepped
    channel take the step.
    """
    def frame(low):
        currents = [5.0e-6] * 8
        for channel, current in low.items():
            currents[channel] = current
        return Frame(tuple(currents))

    steps = [frame({0: 1.0e-6}), frame({1: 4.5e-6}), frame({0: 1.0e-6})]
    return [step for step in steps for _ in range(2)]


# ---------------------------------------------------------------------------
# Inputs outside the range
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class JudgedFrame:
    """A frame's inputs with the reports that the table of defined behaviour
    allows for them. reference says whether IBIAS is drawn through the frame
    itself."""
    currents: tuple
    addresses: tuple = ()
    timeout: bool = False
    reference: bool = True


def bad_input_frames():
    """An open input, an input at 0.5 uA, a tie, an input open for two frames
    and back just above the winner for two, then IBIAS removed for two frames
    and restored under six frames with a clear winner.

    The inputs of a frame are sampled in it and converted in the next, so a
    frame's report may be a timeout when the reference is missing in either.
    Only a frame sampled and converted without it must time out.
    """
    def normal(currents, reference=True, timeout=False):
        winner = Frame(tuple(currents)).winner
        return JudgedFrame(tuple(currents), (winner,), timeout, reference)

    def timeout(currents, reference=True):
        return JudgedFrame(tuple(currents), (), True, reference)

    micro = 1e-6
    ladder = [2.0, 3.0, 4.0, 1.2, 5.0, 2.5, 3.5, 4.5]

    def winner_at(address, runner_up, runner_up_current=1.5):
        currents = [value * micro for value in (3.0, 4.0, 2.5, 5.0, 3.5, 2.0, 4.5, 1.8)]
        currents[address] = 1.2 * micro
        currents[runner_up] = runner_up_current * micro
        return currents

    open_input = [value * micro for value in ladder]
    open_input[5] = 0.0
    low_input = [value * micro for value in ladder]
    low_input[2] = 0.5 * micro
    tie = [value * micro for value in ladder]
    tie[3], tie[1], tie[6] = 3.0 * micro, 1.2 * micro, 1.2 * micro

    # channel 1 open in both copiers' samples, then 4% above the winner
    reopened = [timeout(winner_at(6, 1, 0.0)) for _ in range(2)]
    reopened += [normal(winner_at(6, 1, 1.25)) for _ in range(2)]

    frames = [
        normal([value * micro for value in ladder]),
        timeout(open_input),
        timeout(low_input),
        JudgedFrame(tuple(tie), (1, 6)),
        *reopened,
        normal(winner_at(3, 2), timeout=True),
        timeout(winner_at(0, 7), reference=False),
        normal(winner_at(7, 0), reference=False, timeout=True),
    ]
    for address, runner_up in ((5, 4), (2, 3), (7, 6), (4, 5), (1, 0), (6, 7)):
        frames.append(normal(winner_at(address, runner_up), timeout=True))
    return frames


# ---------------------------------------------------------------------------
# Model record
# ---------------------------------------------------------------------------

RECORD_SEED = 7
RECORD_FRAMES = 16
RECORD_ENTRY_FRAMES = 2


def _spice_current(value):
    """The current as the stimulus writes it, so that the model reads the
    same number as the deck."""
    return float(f"{value:.4e}")


def model_record_frames():
    """Random frames whose two smallest inputs lie 1 to 3% apart.

    Two unscored entry frames come first, so that both copiers hold a
    random sample before the first scored frame. Every input is uniform in 1
    to 5 uA apart from the runner-up, which sits the frame's gap above the
    smallest, and the frames are drawn with a fixed seed.
    """
    import numpy as np

    rng = np.random.default_rng(RECORD_SEED)
    frames = [Frame(tuple(_spice_current(value) for value in rng.uniform(1e-6, 5e-6, 8)),
                    scored=False) for _ in range(RECORD_ENTRY_FRAMES)]
    for _ in range(RECORD_FRAMES):
        gap = rng.uniform(0.01, 0.03)
        smallest = rng.uniform(1e-6, 5e-6 / (1.0 + gap))
        currents = rng.uniform(smallest * (1.0 + gap), 5e-6, 8)
        places = rng.permutation(8)
        currents[places[0]] = smallest
        currents[places[1]] = smallest * (1.0 + gap)
        frames.append(Frame(tuple(_spice_current(value) for value in currents)))
    return frames


# ---------------------------------------------------------------------------
# History
# ---------------------------------------------------------------------------
# Three channels of bench/history.spice step, each to its own final value,
# while the other five hold the deck's parameter others. Values are the
# deck's expressions or currents, and "final" stands for each channel's own
# parameter (final7, final6, final5).

HISTORY_CHANNELS = {7: 1.03e-6, 6: 2.0e-6, 5: 5.0e-6}
HISTORY_PREVIOUS = (1.0e-6, 2.0e-6, 2.3e-6, 3.5e-6, 5.5e-6)
HISTORY_FINAL = "final"
HISTORY_STEPPED = "1.02*final"
HISTORY_STEP = 0.02


@dataclass(frozen=True)
class HistoryFrame:
    value: object
    role: str = "entry"
    previous: float = None


def history_frames():
    """Frame order of the history bench, 21 frames.

    Frame n is sampled by copier A when n is even and by copier B when it is
    odd. Each copier holds the final value through two frames of its own
    before its held reference, and steps by 2% from it in its step
    reference. Each previous value is then held for two frames, so that the
    measuring copier sampled it last and its twin delivers it beside the
    measured frame. The measurements alternate between the copiers.
    """
    frames = [HistoryFrame(HISTORY_FINAL) for _ in range(2)]
    frames += [HistoryFrame(HISTORY_FINAL, "held") for _ in range(2)]
    frames += [HistoryFrame(HISTORY_STEPPED, "step") for _ in range(2)]
    for previous in HISTORY_PREVIOUS:
        frames += [HistoryFrame(previous, "previous") for _ in range(2)]
        frames.append(HistoryFrame(HISTORY_FINAL, "measured", previous))
    return frames


def history_plan(frames):
    """(measured, held, step) frame of each previous value, one copier each.

    Raises ValueError where a measured frame or a reference does not see the
    values that it needs on its own copier.
    """
    def reference(frame, role, value):
        matches = [index for index, candidate in enumerate(frames)
                   if candidate.role == role and index % 2 == frame % 2]
        if len(matches) != 1:
            raise ValueError(f"frame {frame} needs one {role} reference on its copier")
        index = matches[0]
        if index < 2 or frames[index].value != value or frames[index - 2].value != HISTORY_FINAL:
            raise ValueError(f"the {role} reference in frame {index} does not follow the final value")
        if role == "held" and frames[index - 1].value != HISTORY_FINAL:
            raise ValueError(f"the held reference in frame {index} has another value beside it")
        return index

    plan = {}
    for index, frame in enumerate(frames):
        if frame.role != "measured":
            continue
        if index < 2 or frame.value != HISTORY_FINAL or any(
                frames[earlier].value != frame.previous for earlier in (index - 2, index - 1)):
            raise ValueError(f"frame {index} is not entered from its previous value held two frames")
        if frame.previous in plan:
            raise ValueError(f"previous value {frame.previous:g} is measured twice")
        plan[frame.previous] = (index, reference(index, "held", HISTORY_FINAL),
                                reference(index, "step", HISTORY_STEPPED))
    if not plan:
        raise ValueError("no frame is measured")
    return plan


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
