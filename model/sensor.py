import dataclasses

import numpy as np
from scipy.interpolate import CubicSpline

from model import bridge, decimator, modulator

PERIOD = 2e-6
STEP = PERIOD / 12
OMEGA = 2 * np.pi / PERIOD
PRECISE = 5000
FAST = 500
# ratios of the second integrator's capacitors (C_S / C_I) and of the comparator's input pairs
INT2_GAIN = 0.5
FEEDFORWARD = 1.0


@dataclasses.dataclass
class Corner:
    """The modulator's parameters at one corner or mismatch sample, from its block runs.

    charges[i] holds the steady bridge charges (60 and 120 degree references) into the integrator's input impedance
    at temperatures[i], and gains[i] the integrator's differential output change per coulomb there. edge holds the
    charge lost at the reference edges in one window for each reference, first_window the change that RST's release
    adds to int1 in the first window, and startup the change of each reference's charge in the first windows after
    the drive starts from rest.
    """

    temperatures: np.ndarray
    charges: np.ndarray
    gains: np.ndarray
    temperature: float
    edge: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(2))
    first_window: float = 0.0
    int1_leak: float = 0.0
    comparator_offset: float = 0.0
    noise: float = 0.0
    v1_reset: float = 0.0
    startup: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros((0, 2)))


def steady_charges(period, transfer, z_in=None):
    """The bridge's demodulated charges for the drive's period, into z_in at the odd harmonics or a short."""
    time, plus, minus = period
    grid, current = bridge.periodic_current(time, plus, minus, transfer["from_plus"], transfer["from_minus"])
    if z_in is not None:
        grid, current = bridge.loaded(grid, current, transfer["z_out"], z_in)
    edge = grid[np.nonzero((plus[:-1] < plus.max() / 2) & (plus[1:] >= plus.max() / 2))[0][0]]
    doubled = np.concatenate([grid, grid + PERIOD])
    charges = bridge.demodulated_charges(doubled, np.concatenate([current, current]), edge, STEP)
    return np.array([charges[2], charges[4]])


def interpolate(temperatures, arrays, wanted):
    """Complex arrays given at some temperatures, interpolated to others."""
    if len(temperatures) == 1:
        return [np.asarray(arrays[0])] * len(wanted)
    values = np.array(arrays)
    curve = CubicSpline(temperatures, values.real, axis=0), CubicSpline(temperatures, values.imag, axis=0)
    return [curve[0](value) + 1j * curve[1](value) for value in wanted]


def integrator_gain(transimpedance):
    """Differential output change per coulomb into each side, from the transimpedance at the drive frequency."""
    return 2 * OMEGA * abs(transimpedance[0])


def at(corner, values, temperature):
    if len(corner.temperatures) == 1:
        return values[0]
    return CubicSpline(corner.temperatures, values, axis=0)(temperature)


def parameters(corner, temperature=None):
    """The cycle model's parameters at a temperature, by default the corner's own."""
    temperature = corner.temperature if temperature is None else temperature
    charges, gain = at(corner, corner.charges, temperature), at(corner, corner.gains, temperature)
    step_60, step_120 = gain * (charges - corner.edge)
    return modulator.Parameters(step_60=step_60, step_120=step_120, int2_gain=INT2_GAIN, feedforward=FEEDFORWARD,
                                comparator_offset=corner.comparator_offset, int1_leak=corner.int1_leak,
                                v1_reset=corner.v1_reset, first_window=corner.first_window)


def startup_steps(corner, temperature=None):
    temperature = corner.temperature if temperature is None else temperature
    return at(corner, corner.gains, temperature) * corner.startup


def fit_edge(charges, gain, v1, used):
    """Edge charges for each reference and the first window's extra change, from a block run's samples.

    v1[0] is int1 at RST's fall and used[k] is 1 where window k + 1 took the 120 degree reference; the first window
    takes the 60 degree reference, as the control forces. The later windows give the steps, and the first window's
    difference from its step is returned apart, because RST's release adds to it alone.
    """
    used, steps = np.asarray(used), np.diff(v1)
    if used[0]:
        raise ValueError("the first window must take the 60 degree reference")
    rows = np.column_stack([1 - used[1:], used[1:]])
    (step_60, step_120), *_ = np.linalg.lstsq(rows, steps[1:], rcond=None)
    return charges - np.array([step_60, step_120]) / gain, steps[0] - step_60


def references(bits):
    """The reference of each window, 1 for 60 degrees: the first is forced, and window k + 1 follows bit k."""
    return np.concatenate([[1], np.asarray(bits)[:-1]])


def result(used):
    """The decimated result of the windows' references as a share of its full scale N (N + 1) / 2.

    The sinc2 weights must fall on the reference that each window used, which the second integrator sums: weighting
    the decisions instead, one window late, puts an offset of 2 mu / (N + 1) into the result (2e-3 in fast mode).
    """
    cycles = len(used)
    return decimator.sinc2(used) / (cycles * (cycles + 1) / 2)


def convert(corner, cycles, temperature=None, seed=None, parked=False):
    """One modelled conversion: the normalised sinc2 result, with seeded noise when a seed is given.

    parked starts the bridge from rest six cycles before the first window, as after power-up or EN's rise.
    """
    record = modulator.run(parameters(corner, temperature), cycles,
                           noise=None if seed is None else np.random.default_rng(seed).normal(0, corner.noise, cycles),
                           startup=startup_steps(corner, temperature) if parked else None)
    return result(references(record.bits))


def balance(corner, temperature=None):
    """Share of 60 degree windows that holds int1 still, ignoring the leak: the expected normalised result."""
    p = parameters(corner, temperature)
    return 1 - modulator.balance(p.step_60, p.step_120)


def slope(corner, temperature=None):
    """Change of the expected result per kelvin."""
    temperature = corner.temperature if temperature is None else temperature
    return (balance(corner, temperature + 0.5) - balance(corner, temperature - 0.5))


def startup_error(corner, cycles, temperature=None):
    """Shift of the normalised result when the bridge starts from rest, through the sinc2 weights of its windows.

    A change d_k in window k's step moves the result by -(N - k + 1) d_k / (N (N + 1) / 2) / (step_60 - step_120).
    Each window's change is the mix of the two references' changes at the balance. The bit patterns of the two
    conversions are left out, because a change far below one step reorders them without moving their mean.
    """
    p = parameters(corner, temperature)
    share = 1 - modulator.balance(p.step_60, p.step_120)
    changes = startup_steps(corner, temperature)[:cycles]
    mixed = share * changes[:, 0] + (1 - share) * changes[:, 1]
    weights = cycles - np.arange(len(mixed))
    return -np.sum(weights * mixed) / (cycles * (cycles + 1) / 2) / (p.step_60 - p.step_120)
