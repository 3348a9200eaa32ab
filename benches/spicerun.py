import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bridge, rawfile  # noqa: E402

STEP = 1 / 6e6
PERIOD = 12 * STEP
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
                   r"no such command|Unable to open input file|^Too (few|many) parameters", re.M)


def environment():
    """The sign-off tool's corner, files and folder for a command bench."""
    names = ("DIR", "HEADER", "NETLIST", "VDD", "CORNER")
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        sys.exit(f"not run by signoff: SIGNOFF_{missing[0]} is unset")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def write_deck(folder, name, body, levels=("hwp_core", "hwp_top"), extra=()):
    """A deck with the corner's models, the signed-off leaf cells, the project's upper levels and a body."""
    signoff = environment()
    folder = Path(folder)
    lines = [f"{name} at {signoff['corner']}", f'.include "{signoff["header"]}"', f'.include "{signoff["netlist"]}"']
    lines += [f'.include "{ROOT / "cells" / (level + ".spice")}"' for level in levels]
    lines += [f'.include "{path}"' for path in extra]
    lines += [f'.include "{ROOT / "benches" / part}"' for part in body]
    lines.append(".end")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def kit_cells(netlist, folder):
    """The kit cells that a netlist instantiates and the sign-off netlist lacks, as one include file."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    known = set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(environment()["netlist"]).read_text()))
    wanted = sorted(set(re.findall(r"(?m)\s(sky130_fd_sc_hd__\w+)\s*$", Path(netlist).read_text())) - known)
    parts = []
    for name in wanted:
        found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
        if not found:
            sys.exit(f"{name} is not in the kit's cell library")
        parts.append(found[0])
    path = Path(folder) / "kit_cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def link_logic(folder):
    """d_cosim loads the compiled control from the run folder, where ngspice cannot garble its path."""
    compiled = ROOT / "build" / "cosim" / "hwp_control"
    if not compiled.is_file():
        sys.exit(f"{compiled} is missing: run make first")
    place = Path(folder) / "hwp_control"
    place.unlink(missing_ok=True)
    place.symlink_to(compiled)


def start(deck):
    log = open(deck.with_suffix(".log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)


def finish(process, deck):
    """Wait for one ngspice run and fail on any sign that its results are worthless."""
    code = process.wait()
    text = deck.with_suffix(".log").read_text(errors="replace")
    found = ERROR.search(text)
    if code or found:
        sys.exit(f"ngspice failed on {deck.name} (exit {code}): {found[0].strip() if found else 'see its log'}")
    return text


def run_all(decks, jobs):
    """Runs decks with at most jobs ngspice processes at a time, and fails on the first that fails."""
    waiting, running = list(decks), []
    while waiting or running:
        while waiting and len(running) < max(jobs, 1):
            deck = waiting.pop(0)
            running.append((start(deck), deck))
        process, deck = running.pop(0)
        finish(process, deck)


def print_cpu_time():
    """Processor time of every ngspice run that this bench started."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime:.1f}")


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in the given direction, interpolated between points."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return time[index] + (level - signal[index]) * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def release(record, vdd):
    """The last fall of RST, which starts the first counted window."""
    falls = crossings(record["time"], record["v(rst)"], vdd / 2, rising=False)
    if not len(falls):
        raise SystemExit("RST never fell")
    return falls[-1]


def cycle_step(index):
    """Drive cycle and step of CLK period index, counting from the first cycle's step 0 at index 1."""
    return (index - 1) // 12, (index - 1) % 12


def logic_wave(high, count, late=0.0, edge=0.2e-9):
    """PWL points of a logic signal that is high over the CLK periods, of the first count, for which high(index) holds.

    Each change comes 0.3 ns after its CLK edge, as from a flip-flop of the control, and late seconds later still.
    """
    points, level = [(0.0, 0.0)], 0
    for index in range(count):
        wanted = int(high(index))
        if wanted != level:
            time = index * STEP + 0.3e-9 + late
            points += [(time, level), (time + edge, wanted)]
            level = wanted
    return " ".join(f"{time:.10e} {'{vdd}' if value else 0}" for time, value in points)


def bridge_charges(folder, vdd):
    """The bridge's demodulated charges at this corner, from a short run of the drive and bridge into ammeters.

    The drive runs from the first CLK period, and the charges come from the second-to-last whole cycle.
    """
    lines = [".param tstep=166.6667n", ".options klu",
             "vsupply vdd 0 {vdd}",
             "vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n {0.5*tstep-0.2n} {tstep})",
             "xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4",
             "vdrive drv 0 pulse(0 {vdd} {tstep+0.3n} 0.2n 0.2n {6*tstep-0.2n} {12*tstep})",
             "vreference chop 0 0",
             "xdrive vdd 0 clk drv chop drvp drvn chopp chopn hwp_drive",
             "xbridge 0 drvp drvn vgp vgn hwp_bridge",
             "vcurrent_p vgp vcm_in 0", "vcurrent_n vgn vcm_in 0",
             "xbias vdd 0 iopamp iota2 vcm_in vcm_out hwp_bias",
             "xload_opamp iopamp iopamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58",
             "xload_ota2 iota2 iota2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
             ".save v(drvp) i(vcurrent_p) i(vcurrent_n)",
             ".control", "set num_threads=1", "tran 1n 12u 0 2n", "write bridge.raw", "rusage time", ".endc"]
    body = Path(folder) / "bridge_body.cir"
    body.write_text("\n".join(lines) + "\n")
    deck = write_deck(folder, "bridge", [], levels=(), extra=[body])
    finish(start(deck), deck)
    record = rawfile.read(Path(folder) / "bridge.raw")
    rises = crossings(record["time"], record["v(drvp)"], vdd / 2, rising=True)
    if len(rises) < 4:
        sys.exit("the bridge run drove fewer than four cycles")
    current = (record["i(vcurrent_p)"] - record["i(vcurrent_n)"]) / 2
    return bridge.demodulated_charges(record["time"], current, rises[-2], STEP)
