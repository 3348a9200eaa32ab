import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicerun  # noqa: E402
from model import sensor, temperature  # noqa: E402

TRIM = (-25.0, 110.0)  # the two-point fit's temperatures


def main():
    signoff = spicerun.environment()
    folder, vdd = Path(signoff["dir"]), float(signoff["vdd"])
    corner = spicerun.model_corner(folder, vdd, float(signoff["temp"]), integrator_run=False)

    # noise-free precise conversions over temperature
    temperatures = np.array(spicerun.TEMPERATURES, float)
    results = np.array([sensor.convert(corner, sensor.PRECISE, temperature=value) for value in temperatures])
    # make temperature-map reads these lines, and runs before a map exists
    if os.environ.get("HWP_MAP_POINTS"):
        for value, result in zip(temperatures, results):
            print(f"map_point: {signoff['corner']} {value:g} {result:.9f}")
        spicerun.print_cpu_time()
        return

    # fixed map, then a two-point fit
    raw = temperature.from_result(results)
    trimmed = temperature.two_point(raw, temperatures, TRIM)
    residual = trimmed - temperatures
    worst = temperature.largest(residual)
    print(f"map_error_c = {np.abs(raw - temperatures).max():.3f}")
    print(f"error_c = {worst:.4f}")
    print("residual_c: " + " ".join(f"{value:g}:{error:.4f}" for value, error in zip(temperatures, residual)))
    spicerun.print_cpu_time()


if __name__ == "__main__":
    main()
