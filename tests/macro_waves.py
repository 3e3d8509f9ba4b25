# ---------------------------------------------------------------------------
# macro_waves.py    synthetic whole-macro waveforms for tests
# ---------------------------------------------------------------------------
import numpy as np

VDD = 1.8
FRAME = 250e-9
CLOCK = FRAME / 16
EDGE = 100e-12


class Waves:
    """Digital waveforms on a 10 ps grid, built up pulse by pulse."""

    def __init__(self, frames, start=40e-9):
        self.start = start
        self.time = np.arange(0, start + (frames + 0.5) * FRAME, 10e-12)
        self.signals = {}

    def signal(self, name):
        return self.signals.setdefault(name, np.zeros_like(self.time))

    def pulse(self, name, rise, fall=None):
        """High from rise to fall (or the end), with linear edges."""
        wave = self.signal(name)
        up = np.clip((self.time - rise) / EDGE, 0, 1)
        down = np.ones_like(self.time) if fall is None else np.clip((fall - self.time) / EDGE, 0, 1)
        wave[:] = np.maximum(wave, VDD * np.minimum(up, down))

    def frame_start(self, frame):
        return self.start + frame * FRAME


def macro_run(results, latch_delays, count=None):
    """Frames 0..n-1 converted; results[n] is the address reported for frame
    n (None for a timeout), latch_delays[n] the delay from the last flag to
    VALID. A report for frame n comes at clock 2 of frame n + 1."""
    count = len(results) + 1 if count is None else count
    waves = Waves(count)
    for frame in range(count):
        start = waves.frame_start(frame)
        waves.pulse("v(frame)", start, start + CLOCK)
        waves.pulse("v(ramp_reset)", start, start + 4 * CLOCK)
        if frame >= 1 and frame - 1 < len(results):
            address = results[frame - 1]
            report = start + 2 * CLOCK
            name = "v(timeout)" if address is None else "v(ready)"
            waves.pulse(name, report, report + CLOCK)
            if address is not None:
                for bit in range(3):
                    if address >> (2 - bit) & 1:
                        waves.pulse(f"v(address{2 - bit})", report, report + FRAME)
        if frame < len(results):
            ramp = start + 4 * CLOCK
            last = ramp + 100e-9
            for channel in range(8):
                waves.pulse(f"v(xmacro.flag{channel})", ramp + 50e-9 + 6e-9 * channel,
                            start + FRAME)
            if results[frame] is not None:
                valid = ramp + 50e-9 + 42e-9 + latch_delays[frame]
                waves.pulse("v(valid)", valid, start + FRAME + 3 * CLOCK)
                for bit in range(3):
                    if results[frame] >> (2 - bit) & 1:
                        waves.pulse(f"v(addr_q{2 - bit})", valid - 0.5e-9,
                                    start + FRAME + 3 * CLOCK)
    for name in ["v(ready)", "v(timeout)", "v(valid)"] + [f"v(address{b})" for b in range(3)] \
            + [f"v(addr_q{b})" for b in range(3)]:
        waves.signal(name)
    waves.signals["v(vdd)"] = np.full_like(waves.time, VDD)
    return waves
