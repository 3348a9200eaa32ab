import numpy as np

STEPS = 12


def fundamental(time, signal, start, period):
    """Complex amplitude of the first harmonic of signal over one period from start."""
    grid = np.linspace(start, start + period, 4097)
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * (grid - start) / period
    return 2 * np.trapezoid(values * np.exp(-1j * phase), grid) / period


def phase_degrees(time, signal, reference, start, period):
    """Phase of signal's fundamental against reference's, in degrees; positive where signal leads."""
    if time[-1] < start + period or time[0] > start:
        raise ValueError("the record does not hold the whole period")
    lead = np.angle(fundamental(time, signal, start, period) / fundamental(time, reference, start, period))
    return np.degrees(lead)


def closed_form_phase(x):
    """Wien bridge phase for a sine at x = 2 pi f R C."""
    return -np.degrees(np.arctan((x - 1 / x) / 3))


def reference_sign(phase_steps, p):
    """+1 outside the reference window, -1 inside it; phase_steps counts steps after the drive's rising edge."""
    position = np.mod(phase_steps, STEPS)
    return np.where((position >= p) & (position < p + STEPS // 2), -1.0, 1.0)


def demodulated_charges(time, current, drive_edge, step_time, references=(2, 4)):
    """Charge of one period of the current, chopped by each reference, for a current periodic from drive_edge."""
    period = STEPS * step_time
    if time[0] > drive_edge or time[-1] < drive_edge + period:
        raise ValueError("the record does not hold the whole period")
    charges = {}
    for p in references:
        # the sign changes at the window's edges, so integrate piecewise between them
        total = 0.0
        for first, last in ((0, p), (p, p + STEPS // 2), (p + STEPS // 2, STEPS)):
            grid = np.linspace(drive_edge + first * step_time, drive_edge + last * step_time, 2049)
            sign = -1.0 if first == p else 1.0
            total += sign * np.trapezoid(np.interp(grid, time, current), grid)
        charges[p] = total
    return charges


def balance(charges):
    """Share mu of the 120 degree reference that balances the charge: mu q120 + (1 - mu) q60 = 0."""
    return charges[2] / (charges[2] - charges[4])
