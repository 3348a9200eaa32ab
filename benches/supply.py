import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicerun  # noqa: E402
from model import rawfile  # noqa: E402

WINDOW_CYCLES = 2
SKIP_CYCLES = 1


def window_mean(record, vdd, signal):
    """Mean of a signal over whole drive cycles of a running conversion, after the wait and RST."""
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
    return np.trapezoid(np.interp(grid, record["time"], signal), grid) / (end - start)


def main():
    signoff = spicerun.environment()
    folder, vdd = Path(signoff["dir"]), float(signoff["vdd"])
    spicerun.link_logic(folder)
    synthesised = spicerun.ROOT / "build" / "synth" / "hwp_control_decks.spice"
    if not synthesised.is_file():
        sys.exit(f"{synthesised} is missing: run make first")
    deck = spicerun.write_deck(folder, "cells", ["supply/harness.cir", "supply/cells.cir"],
                               extra=[synthesised, spicerun.kit_cells(synthesised, folder)])
    spicerun.finish(spicerun.start(deck), deck)
    record = rawfile.read(folder / "cells.raw")
    # the logic's own supply branch: its share of the IP's current, measured in the same run
    # vsupply delivers, so its current is negative; vlogic only passes the logic's current on to it
    total, logic = window_mean(record, vdd, -record["i(vsupply)"]), window_mean(record, vdd, record["i(vlogic)"])
    print(f"current_ua = {total * 1e6:.3f}")
    print(f"logic_share_ua = {logic * 1e6:.3f}")
    print(f"analog_ua = {(total - logic) * 1e6:.3f}")
    # the op-amp's and the bias's filtered supply, over the same cycles
    print(f"vdda_v = {window_mean(record, vdd, record['v(xtop.xcore.vdda)']):.4f}")
    spicerun.print_cpu_time()


if __name__ == "__main__":
    main()
