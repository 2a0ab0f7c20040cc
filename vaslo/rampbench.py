# ----------------------------------------------------------------------------
# rampbench.py : the ramp testbench, run in parallel parts
# ----------------------------------------------------------------------------

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from vaslo import linearity
from vaslo.modelbench import BenchError, compose, run_deck

DECK = "benches/ramp.sp"
STEPS = 128
PARTS = 4
STEPS_PER_LSB = 8
LEVEL_TOLERANCE = 0.01
HEADER = "# vin_volts code"


class RampError(Exception):
    pass


# ----------------------------------------------------------------------------
# Split and join
# ----------------------------------------------------------------------------
def split(steps, parts):
    """[(first, count)] of contiguous parts that cover steps 1 to steps in order."""
    if steps < 1 or parts < 1 or parts > steps:
        raise RampError(f"cannot split {steps} steps into {parts} parts")
    base, extra = divmod(steps, parts)
    result = []
    first = 1
    for index in range(parts):
        count = base + (1 if index < extra else 0)
        result.append((first, count))
        first += count
    return result


def level(step, refl, refh):
    """VIN of ramp step `step` (1 upwards): VREFL + LSB/16 + (step - 1) LSB/8."""
    lsb = (refh - refl) / 16
    return refl + lsb / 16 + (step - 1) * lsb / STEPS_PER_LSB


def check_part(first, count, lines, refl, refh, source):
    """The record lines of one part, checked step by step against its levels."""
    steps = linearity.parse_record(lines, source)
    if len(steps) != count:
        raise RampError(f"{source}: {len(steps)} steps, {count} expected")
    grid = (refh - refl) / 16 / STEPS_PER_LSB
    for offset, (vin, _) in enumerate(steps):
        expected = level(first + offset, refl, refh)
        if abs(vin - expected) > LEVEL_TOLERANCE * grid:
            raise RampError(f"{source}: step {first + offset} at {vin} V, {expected:.7f} V expected")
    return [line.strip() for line in lines if line.strip() and not line.strip().startswith("#")]


def join(parts, refl, refh, steps=STEPS):
    """One record from [(first, count, lines, source)] that must cover steps 1 to steps."""
    ordered = sorted(parts, key=lambda part: part[0])
    expected = 1
    body = []
    for first, count, lines, source in ordered:
        if first != expected:
            raise RampError(f"{source}: starts at step {first}, {expected} expected")
        body += check_part(first, count, lines, refl, refh, source)
        expected = first + count
    if expected != steps + 1:
        raise RampError(f"the parts end at step {expected - 1}, {steps} expected")
    return [HEADER] + body


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def workers():
    """Processing units that this process may run on."""
    # signoff sets OMP_NUM_THREADS=1 for its ngspice runs, and nproc would
    # print that, so the count is read from the CPU affinity.
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


def run_part(work, index, first, count, header, netlist):
    folder = work / f"part{index}"
    began = time.monotonic()
    run_deck(folder, DECK, header, netlist,
             params={"first_step": first, "part_steps": count})
    record = folder / linearity.RECORD_NAME
    if not record.is_file():
        raise RampError(f"{record}: no such file")
    return record.read_text().splitlines(), time.monotonic() - began


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if args:
        print("usage: python3 -m vaslo.rampbench (run through signoff)", file=sys.stderr)
        return 2
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
        refl = float(os.environ["SIGNOFF_VREFL"])
        refh = float(os.environ["SIGNOFF_VREFH"])
    except KeyError as missing:
        print(f"rampbench: {missing} not set; run it through signoff", file=sys.stderr)
        return 2

    # The sign-off runs the three corners side by side with the other
    # testbenches, so its parts run two at a time; make sim asks for four.
    plan = split(STEPS, PARTS)
    try:
        wanted = int(float(os.environ.get("SIGNOFF_WORKERS", "2")))
    except ValueError:
        print(f"rampbench: SIGNOFF_WORKERS={os.environ['SIGNOFF_WORKERS']!r} is no count",
              file=sys.stderr)
        return 2
    count = max(1, min(workers(), wanted, len(plan)))
    print(f"ramp of {STEPS} steps in {len(plan)} parts, {count} at a time")

    # The whole deck is kept beside the parts as the record of what they simulate.
    try:
        (work / "run.sp").write_text(compose(DECK, header, netlist))
    except (BenchError, OSError) as error:
        print(f"rampbench: {error}", file=sys.stderr)
        print("no figure: the ramp deck could not be written")
        return 1

    # parts
    failures = []
    results = []
    with ThreadPoolExecutor(max_workers=count) as pool:
        jobs = [(index, first, steps, pool.submit(run_part, work, index, first, steps, header, netlist))
                for index, (first, steps) in enumerate(plan, 1)]
        for index, first, steps, job in jobs:
            try:
                lines, seconds = job.result()
            except (BenchError, RampError, OSError) as error:
                failures.append(str(error))
                continue
            print(f"part {index} steps {first} to {first + steps - 1} took {seconds:.0f} s")
            results.append((first, steps, lines, str(work / f"part{index}" / linearity.RECORD_NAME)))
    if failures:
        for failure in failures:
            print(f"rampbench: {failure}", file=sys.stderr)
        print("no figure: a part of the ramp failed")
        return 1

    # joined record and figures
    try:
        record = join(results, refl, refh)
        (work / linearity.RECORD_NAME).write_text("\n".join(record) + "\n")
        lines = linearity.report(linearity.parse_record(record))
    except (RampError, linearity.LinearityError) as error:
        print(f"rampbench: {error}", file=sys.stderr)
        print("no figure: the ramp record is incomplete")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
