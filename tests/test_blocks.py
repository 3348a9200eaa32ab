import numpy as np
import pytest

from model import blocks


# comparator trip points
def staircase(threshold, step=0.5e-3):
    levels, count = blocks.ramp_levels(-5e-3, 5e-3, step)
    return levels, (levels > threshold).astype(int), count


def test_trip_points_of_a_known_threshold():
    levels, bits, count = staircase(1.3e-3)
    rising, falling = blocks.trip_points(levels, bits, count)
    assert rising == pytest.approx(1.25e-3)
    assert falling == pytest.approx(1.25e-3)


def test_trip_points_keep_the_sign_and_the_hysteresis():
    levels, _, count = staircase(0.0)
    bits = np.concatenate([levels[:count] > -2.2e-3, levels[count:] > -3.2e-3]).astype(int)
    rising, falling = blocks.trip_points(levels, bits, count)
    assert rising == pytest.approx(-2.25e-3)
    assert falling == pytest.approx(-3.25e-3)


def test_model_offset_decides_as_the_comparator():
    # a comparator that trips at -2 mV decides 1 on v2 = -1 mV, and so must the model's v2 + offset > 0
    offset = blocks.Offset(threshold=-2e-3, hysteresis=0.0, rising=-2e-3, falling=-2e-3)
    assert -1e-3 + offset.model_offset > 0
    assert -3e-3 + offset.model_offset < 0


def test_trip_points_outside_the_ramp_fail():
    levels, bits, count = staircase(7e-3)
    with pytest.raises(SystemExit, match="does not cross"):
        blocks.trip_points(levels, bits, count)


def test_trip_points_of_a_reversed_comparator_fail():
    levels, bits, count = staircase(1e-3)
    with pytest.raises(SystemExit, match="does not cross"):
        blocks.trip_points(levels, 1 - bits, count)


def test_trip_points_of_a_chattering_comparator_fail():
    levels, bits, count = staircase(1e-3)
    bits[count // 2 - 4] = 1
    with pytest.raises(SystemExit, match="changed 3 times"):
        blocks.trip_points(levels, bits, count)


# noise per window
def test_window_variance_of_white_noise_is_half_the_window():
    # white current of density S into G volts per coulomb: sigma^2 -> (T/2) S G^2 as the harmonics add up to one
    harmonics = np.arange(1, 20001, 2)
    density, gain = 0.4e-12, 6.6e10
    variance = blocks.window_variance(harmonics, np.full(len(harmonics), density), gain)
    assert variance == pytest.approx(blocks.PERIOD / 2 * density ** 2 * gain ** 2, rel=1e-4)


def test_window_variance_of_the_fundamental_alone():
    variance = blocks.window_variance([1], [1e-12], 1e11)
    assert variance == pytest.approx(1e-6 * 8 / np.pi ** 2 * 1e-24 * 1e22)


def test_window_variance_with_a_missing_harmonic_fails():
    with pytest.raises(SystemExit, match="misses"):
        blocks.window_variance([1, 5, 7], [1e-12] * 3, 1e11)


def test_window_variance_without_noise_fails():
    with pytest.raises(SystemExit, match="positive"):
        blocks.window_variance([1, 3], [1e-12, 0.0], 1e11)


def test_device_totals_leave_out_their_parts():
    names = ["r.xcore.xbridge.x1.rres", "r.xcore.xbridge.x1.rres_thermal", "r.xcore.xbridge.x1.rres_1overf",
             "m.xcore.xopamp.x7.mnfet", "m.xcore.xopamp.x7.mnfet.id", "m.xcore.xopamp.x7.mnfet.1overf", "rdrivep"]
    assert blocks.device_totals(names) == ["r.xcore.xbridge.x1.rres", "m.xcore.xopamp.x7.mnfet", "rdrivep"]
    assert [blocks.noise_group(name) for name in blocks.device_totals(names)] == ["bridge", "opamp", "drive"]


# supply current
def test_mean_current_over_whole_cycles():
    time = np.linspace(0, 4 * blocks.PERIOD, 48001)
    # 70 uA with a pulse of 10 uA over a quarter of each cycle
    current = 70e-6 + 10e-6 * (np.mod(time, blocks.PERIOD) < blocks.PERIOD / 4)
    assert blocks.mean_current(time, current, blocks.PERIOD, 2) == pytest.approx(72.5e-6, rel=1e-3)


def test_mean_current_past_the_run_fails():
    time = np.linspace(0, 2 * blocks.PERIOD, 1001)
    with pytest.raises(SystemExit, match="averaging window"):
        blocks.mean_current(time, np.ones_like(time), blocks.PERIOD, 2)
