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


def periodic_current(time, plus, minus, from_plus, from_minus):
    """Steady periodic current (i_p - i_n)/2 of a linear bridge driven by one period of its two drive voltages.

    time holds one period on a uniform grid with both ends; from_plus and from_minus are the transfer admittances at
    harmonics 1, 2, 3 and on. Returns the grid without its last point and the current on it.
    """
    points = len(time) - 1
    spectrum = np.zeros(points // 2 + 1, complex)
    count = min(len(from_plus), len(spectrum) - 1)
    drive_plus, drive_minus = np.fft.rfft(plus[:-1]), np.fft.rfft(minus[:-1])
    spectrum[1:count + 1] = from_plus[:count] * drive_plus[1:count + 1] + from_minus[:count] * drive_minus[1:count + 1]
    return time[:-1], np.fft.irfft(spectrum, n=points)


def loaded(time, current, z_out, z_in):
    """current into a load z_in instead of a short, for a source of output impedance z_out.

    z_out and z_in are half-circuit impedances at the odd harmonics 1, 3, 5 and on; the even harmonics between take
    the mean of their neighbours, and harmonics above the last are left as they are.
    """
    points = len(current)
    spectrum = np.fft.rfft(current)
    odd = np.arange(1, 2 * len(z_out), 2)
    harmonics = np.arange(1, odd[-1] + 1)
    factor = z_out / (z_out + z_in)
    spread = np.interp(harmonics, odd, factor.real) + 1j * np.interp(harmonics, odd, factor.imag)
    spectrum[1:odd[-1] + 1] *= spread
    return time, np.fft.irfft(spectrum, n=points)
