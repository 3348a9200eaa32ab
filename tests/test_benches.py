import importlib.util
from pathlib import Path

import numpy as np
import pytest

from benches import spicerun
from model import modulator

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("record_sweep", ROOT / "benches/psr/record_sweep.py")
record_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record_sweep)


def test_crossings_of_a_ramp_in_both_directions():
    time = np.linspace(0, 4e-9, 401)
    signal = np.interp(time, [0, 1e-9, 3e-9, 4e-9], [0, 1.8, 1.8, 0])
    assert spicerun.crossings(time, signal, 0.9, rising=True) == pytest.approx([0.5e-9], abs=1e-13)
    assert spicerun.crossings(time, signal, 0.9, rising=False) == pytest.approx([3.5e-9], abs=1e-13)


@pytest.mark.parametrize("mu", [0.37, 0.5, 0.62])
def test_reference_sequence_has_the_balance_density(mu):
    used = modulator.reference_sequence(mu, 200)
    assert used.mean() == pytest.approx(mu, abs=1 / 200)
    # first-order shaping: the running count never strays a whole window from mu k
    assert np.abs(np.cumsum(used) - mu * np.arange(1, 201)).max() <= 1


def test_balance_of_known_steps():
    assert modulator.balance(-0.2, 0.2) == pytest.approx(0.5)
    assert modulator.balance(-0.3, 0.1) == pytest.approx(0.75)


def rows(key, shifts):
    return [{"case": key, "delay_ns": f"{8.333 * index:.3f}", "ground": "1", "shift_deg": f"{shift}",
             "core_deg": f"{shift}", "drive_deg": "0", "skew_change_ps": "0"} for index, shift in enumerate(shifts)]


@pytest.mark.parametrize("shifts", [[0.01, -0.05, 0.03], [0.03, -0.05, 0.01], [-0.05, 0.01, 0.03]])
def test_sweep_picks_the_largest_shift_of_either_sign(shifts):
    _, worst = record_sweep.worst_cases(rows("tt", shifts), ["tt"], timings=3)
    assert float(worst["tt"]["shift_deg"]) == -0.05


def test_sweep_with_a_missing_timing_fails():
    with pytest.raises(ValueError, match="tt/seed1"):
        record_sweep.worst_cases(rows("tt", [0.01, 0.02, 0.03]) + rows("tt/seed1", [0.01, 0.02]), ["tt", "tt/seed1"],
                                 timings=3)
