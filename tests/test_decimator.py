import numpy as np
import pytest

from model import decimator


# sinc2 known answers
@pytest.mark.parametrize("windows", [500, 5000])
def test_all_ones_give_the_triangle_number(windows):
    assert decimator.sinc2(np.ones(windows, int)) == windows * (windows + 1) // 2


def test_all_ones_of_a_precise_conversion_fit_the_width():
    assert decimator.sinc2(np.ones(5000, int)) < 2**decimator.WIDTH


@pytest.mark.parametrize("k", [1, 2, 250, 500])
def test_single_one_weighs_by_its_distance_from_the_end(k):
    bits = np.zeros(500, int)
    bits[k - 1] = 1
    assert decimator.sinc2(bits) == 500 - k + 1


def test_both_orders_of_unequal_halves_differ():
    early, late = [1, 1, 0, 0], [0, 0, 1, 1]
    assert (decimator.sinc2(early), decimator.sinc2(late)) == (7, 3)


def test_random_stream_matches_the_weighted_sum():
    bits = np.random.default_rng(3).integers(0, 2, 5000)
    weights = 5000 - np.arange(1, 5001) + 1
    assert decimator.sinc2(bits) == int(np.sum(weights * bits))


# conversion sequence
def run(cycles, enable=lambda cycle: 1, mode=lambda cycle: 1):
    """Drive cycles in which each window lies, the cycles whose edge writes DATA, and the cycles that run the drive."""
    sequence, windows, writes, driven = decimator.Sequence(), {}, [], []
    for cycle in range(cycles):
        if sequence.window:
            windows[cycle] = (sequence.started, sequence.window)
        if sequence.running:
            driven.append(cycle)
        if sequence.edge(enable(cycle), mode(cycle)):
            writes.append(cycle)
    return windows, writes, driven


def drive_before(first, driven):
    """Drive cycles run in a row just before a first window."""
    count = 0
    while first - count - 1 in driven:
        count += 1
    return count


def test_first_window_follows_wait_and_reset():
    windows, _, _ = run(20)
    assert min(windows) == decimator.WAIT_CYCLES + decimator.RESET_CYCLES
    assert windows[min(windows)] == (1, 1)


def test_drive_runs_in_the_last_three_wait_cycles_after_power_up():
    windows, _, driven = run(20)
    first = min(windows)
    assert [cycle for cycle in driven if cycle < first] == list(range(first - decimator.PARKED_CYCLES, first))


def test_data_is_written_at_the_edge_ending_the_last_window_and_the_next_conversion_follows_reset():
    windows, writes, driven = run(1100)
    first = decimator.WAIT_CYCLES + decimator.RESET_CYCLES
    assert windows[first + 499] == (1, 500) and first + 500 not in windows
    assert writes == [first + 499, first + 499 + 503]
    assert windows[first + 500 + decimator.RESET_CYCLES] == (2, 1)
    assert set(range(first, first + 1003)) <= set(driven)


def test_mode_changed_mid_conversion_waits_for_the_next():
    windows, writes, _ = run(1200, mode=lambda cycle: 1 if cycle < 300 else 0)
    first = decimator.WAIT_CYCLES + decimator.RESET_CYCLES
    assert writes[0] == first + 499
    assert max(window for started, window in windows.values() if started == 2) == 1200 - (first + 503)


def test_enable_low_ends_a_conversion_without_a_write_and_reset_lasts_six_cycles_after():
    windows, writes, driven = run(700, enable=lambda cycle: 0 if 100 <= cycle < 120 else 1)
    assert max(window for started, window in windows.values() if started == 1) < 100
    restart = min(cycle for cycle, (started, _) in windows.items() if started == 2)
    assert writes == [restart + 499]
    assert drive_before(restart, driven) == decimator.PARKED_CYCLES


def test_enable_late_in_the_wait_lengthens_reset_to_six_drive_cycles():
    windows, _, driven = run(30, enable=lambda cycle: 1 if cycle >= 6 else 0)
    first = min(windows)
    assert first == decimator.WAIT_CYCLES + 4
    assert drive_before(first, driven) == decimator.PARKED_CYCLES
    assert driven[0] == first - decimator.PARKED_CYCLES


def test_enable_low_through_the_wait_parks_the_drive():
    windows, _, driven = run(40, enable=lambda cycle: 1 if cycle >= 20 else 0)
    first = min(windows)
    assert driven[0] == first - decimator.PARKED_CYCLES and drive_before(first, driven) == decimator.PARKED_CYCLES
