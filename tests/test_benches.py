import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import psr, spicerun
from model import modulator, rawfile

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


def test_wire_loads_stay_on_the_rippled_rails():
    lines = psr.split_core(set())
    wires = [line for line in lines if line.startswith("cw_")]
    assert wires and not any(node in ("VSSQ", "VDDQ") for line in wires for node in line.split())
    opamp = next(line for line in lines if line.startswith("xopamp"))
    assert "VSSQ" in opamp.split() and "VSS" not in opamp.split()


def test_drive_filter_comes_from_the_drive_cell():
    lines = psr.drive_filter()
    assert any(line.startswith("xrfilt vdd_copy vdrv_copy") for line in lines)
    assert any(line.startswith("xcgate") for line in lines)
    assert not any("VDRV" in line or " VSS " in line for line in lines)


def test_drive_filter_missing_fails(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/hwp_drive.spice").write_text(".subckt hwp_drive VDD VSS\n.ends hwp_drive\n")
    monkeypatch.setattr(psr.spicerun, "ROOT", tmp_path)
    with pytest.raises(SystemExit):
        psr.drive_filter()


@pytest.fixture(scope="module")
def rippled_rails(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rails")
    delay = 8.333e-9
    lines = ["ripple start of the psr bench", ".param vdd=1.8"] + psr.rails((delay, -1))
    lines += [".control", "set num_threads=1", "tran 0.1n 3u", "write rails.raw v(vdd_copy) v(vss_copy)", ".endc", ".end"]
    (folder / "rails.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "rails.sp"], cwd=folder, check=True, capture_output=True)
    return rawfile.read(folder / "rails.raw"), psr.RIPPLE_START + delay


def mean_over(record, name, start, end):
    grid = np.linspace(start, end, 20001)
    return np.interp(grid, record["time"], record[name]).mean()


def test_ripple_keeps_its_mean_through_its_start(rippled_rails):
    record, start = rippled_rails
    # 0.5 ohm of source resistance carries no current here
    assert mean_over(record, "v(vdd_copy)", 0.1e-6, start - 1e-9) == pytest.approx(1.8, abs=1e-4)
    assert mean_over(record, "v(vdd_copy)", start + 100e-9, start + 100e-9 + 10 * 50e-9) == pytest.approx(1.8, abs=1e-4)
    assert mean_over(record, "v(vss_copy)", 0.1e-6, start - 1e-9) == pytest.approx(0, abs=1e-4)
    assert mean_over(record, "v(vss_copy)", start + 100e-9, start + 100e-9 + 10 * 50e-9) == pytest.approx(0, abs=1e-4)


def test_ripple_amplitudes_and_ground_phase(rippled_rails):
    record, start = rippled_rails
    moments = start + 100e-9 + np.arange(20) * 25e-9 + 12e-9
    supply = np.interp(moments, record["time"], record["v(vdd_copy)"]) - 1.8
    ground = np.interp(moments, record["time"], record["v(vss_copy)"])
    assert np.abs(supply) == pytest.approx(0.05, abs=1e-4)
    assert np.abs(ground) == pytest.approx(0.025, abs=1e-4)
    # antiphase: ground falls as VDD rises
    assert np.all(np.sign(supply) == -np.sign(ground))
