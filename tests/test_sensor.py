import numpy as np
import pytest

from model import bridge, modulator, sensor, temperature

PERIOD = sensor.PERIOD


# temperature map
@pytest.fixture
def line_map(tmp_path):
    path = tmp_path / "map.csv"
    path.write_text("# a known line\npower,coefficient\n0,-300\n1,800\n2,0\n3,0\n")
    return path


def test_map_on_a_known_line(line_map):
    # ln u is 0 at the bridge's centre and odd about it
    away = temperature.linearised(0.6)
    assert temperature.from_result([0.5, 0.6, 0.4], line_map) == pytest.approx([-300.0, -300 + 800 * away,
                                                                                 -300 - 800 * away])


def test_linearised_result_of_a_known_bridge():
    # u = 1.1 gives tan(theta) = -(1.1 - 1/1.1) / 3 and mu = 1/2 - tan(theta) cos 30
    mu = 0.5 + (1.1 - 1 / 1.1) / 3 * np.cos(np.radians(30))
    assert temperature.linearised(1 - mu) == pytest.approx(np.log(1.1))


def test_map_without_its_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        temperature.from_result(0.5, tmp_path / "absent.csv")


def test_map_with_a_missing_power_fails(tmp_path):
    path = tmp_path / "map.csv"
    path.write_text("power,coefficient\n0,1\n1,2\n3,4\n")
    with pytest.raises(ValueError):
        temperature.coefficients(path)


def test_fit_shares_curvature_and_keeps_each_corners_line():
    results = np.linspace(0.3, 0.6, 12)
    variable = temperature.linearised(results)
    temperatures, groups = [], []
    for name, offset, gain in (("a", 10.0, 700.0), ("b", -20.0, 760.0)):
        temperatures += list(offset + gain * variable + 300 * variable ** 2 - 90 * variable ** 3)
        groups += [name] * len(results)
    coefficients = temperature.fit(np.tile(results, 2), temperatures, groups)
    assert coefficients == pytest.approx([-5.0, 730.0, 300.0, -90.0], rel=1e-6)


def test_two_point_fit_is_exact_on_a_line():
    temperatures = np.array([-40.0, -10.0, 50.0, 95.0, 125.0])
    measured = 3.0 + 1.02 * temperatures
    assert temperature.two_point(measured, temperatures, (-10.0, 95.0)) == pytest.approx(temperatures)


@pytest.mark.parametrize("residuals", [[0.1, -0.3, 0.2], [0.2, 0.1, -0.3], [-0.3, 0.2, 0.1]])
def test_largest_residual_in_any_order(residuals):
    assert temperature.largest(residuals) == -0.3


def test_largest_of_nothing_fails():
    with pytest.raises(ValueError):
        temperature.largest([])


# bridge response from its admittances
def test_periodic_current_of_a_resistor():
    time = np.linspace(0, PERIOD, 4097)
    plus = np.where(time < PERIOD / 2, 1.8, 0.0)
    minus = 1.8 - plus
    resistance = 64e3
    # (i_p - i_n) / 2 for a resistor from each drive output to its own virtual ground
    admittance = np.full(1000, 0.5 / resistance)
    grid, current = bridge.periodic_current(time, plus, minus, admittance, -admittance)
    expected = (plus - minus)[:-1] / 2 / resistance
    middle = (np.abs(grid - PERIOD / 4) < PERIOD / 8)
    assert current[middle] == pytest.approx(expected[middle], rel=2e-3)


def test_load_equal_to_the_source_halves_the_low_harmonics():
    time = np.linspace(0, PERIOD, 1025)[:-1]
    current = np.sin(2 * np.pi * time / PERIOD) + 0.2 * np.sin(2 * np.pi * 3 * time / PERIOD)
    impedance = np.full(16, 1e3 + 0j)
    _, loaded = bridge.loaded(time, current, impedance, impedance)
    assert loaded == pytest.approx(current / 2, abs=1e-9)


# model parameters from a block run
def test_edge_charges_and_first_window_from_known_windows():
    gain, first = 6.8e10, -0.008
    charges, edge = np.array([-3.4e-12, 3.2e-12]), np.array([-15e-15, 90e-15])
    used = [0, 1, 0, 1, 1, 0, 1, 0]
    v1 = [0.01]
    for index, reference in enumerate(used):
        v1.append(v1[-1] + gain * (charges[reference] - edge[reference]) + (first if index == 0 else 0))
    fitted_edge, fitted_first = sensor.fit_edge(charges, gain, np.array(v1), used)
    assert fitted_edge == pytest.approx(edge, rel=1e-6)
    assert fitted_first == pytest.approx(first, rel=1e-6)


def test_edge_fit_needs_the_forced_first_reference():
    with pytest.raises(ValueError):
        sensor.fit_edge(np.zeros(2), 1.0, np.zeros(4), [1, 0, 1])


def test_integrator_gain_of_thirty_picofarads():
    # each side takes half the unit test current: 1 / (omega C) differentially
    transimpedance = np.array([-1j / (sensor.OMEGA * 30e-12)])
    assert sensor.integrator_gain(transimpedance) == pytest.approx(2 / 30e-12)


# decimated result
def corner(mu, leak=0.0):
    # charges and gain near tt's: about 0.23 V a window for each reference at the balance
    charges = np.array([[-6.7e-12 * mu, 6.7e-12 * (1 - mu)]])
    return sensor.Corner(np.array([27.0]), charges, np.array([6.9e10]), 27.0, int1_leak=leak)


@pytest.mark.parametrize("mu", [0.37, 0.47, 0.5, 0.62])
def test_one_temperature_in_both_modes(mu):
    # the sinc2 weights fall on the reference each window used, so no 1/N offset separates the modes
    model = corner(mu, leak=0.012)
    precise, fast = sensor.convert(model, sensor.PRECISE), sensor.convert(model, sensor.FAST)
    assert abs(precise - fast) < 2e-5
    assert precise == pytest.approx(1 - mu, abs=2e-5)


def test_weighting_the_decisions_would_offset_fast_mode():
    record = modulator.run(sensor.parameters(corner(0.47)), sensor.FAST)
    shifted = sensor.result(record.bits) - sensor.result(sensor.references(record.bits))
    assert shifted == pytest.approx(-2 * 0.47 / (sensor.FAST + 1), rel=0.05)
