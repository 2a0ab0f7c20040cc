# ----------------------------------------------------------------------------
# sensitivity.py : thresholds against reference and VIN source resistance
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from vaslo import modelbench

REFERENCE_OHMS = (10, 20)
# The slope is taken below the bench's 1 kOhm. At 2 kOhm VIN (about 3.5 ns)
# no longer settles within 20 ns of its 175 and 350 mV steps between the
# three taps, which moves the thresholds by over 1 mV and at ff_1v98_125
# drives comparator 1 out of its bracket.
SOURCE_OHMS = (500, 1000)
HALVINGS = 7
SPAN = 1.6e-3
STEP_OHMS = 10
WORKERS = 3
TAPS = range(1, 16)
INPLACE = modelbench.INPLACE_TAPS


class SensitivityError(Exception):
    pass


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def per_step(low, high, low_ohms, high_ohms, step=STEP_OHMS):
    """Change of a value per step of resistance, scaled linearly from two runs."""
    if high_ohms == low_ohms:
        raise SensitivityError("two runs at the same resistance")
    return (high - low) / (high_ohms - low_ohms) * step


def with_source(deck, ohms):
    """A whole-converter deck with its VIN source resistor set to ohms."""
    text, count = re.subn(r"^(rvin\s+vin_src\s+vin\s+)\S+\s*$", rf"\g<1>{ohms:g}", deck, flags=re.M)
    if count != 1:
        raise SensitivityError(f"{count} VIN source resistors in the deck, not 1")
    return text


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_text(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise SensitivityError(f"{folder}: ngspice exited with {done.returncode}")
    return (folder / "run.log").read_text(errors="replace").splitlines()


def references(folder, header, netlist, ohms):
    figures, _ = modelbench.run_deck(folder, "benches/references.sp", header, netlist,
                                     params={"rref": ohms})
    current = modelbench.need(figures, "iref_ua", folder)
    taps = [modelbench.need(figures, f"tap{k}", folder) for k in TAPS]
    return current, taps


def source(folder, header, netlist, ohms):
    deck = modelbench.compose("benches/tapoffsets.sp", header, netlist,
                              params={"halvings": HALVINGS, "span": f"{SPAN * 1e3}m"})
    log = run_text(folder, with_source(deck, ohms))
    try:
        found = modelbench.comparators(log, folder / "run.log", INPLACE)
    except modelbench.MeasurementError as error:
        raise SensitivityError(str(error)) from None
    return {k: offset for k, (_, offset) in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vaslo.sensitivity")
    parser.add_argument("run", help="a model testbench run folder (header.spice, cells.spice)")
    parser.add_argument("--work", help="folder of the runs (default: RUN/sensitivity)")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    args = parser.parse_args(argv)

    run = Path(args.run).resolve()
    header, netlist = run / "header.spice", run / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            print(f"sensitivity: {path}: no such file", file=sys.stderr)
            return 2
    work = Path(args.work) if args.work else run / "sensitivity"

    try:
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            ladder = {ohms: pool.submit(references, work / f"references_{ohms}", header, netlist, ohms)
                      for ohms in REFERENCE_OHMS}
            offsets = {ohms: pool.submit(source, work / f"source_{ohms}", header, netlist, ohms)
                       for ohms in SOURCE_OHMS}
            ladder = {ohms: job.result() for ohms, job in ladder.items()}
            offsets = {ohms: job.result() for ohms, job in offsets.items()}
    except (SensitivityError, modelbench.BenchError, modelbench.MeasurementError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        print("no figure: a run of the sensitivity met an error")
        return 1

    low, high = REFERENCE_OHMS
    print(f"iref_ua = {ladder[low][0]:.3f}")
    for k in TAPS:
        shift = per_step(ladder[low][1][k - 1], ladder[high][1][k - 1], low, high)
        print(f"tap{k}_shift_uv = {shift * 1e6:.2f}")
    low, high = SOURCE_OHMS
    for k in INPLACE:
        line = " ".join(f"{ohms:g} {offsets[ohms][k] * 1e3:.4f}" for ohms in SOURCE_OHMS)
        print(f"comparator {k} offset_mv at ohms {line}")
        shift = per_step(offsets[low][k], offsets[high][k], low, high)
        print(f"comparator{k}_shift_uv = {shift * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
