import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicerun  # noqa: E402
from model import blocks, sensor  # noqa: E402

CONVERSIONS = 100
STARTUP_LIMIT_MK = 2.5


def spread_mk(corner, cycles, seeds, slope):
    results = [sensor.convert(corner, cycles, seed=seed) for seed in seeds]
    return np.std(results) / abs(slope) * 1e3, np.mean(results)


def main():
    signoff = spicerun.environment()
    folder, vdd = Path(signoff["dir"]), float(signoff["vdd"])
    temperature = float(signoff.get("temp", 27))
    corner = spicerun.model_corner(folder, vdd, temperature)
    slope = sensor.slope(corner)

    # seeded conversions, the noise an estimate from .noise
    precise_mk, precise_mean = spread_mk(corner, sensor.PRECISE, range(1, CONVERSIONS + 1), slope)
    fast_mk, fast_mean = spread_mk(corner, sensor.FAST, range(1001, 1001 + CONVERSIONS), slope)

    # a parked bridge against a steady one, and one temperature in both modes, without noise
    # Fast mode's quantization alone leaves up to 3.7e-5 between the modes at some temperatures, so the difference
    # is printed; the model's tests hold it under 2e-5 at four balances.
    startup_mk = abs(sensor.startup_error(corner, sensor.FAST)) / abs(slope) * 1e3
    modes = abs(sensor.convert(corner, sensor.PRECISE) - sensor.convert(corner, sensor.FAST))

    print(f"slope_per_k = {slope:.4e}")
    print(f"balance = {sensor.balance(corner):.5f}")
    print(f"edge_60_fc = {corner.edge[0] * 1e15:.2f}")
    print(f"edge_120_fc = {corner.edge[1] * 1e15:.2f}")
    print(f"first_window_mv = {corner.first_window * 1e3:.3f}")
    print(f"comparator_offset_mv = {corner.comparator_offset * 1e3:.3f}")
    print(f"noise_window_uv = {corner.noise * 1e6:.3f}")
    print(f"precise_mk = {precise_mk:.3f}")
    print(f"fast_mk = {fast_mk:.3f}")
    print(f"precise_mean = {precise_mean:.6f}")
    print(f"fast_mean = {fast_mean:.6f}")
    print(f"startup_error_mk = {startup_mk:.3f}")
    print(f"modes_difference = {modes:.2e}")
    # The specification holds the figure of merit at tt; the tool judges the row over every run of this bench.
    # The current is the analog blocks'; the logic's, about 2 uA in the supply bench, is left out.
    current = blocks.supply_current(folder, vdd)
    energy = vdd * current * sensor.PRECISE * sensor.PERIOD
    print(f"supply_ua = {current * 1e6:.2f}")
    print(f"energy_nj = {energy * 1e9:.2f}")
    print(f"fom_pj_k2 = {energy * (precise_mk * 1e-3) ** 2 * 1e12:.3f}")
    spicerun.print_cpu_time()
    if startup_mk > STARTUP_LIMIT_MK:
        sys.exit(f"a conversion from a parked bridge is {startup_mk:.3f} mK off a steady one, over {STARTUP_LIMIT_MK}")


if __name__ == "__main__":
    main()
