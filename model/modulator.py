import dataclasses

import numpy as np


@dataclasses.dataclass
class Parameters:
    """One corner's modulator, in differential volts at the first integrator's output."""

    step_60: float  # int1 change over a window with the 60 degree reference
    step_120: float  # the same with the 120 degree reference
    int2_gain: float = 0.5  # b, C_S / C_I
    feedforward: float = 1.0  # a, weight of v1 at the comparator
    comparator_offset: float = 0.0  # input-referred, volts on the v2 input
    int1_leak: float = 0.0  # share of v1 lost per window
    int2_leak: float = 0.0  # share of v2 lost per window
    v1_reset: float = 0.0  # v1 when RST falls
    first_window: float = 0.0  # added to v1 in the first window, by RST's release
    v2_reset: float = 0.0  # v2 after the first transfer of the reset state


@dataclasses.dataclass
class Record:
    bits: np.ndarray
    v1: np.ndarray
    v2: np.ndarray


def run(parameters, cycles, noise=None, startup=None):
    """Cycle-exact modulator from the reset state (v1 when RST falls, v2 once that v1 is transferred).

    Window k (1 to cycles) integrates with the reference chosen by bit k - 1, and bit 0 is forced to the 60 degree
    reference by the control. Bit k is the comparator's decision on v2 + a v1 after window k. noise[k - 1] is added
    to v1 in window k, and startup[k - 1] = (change with the 60 degree reference, change with the 120) to the steps of
    the first windows, for a bridge that has not reached its periodic state.
    """
    bits, v1s, v2s = np.zeros(cycles, int), np.zeros(cycles), np.zeros(cycles)
    v1, v2 = parameters.v1_reset, parameters.v2_reset
    bit = 1
    for k in range(cycles):
        step = parameters.step_60 if bit else parameters.step_120
        if k == 0:
            step += parameters.first_window
        if startup is not None and k < len(startup):
            step += startup[k][0 if bit else 1]
        if noise is not None:
            step += noise[k]
        v1 = v1 * (1 - parameters.int1_leak) + step
        v2 = v2 * (1 - parameters.int2_leak) + parameters.int2_gain * v1
        bit = int(v2 + parameters.feedforward * v1 + parameters.comparator_offset > 0)
        bits[k], v1s[k], v2s[k] = bit, v1, v2
    return Record(bits, v1s, v2s)


def reference_sequence(mu, windows):
    """1 where a window takes the 120 degree reference, first-order noise shaped at the balance density mu."""
    used, total = [], 0.5
    for _ in range(windows):
        total += mu
        used.append(int(total >= 1))
        total -= used[-1]
    return np.array(used)


def balance(step_60, step_120):
    """Share mu of 120 degree windows that holds int1 still: mu step_120 + (1 - mu) step_60 = 0."""
    return step_60 / (step_60 - step_120)


def fit_windows(v1, v2, used):
    """Least-squares int1 leak and steps, and int2 leak and gain, from one run's samples after each window.

    v1[0] and v2[0] are the reset state; used[k - 1] is 1 where window k took the 60 degree reference.
    """
    used = np.asarray(used)
    rows = np.column_stack([-v1[:-1], used, 1 - used])
    (leak1, step_60, step_120), *_ = np.linalg.lstsq(rows, v1[1:] - v1[:-1], rcond=None)
    rows = np.column_stack([-v2[:-1], v1[1:]])
    (leak2, gain2), *_ = np.linalg.lstsq(rows, v2[1:] - v2[:-1], rcond=None)
    return Parameters(step_60=step_60, step_120=step_120, int2_gain=gain2, int1_leak=leak1, int2_leak=leak2,
                      v1_reset=v1[0], v2_reset=v2[0])
