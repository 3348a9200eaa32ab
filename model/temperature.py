import csv
from pathlib import Path

import numpy as np

MAP = Path(__file__).with_name("temperature_map.csv")


def coefficients(path=MAP):
    """The fixed third-order map's coefficients, lowest power first."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path} is missing: run make temperature-map")
    rows = [row for row in csv.reader(line for line in open(path) if not line.startswith("#")) if row]
    values = {int(power): float(value) for power, value in rows[1:]}
    if sorted(values) != [0, 1, 2, 3]:
        raise ValueError(f"{path} does not hold the powers 0 to 3")
    return np.array([values[power] for power in range(4)])


def linearised(result):
    """ln u for the normalised result, with u = 2 pi f R C of a Wien bridge driven by a sine.

    The result estimates 1 - mu, and mu = 1/2 - tan(theta) cos 30 with u - 1/u = -3 tan(theta), so ln u follows
    ln R, which is nearly linear in temperature. The map is third-order in ln u.
    """
    slope = -3 * (np.asarray(result, float) - 0.5) / np.cos(np.radians(30))
    return np.log((slope + np.sqrt(slope ** 2 + 4)) / 2)


def from_result(result, path=MAP):
    """Temperature in C from the normalised sinc2 result D / (N (N + 1) / 2)."""
    return np.polynomial.polynomial.polyval(linearised(result), coefficients(path))


def fit(results, temperatures, groups):
    """Third-order map from normalised results (through linearised) to temperatures, lowest power first.

    The corners differ by an offset and a gain, which the two-point fit removes, so each group (corner) gets a
    constant and a linear term of its own, and all share the second- and third-order terms. The map takes the shared
    terms and the mean of the groups' constant and linear terms. Untrimmed, it is off by the corners' spread of the
    bridge's RC product, hundreds of kelvin.
    """
    results, temperatures, groups = linearised(results), np.asarray(temperatures), np.asarray(groups)
    names = sorted(set(groups))
    columns = [(groups == name) * 1.0 for name in names] + [(groups == name) * results for name in names]
    columns += [results ** 2, results ** 3]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), temperatures, rcond=None)
    count = len(names)
    return np.array([solution[:count].mean(), solution[count:2 * count].mean(), *solution[2 * count:]])


def two_point(measured, temperatures, trim):
    """measured corrected by the gain and offset that make it exact at the two trim temperatures."""
    measured, temperatures = np.asarray(measured, float), np.asarray(temperatures, float)
    at_trim = np.interp(trim, temperatures, measured)
    gain = (trim[1] - trim[0]) / (at_trim[1] - at_trim[0])
    return trim[0] + gain * (measured - at_trim[0])


def largest(residuals):
    """The residual of the largest magnitude, with its sign."""
    residuals = np.asarray(residuals, float)
    if not len(residuals) or not np.all(np.isfinite(residuals)):
        raise ValueError("no residuals, or residuals that are not finite")
    return residuals[np.argmax(np.abs(residuals))]
