"""Plots the datasheet's curves from a sign-off run's bench logs and the temperature map's points."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("ss_cold", "tt", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}


def figures(log):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", Path(log).read_text())}


def map_points(log):
    points = {}
    for line in Path(log).read_text().splitlines():
        if line.startswith("map_point:"):
            corner, temperature, result = line.split(":", 1)[1].split()
            points.setdefault(corner, []).append((float(temperature), float(result)))
    return points


def residuals(log):
    found = re.search(r"(?m)^residual_c: (.*)$", Path(log).read_text())
    pairs = [item.split(":") for item in found[1].split()]
    return np.array([[float(t), float(e)] for t, e in pairs])


def main(run, points_log, folder):
    run, folder = Path(run), Path(folder)

    # mu over temperature
    figure, axis = plt.subplots(figsize=(5, 3.4))
    points = map_points(points_log)
    for corner in CORNERS:
        values = np.array(sorted(points[corner]))
        axis.plot(values[:, 0], 1 - values[:, 1], marker="o", ms=3, color=COLOURS[corner[:2]], label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("mu, share of 120 degree windows")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(folder / "mu_over_temperature.png", dpi=90)

    # error after the two-point fit, every corner and mismatch sample
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for log in sorted(run.glob("spec/inaccuracy/*/command.log")):
        curve = residuals(log)
        corner = log.parent.name
        axis.plot(curve[:, 0], curve[:, 1], color=COLOURS[corner[:2]], lw=0.7, alpha=0.8 if "sample" in corner else 1)
    for corner in CORNERS:
        axis.plot([], [], color=COLOURS[corner[:2]], label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("error after two-point fit (C)")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(folder / "inaccuracy.png", dpi=90)

    # resolution in both modes
    figure, axis = plt.subplots(figsize=(5, 3.0))
    values = [figures(run / f"spec/resolution/{corner}/command.log") for corner in CORNERS]
    place = np.arange(len(CORNERS))
    axis.bar(place - 0.2, [value["precise_mk"] for value in values], 0.4, label="precise, 10 ms")
    axis.bar(place + 0.2, [value["fast_mk"] for value in values], 0.4, label="fast, 1 ms")
    axis.set_xticks(place, CORNERS)
    axis.set_ylabel("resolution (mK rms)")
    axis.grid(alpha=0.3, axis="y")
    axis.legend()
    figure.tight_layout()
    figure.savefig(folder / "resolution.png", dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:4])
