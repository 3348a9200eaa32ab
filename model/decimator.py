import numpy as np

WIDTH = 24  # DATA and the second stage
COUNT_WIDTH = 13  # the first stage, which counts up to 5000 ones
WINDOWS = {0: 5000, 1: 500}  # by MODE: precise, fast
STEPS = 12
WAIT_CYCLES = 10
RESET_CYCLES = 3
PARKED_CYCLES = 6  # drive cycles before the first window of a conversion that starts with the drive parked


def sinc2(references):
    """DATA of one conversion from its windows' references R(1..N), 1 for 60 degrees: stage1 += R(k), stage2 +=
    stage1, each in its register's width.

    Below the widths' limits this is D = sum over k = 1..N of (N - k + 1) R(k).
    """
    stage1 = np.cumsum(np.asarray(references, dtype=np.int64)) % 2**COUNT_WIDTH
    stage2 = np.cumsum(stage1) % 2**WIDTH
    return int(stage2[-1]) if len(stage2) else 0


def half_period(cycle, step, falling=False):
    """Half CLK periods from RST_N's release to the rising (or falling) CLK edge that starts a step.

    The release leaves the step counter at 10, so the first rising edge starts step 11 of drive cycle 0.
    """
    return 2 * (STEPS * cycle + step - 10) + int(falling)


class Sequence:
    """The conversion sequence, one drive cycle at a time, from RST_N's release.

    state, count and window hold for steps 0 to 10 of a drive cycle; edge() is the slow clock at its step 11, which
    samples EN and MODE. Window k (1 to N) of a conversion is the drive cycle with count k - 1 in CONVERT.
    """

    def __init__(self):
        self.state, self.count, self.fast = "wait", 0, 0
        self.en_meta = self.en_sync = 0
        self.driven = 0  # drive cycles run in a row before this one, counted up to PARKED_CYCLES - 1
        self.started = 0  # conversions begun

    @property
    def running(self):
        """The drive runs in RESET and CONVERT, and in the wait's last three cycles while EN is high."""
        warming = (self.state == "wait" and self.count >= WAIT_CYCLES - (PARKED_CYCLES - RESET_CYCLES)
                   and self.en_sync)
        return self.state in ("reset", "convert") or bool(warming)

    @property
    def window(self):
        return self.count + 1 if self.state == "convert" else 0

    @property
    def windows(self):
        return WINDOWS[self.fast]

    @property
    def rst(self):
        return self.state in ("wait", "reset")

    def edge(self, en, mode):
        """Advances to the next drive cycle; returns True where this edge writes DATA, the edge that ends window N.

        RESET lasts three cycles at least and ends once the drive has run six in a row.
        """
        state, count = self.state, self.count + 1
        if self.state == "wait" and self.count == WAIT_CYCLES - 1:
            state, count = ("reset" if self.en_sync else "idle"), 0
        elif self.state == "idle":
            state, count = ("reset" if self.en_sync else "idle"), 0
        elif self.state in ("reset", "convert") and not self.en_sync:
            state, count = "idle", 0
        elif self.state == "reset" and self.count >= RESET_CYCLES - 1 and self.driven == PARKED_CYCLES - 1:
            state, count = "convert", 0
        elif self.state == "convert" and self.count == self.windows - 1:
            state, count = "reset", 0
        if self.state != "convert" and state == "convert":
            self.fast, self.started = mode, self.started + 1
        writes = self.state == "convert" and state == "reset"
        self.driven = min(self.driven + 1, PARKED_CYCLES - 1) if self.running else 0
        self.state, self.count = state, count
        self.en_meta, self.en_sync = en, self.en_meta
        return writes
