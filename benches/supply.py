import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicerun  # noqa: E402
from model import rawfile  # noqa: E402

WINDOW_CYCLES = 10
SKIP_CYCLES = 1


def mean_current(record, vdd):
    """Mean VDD current over whole drive cycles of a running conversion, after the wait and RST."""
    start = spicerun.release(record, vdd) + SKIP_CYCLES * spicerun.PERIOD
    end = start + WINDOW_CYCLES * spicerun.PERIOD
    if record["time"][-1] < end:
        raise SystemExit("the run ends before its averaging window")
    for name in ("v(drv)", "v(xtop.chopp)", "v(latch)"):
        edges = spicerun.crossings(record["time"], record[name], vdd / 2, rising=True)
        count = np.count_nonzero((edges > start) & (edges < end))
        if count < WINDOW_CYCLES - 1:
            raise SystemExit(f"{name} rose {count} times in the averaging window: the conversion is not running")
    grid = np.linspace(start, end, 200001)
    # the source's current is negative where it delivers power
    return -np.trapezoid(np.interp(grid, record["time"], record["i(vsupply)"]), grid) / (end - start)


def main():
    signoff = spicerun.environment()
    folder, vdd = Path(signoff["dir"]), float(signoff["vdd"])
    spicerun.link_logic(folder)
    synthesised = spicerun.ROOT / "build" / "synth" / "hwp_control.spice"
    if not synthesised.is_file():
        sys.exit(f"{synthesised} is missing: run make first")
    decks = {"cells": spicerun.write_deck(folder, "cells", ["supply/harness.cir", "supply/cells.cir"],
                                          extra=[synthesised, spicerun.kit_cells(synthesised, folder)]),
             "cosim": spicerun.write_deck(folder, "cosim", ["supply/harness.cir", "supply/cosim.cir"])}
    running = {name: spicerun.start(deck) for name, deck in decks.items()}
    for name, process in running.items():
        spicerun.finish(process, decks[name])
    currents = {name: mean_current(rawfile.read(folder / f"{name}.raw"), vdd) for name in decks}
    print(f"current_ua = {currents['cells'] * 1e6:.3f}")
    print(f"current_cosim_ua = {currents['cosim'] * 1e6:.3f}")
    print(f"logic_share_ua = {(currents['cells'] - currents['cosim']) * 1e6:.3f}")
    spicerun.print_cpu_time()


if __name__ == "__main__":
    main()
