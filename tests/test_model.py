import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import bridge, modulator, rawfile

CASES = Path(__file__).parent / "cases"
PERIOD = 2e-6


def square(time, delay):
    return np.where(np.mod(time - delay, PERIOD) < PERIOD / 2, 1.0, -1.0)


# phase on synthetic square waves
@pytest.mark.parametrize("shift", [30.0, -45.0, 12.5])
def test_phase_of_delayed_square(shift):
    time = np.linspace(0, 3 * PERIOD, 60001)
    reference = square(time, 0)
    signal = square(time, -shift / 360 * PERIOD)
    measured = bridge.phase_degrees(time, signal, reference, PERIOD, PERIOD)
    assert measured == pytest.approx(shift, abs=0.05)


def test_phase_needs_whole_period():
    time = np.linspace(0, PERIOD, 1001)
    with pytest.raises(ValueError):
        bridge.phase_degrees(time, square(time, 0), square(time, 0), 0.5 * PERIOD, PERIOD)


# demodulation against the closed form of a sine
@pytest.mark.parametrize("theta", [-20.0, 0.0, 15.0])
def test_charges_of_a_sine(theta):
    step = PERIOD / 12
    amplitude = 5e-6
    omega = 2 * np.pi / PERIOD
    time = np.linspace(0, 2 * PERIOD, 48001)
    current = amplitude * np.sin(omega * time + np.radians(theta))
    charges = bridge.demodulated_charges(time, current, 0.0, step)
    for p in (2, 4):
        expected = -4 * amplitude / omega * np.cos(np.radians(30 * p + theta))
        assert charges[p] == pytest.approx(expected, rel=1e-4, abs=1e-18)
    assert bridge.balance(charges) == pytest.approx(0.5 - 0.866025 * np.tan(np.radians(theta)), abs=1e-4)


def test_closed_form_phase_at_centre_and_either_side():
    assert bridge.closed_form_phase(1.0) == pytest.approx(0.0)
    assert bridge.closed_form_phase(1.1) < 0 < bridge.closed_form_phase(0.9)


# modulator
@pytest.mark.parametrize("mu", [0.3, 0.5, 0.68])
def test_ones_density_follows_balance(mu):
    # steps that balance at mu: mu step_120 + (1 - mu) step_60 = 0
    step_60, step_120 = -0.2 * mu, 0.2 * (1 - mu)
    record = modulator.run(modulator.Parameters(step_60, step_120), 2000)
    assert record.bits.mean() == pytest.approx(1 - mu, abs=2 / 2000)
    assert np.abs(record.v1).max() < 0.5


def test_first_window_uses_the_60_degree_reference():
    record = modulator.run(modulator.Parameters(-0.1, 0.1), 3)
    assert record.v1[0] == pytest.approx(-0.1)


# raw files
@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "rc_step.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_step.raw"


def test_raw_file_reads(raw):
    record = rawfile.read(raw)
    settled = np.interp(4.9e-6, record["time"], record["v(out)"])
    assert settled == pytest.approx(1 - np.exp(-3.9), abs=0.01)


def test_truncated_raw_file_fails(raw, tmp_path):
    cut = tmp_path / "cut.raw"
    data = raw.read_bytes()
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw")


def test_header_only_raw_file_fails(raw, tmp_path):
    cut = tmp_path / "header.raw"
    data = raw.read_bytes()
    cut.write_bytes(data[: data.find(b"Binary:")])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_run_starts_from_the_reset_state():
    record = modulator.run(modulator.Parameters(-0.1, 0.1, v1_reset=0.05, v2_reset=-0.02), 1)
    assert record.v1[0] == pytest.approx(-0.05)
    assert record.v2[0] == pytest.approx(-0.02 + 0.5 * -0.05)


def test_fit_recovers_leaks_and_reset_state():
    truth = modulator.Parameters(-0.21, 0.2, int2_gain=0.48, int1_leak=0.02, int2_leak=0.01, v1_reset=0.03, v2_reset=-0.01)
    used = [1, 1, 0, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0]
    v1, v2 = [truth.v1_reset], [truth.v2_reset]
    for bit in used:
        v1.append(v1[-1] * (1 - truth.int1_leak) + (truth.step_60 if bit else truth.step_120))
        v2.append(v2[-1] * (1 - truth.int2_leak) + truth.int2_gain * v1[-1])
    fitted = modulator.fit_windows(np.array(v1), np.array(v2), used)
    for name in ("step_60", "step_120", "int2_gain", "int1_leak", "int2_leak", "v1_reset", "v2_reset"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=1e-6, abs=1e-12)
