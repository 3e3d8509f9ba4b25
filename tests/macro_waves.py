# ---------------------------------------------------------------------------
# macro_waves.py    synthetic whole-macro waveforms for tests
# ---------------------------------------------------------------------------
import numpy as np

VDD = 1.8
FRAME = 250e-9
CLOCK = FRAME / 16
EDGE = 100e-12
RAMP_CLOCK = 3
SAMPLE_CLOCK = 15

# the last flag of a conversion rises this long after its ramp start
LAST_FLAG = 50e-9 + 7 * 6e-9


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
        first = int(np.searchsorted(self.time, rise))
        last = self.time.size if fall is None else int(np.searchsorted(self.time, fall)) + 1
        time = self.time[first:last]
        up = np.clip((time - rise) / EDGE, 0, 1)
        down = np.ones_like(time) if fall is None else np.clip((fall - time) / EDGE, 0, 1)
        wave[first:last] = np.maximum(wave[first:last], VDD * np.minimum(up, down))

    def frame_start(self, frame):
        return self.start + frame * FRAME


def macro_run(results, latch_delays, count=None, late_flags=None):
    """Frames 0..n-1 sampled; results[n] is the address reported for frame n
    (None for a timeout), latch_delays[n] the delay from the last flag to
    VALID, late_flags[n] how much later than usual that flag rises. Frame n
    is converted in frame n + 1 and reported at clock 2 of frame n + 2."""
    count = len(results) + 2 if count is None else count
    late_flags = [0.0] * len(results) if late_flags is None else late_flags
    waves = Waves(count)
    for frame in range(count):
        start = waves.frame_start(frame)
        waves.pulse("v(frame)", start, start + CLOCK)
        waves.pulse("v(ramp_reset)", start, start + RAMP_CLOCK * CLOCK)
        waves.pulse("v(sample)", start, start + SAMPLE_CLOCK * CLOCK)

        reported = frame - 2
        if 0 <= reported < len(results):
            address = results[reported]
            report = start + 2 * CLOCK
            name = "v(timeout)" if address is None else "v(ready)"
            waves.pulse(name, report, report + CLOCK)
            if address is not None:
                for bit in range(3):
                    if address >> (2 - bit) & 1:
                        waves.pulse(f"v(address{2 - bit})", report, report + FRAME)

        converted = frame - 1
        if 0 <= converted < len(results):
            ramp = start + RAMP_CLOCK * CLOCK
            for channel in range(8):
                rise = ramp + 50e-9 + 6e-9 * channel
                if channel == 7:
                    rise += late_flags[converted]
                waves.pulse(f"v(xmacro.flag{channel})", rise, start + FRAME)
            if results[converted] is not None:
                valid = ramp + LAST_FLAG + late_flags[converted] + latch_delays[converted]
                waves.pulse("v(valid)", valid, start + FRAME + 3 * CLOCK)
                for bit in range(3):
                    if results[converted] >> (2 - bit) & 1:
                        waves.pulse(f"v(addr_q{2 - bit})", valid - 0.5e-9,
                                    start + FRAME + 3 * CLOCK)
    for name in ["v(ready)", "v(timeout)", "v(valid)"] + [f"v(address{b})" for b in range(3)] \
            + [f"v(addr_q{b})" for b in range(3)]:
        waves.signal(name)
    waves.signals["v(vdd)"] = np.full_like(waves.time, VDD)
    return waves
