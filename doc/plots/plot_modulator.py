"""Plots the first integrator, the second integrator and the bitstream of one whole-circuit modulator run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.modulator import CYCLES, references  # noqa: E402
from benches.spicerun import PERIOD, STEP, release  # noqa: E402
from model import rawfile  # noqa: E402


def main(run_folder, vdd, output):
    record = rawfile.read(Path(run_folder) / "closed.raw")
    start = release(record, vdd)
    shown = (record["time"] > start - 2 * PERIOD) & (record["time"] < start + (CYCLES + 1) * PERIOD)
    time = (record["time"][shown] - start) * 1e6
    bits = references(record, start + PERIOD, CYCLES, vdd)
    figure, axes = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True)
    axes[0].plot(time, record["v(xtop.v1p)"][shown] - record["v(xtop.v1n)"][shown], lw=0.6)
    axes[0].set_ylabel("v1 (V)")
    axes[1].plot(time, record["v(xtop.op)"][shown] - record["v(xtop.on)"][shown], lw=0.6, color="tab:orange")
    axes[1].set_ylabel("v2 (V)")
    axes[2].step(np.arange(1, CYCLES + 1) * PERIOD * 1e6 + 3 * STEP * 1e6, bits, where="post", color="tab:green")
    axes[2].set_ylabel("BS")
    axes[2].set_xlabel("time after RST (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], float(sys.argv[2]), sys.argv[3])
