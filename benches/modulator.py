import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicerun  # noqa: E402
from model import modulator, rawfile, sensor  # noqa: E402

STEP = spicerun.STEP
PERIOD = spicerun.PERIOD
CYCLES = 40
INT1_HEADROOM = 0.25
INT2_HEADROOM = 0.30


def at(record, name, moments):
    return np.interp(moments, record["time"], record[name])


def references(record, start, windows, vdd):
    """1 where window k (1 to windows) used the 60 degree reference, read from the registered decision."""
    # the decision is registered 2.5 steps after each sampling instant
    return (at(record, "v(bsr)", start + (np.arange(1, windows + 1) - 1) * PERIOD + 3 * STEP) > vdd / 2).astype(int)


def integrator_fit(record, vdd):
    """The modulator's parameters, fitted to the closed-loop run's samples and the references its bits chose."""
    start = spicerun.release(record, vdd)
    windows = int((record["time"][-1] - start - 4 * STEP) // PERIOD)
    if windows < 8:
        raise SystemExit(f"the run holds {windows} windows after RST, fewer than 8")
    moments = start + np.arange(windows + 1) * PERIOD
    v1 = at(record, "v(xtop.v1p)", moments) - at(record, "v(xtop.v1n)", moments)
    # v2 after the PHI2 transfer (0.5 to 1.5 steps after the sample), before LATCH rises
    v2 = at(record, "v(xtop.op)", moments + 1.4 * STEP) - at(record, "v(xtop.on)", moments + 1.4 * STEP)
    used = references(record, start, windows, vdd)
    if used.all() or not used.any():
        raise SystemExit("the run used one reference only")
    return modulator.fit_windows(v1, v2, used)


def closed_loop(record, vdd):
    start = spicerun.release(record, vdd)
    end = start + CYCLES * PERIOD
    if record["time"][-1] < end + 4 * STEP:
        raise SystemExit("the closed-loop run ends before the last decision")
    bits = references(record, start + PERIOD, CYCLES, vdd)
    window = record["time"] >= start
    rail = record["v(vdd)"][window]
    margins = {}
    for name, nodes, headroom in (("int1", ("v(xtop.v1p)", "v(xtop.v1n)"), INT1_HEADROOM),
                                  ("int2", ("v(xtop.op)", "v(xtop.on)"), INT2_HEADROOM)):
        levels = np.stack([record[node][window] for node in nodes])
        margins[name] = min((levels - headroom).min(), (rail - headroom - levels).min())
    common = (at(record, "v(xtop.vgp)", [start + PERIOD, end]) + at(record, "v(xtop.vgn)", [start + PERIOD, end])) / 2
    return bits, margins, common


def main():
    signoff = spicerun.environment()
    folder, vdd = Path(signoff["dir"]), float(signoff["vdd"])
    spicerun.link_logic(folder)

    # the model from block runs at this corner, then the whole circuit
    temperature = float(signoff["temp"])
    corner = spicerun.model_corner(folder, vdd, temperature, temperatures=(temperature,), noise=False)
    parameters = sensor.parameters(corner)
    model = modulator.run(parameters, CYCLES)
    deck = spicerun.write_deck(folder, "closed", ["modulator/harness.cir", "modulator/closed.cir"])
    spicerun.finish(spicerun.start(deck), deck)
    record = rawfile.read(folder / "closed.raw")

    # the same parameters fitted to the closed-loop run, for comparison only
    fitted = integrator_fit(record, vdd)

    # whole circuit
    bits, margins, common = closed_loop(record, vdd)
    print(f"balance_model = {sensor.balance(corner):.5f}")
    print(f"step_60_mv = {parameters.step_60 * 1e3:.3f}")
    print(f"step_120_mv = {parameters.step_120 * 1e3:.3f}")
    print(f"fitted_step_60_mv = {fitted.step_60 * 1e3:.3f}")
    print(f"fitted_step_120_mv = {fitted.step_120 * 1e3:.3f}")
    print(f"edge_60_fc = {corner.edge[0] * 1e15:.2f}")
    print(f"edge_120_fc = {corner.edge[1] * 1e15:.2f}")
    print(f"first_window_mv = {parameters.first_window * 1e3:.3f}")
    print(f"fitted_int1_leak = {fitted.int1_leak:.5f}")
    print(f"fitted_int2_gain = {fitted.int2_gain:.4f}")
    print(f"fitted_int2_leak = {fitted.int2_leak:.5f}")
    print(f"comparator_offset_mv = {parameters.comparator_offset * 1e3:.3f}")
    print(f"ones_model = {model.bits.sum()}")
    print(f"ones_circuit = {bits.sum()}")
    print(f"ones_error = {abs(int(bits.sum()) - int(model.bits.sum()))}")
    print(f"int1_margin_mv = {margins['int1'] * 1e3:.1f}")
    print(f"int2_margin_mv = {margins['int2'] * 1e3:.1f}")
    print(f"model_int1_peak_mv = {np.abs(model.v1).max() * 1e3:.1f}")
    print(f"model_int2_peak_mv = {np.abs(model.v2).max() * 1e3:.1f}")
    print(f"vg_common_after_reset_v = {common[0]:.4f}")
    print(f"vg_common_at_end_v = {common[1]:.4f}")
    print(f"vg_common_drift_mv = {(common[1] - common[0]) * 1e3:.2f}")
    print("bits_circuit: " + "".join(map(str, bits)))
    print("bits_model: " + "".join(map(str, model.bits)))
    spicerun.print_cpu_time()


if __name__ == "__main__":
    main()
