# ----------------------------------------------------------------------------
# modelbench.py : model parameters, threshold search and agreement
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from vaslo import taufit

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["rtl/vaslo_logic.sv", "model/vaslo_model.sv", "model/vaslo_model_tb.sv"]

PERIOD = 40e-9

# A comparator must settle t[k] before the ones counter and the register's
# setup use up the rest of the half period. The flow's slow corner leaves
# the 4 ns input delay of t[*] plus 7.935 ns of setup slack on the paths
# from t[*] (t_setup_slack_ns of make flow, commit 659138d), so 11.935 ns
# after CK rise, not T/2.
DEADLINE = 11.935e-9
INPLACE_TAPS = (1, 8, 15)
MISMATCH_SAMPLES = 10
SEARCH_HALVINGS = 4
SEARCH_SPAN = 0.8e-3
SINE_SAMPLES = 4096
SINE_CYCLES = 127
SINE_DRAWS = 20
SEARCH_PARTS = ((1, 8, 1), (8, 15, 9))       # lowest, highest, first printed
WORKERS = 1                                   # block runs beside the search parts
THRESHOLDS_NAME = "thresholds.txt"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
COMPARATOR_START = re.compile(r"^comparator\s+\d+\s+tap_v\b")
COMPARATOR = re.compile(r"^comparator (\d+) tap_v (\S+) (offset|beyond)_mv (\S+)\s*$")


class BenchError(Exception):
    """A simulation, build or model run that failed: the command exits non-zero."""


class MeasurementError(Exception):
    """A testbench that met an error: the figures that need it are not printed."""


class Reading(NamedTuple):
    """One comparator of a search, in volts. With beyond set, offset is a bound."""
    tap: float
    offset: float
    beyond: bool


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def subckt_names(text):
    return {m.group(1).lower() for m in re.finditer(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def inline(path, provided, seen=None):
    """Deck text with $ROOT includes inlined and subcircuits that the netlist provides dropped."""
    seen = set() if seen is None else seen
    out = []
    skipping = False
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.include\s+\$ROOT/(\S+)", line, re.I)
        if match:
            target = ROOT / match.group(1)
            if not target.exists():
                raise BenchError(f"{path}: missing include {target}")
            if target not in seen:
                seen.add(target)
                out.append(inline(target, provided, seen))
            continue
        start = re.match(r"^\.subckt\s+(\S+)", line, re.I)
        if start and start.group(1).lower() in provided:
            skipping = True
        if not skipping:
            out.append(line.replace("$ROOT", str(ROOT)))
        if skipping and re.match(r"^\.ends\b", line, re.I):
            skipping = False
    return "\n".join(out)


def compose(deck, header, netlist, params=None, seed=None):
    """A run deck: title, the sign-off header, the cells, then the deck's body."""
    params = params or {}
    head = Path(header).read_text()
    if seed is not None:
        head = re.sub(r"MC_MM_SWITCH\s*=\s*0", "MC_MM_SWITCH=1", head)
        head = re.sub(r"seed\s*=\s*\d+", f"seed={seed}", head)
        if "MC_MM_SWITCH=1" not in head or f"seed={seed}" not in head:
            raise BenchError("the sign-off header has no mismatch switch or seed to set")
    provided = subckt_names(Path(netlist).read_text())
    body = inline(ROOT / deck, provided)
    title, _, rest = body.partition("\n")
    for name, value in params.items():
        rest, count = re.subn(rf"^\.param\s+{name}\s*=.*$", f".param {name} = {value}",
                              rest, flags=re.M)
        if count != 1:
            raise BenchError(f"{deck}: no single .param {name} to set")
    return "\n".join([title, head, f".include {netlist}", rest, ""])


def start_deck(folder, deck, header, netlist, params=None, seed=None):
    """Start one deck in its own folder; return the folder and the process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(deck, header, netlist, params, seed))
    process = subprocess.Popen(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder,
                               stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    return folder, process


def run_deck(folder, deck, header, netlist, params=None, seed=None):
    """Run one deck in its own folder; return its figures and log lines."""
    return finish_deck(*start_deck(folder, deck, header, netlist, params, seed))


def stop_deck(started):
    _, process = started
    process.kill()
    process.wait()


def finish_deck(folder, process):
    """Wait for a started deck; return its figures and log lines."""
    code = process.wait()
    log = (folder / "run.log").read_text(errors="replace").splitlines() \
        if (folder / "run.log").exists() else []
    if code != 0:
        raise BenchError(f"{folder}: ngspice exited with {code}")
    figures = {}
    for line in log:
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log


def need(figures, name, folder):
    if name not in figures or not math.isfinite(figures[name]):
        raise MeasurementError(f"{folder}: no {name} in run.log")
    return figures[name]


def comparators(log, source, expected=tuple(range(1, 16))):
    """{k: Reading} from a search's comparator lines."""
    found = {}
    for line in log:
        if not COMPARATOR_START.match(line):
            continue
        match = COMPARATOR.match(line)
        if match is None:
            raise BenchError(f"{source}: garbled line '{line.strip()}'")
        try:
            k, tap, offset = int(match.group(1)), float(match.group(2)), float(match.group(4))
        except ValueError:
            raise BenchError(f"{source}: garbled line '{line.strip()}'") from None
        if not (math.isfinite(tap) and math.isfinite(offset)):
            raise BenchError(f"{source}: garbled line '{line.strip()}'")
        if k in found:
            raise BenchError(f"{source}: comparator {k} read twice")
        found[k] = Reading(tap, offset * 1e-3, match.group(3) == "beyond")
    if not any(line.strip() == "search_ok = 1" for line in log):
        raise MeasurementError(f"{source}: the search met an error")
    if sorted(found) != sorted(expected):
        raise BenchError(f"{source}: comparators {sorted(found)} read, {list(expected)} expected")
    return found


def beyond(found):
    """Comparators whose offset is only a bound, in order."""
    return [k for k in sorted(found) if found[k].beyond]


def describe_beyond(found):
    return ", ".join(f"comparator {k} beyond {found[k].offset * 1e3:+.2f} mV"
                     for k in beyond(found))


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
def block_runs(work, header, netlist, pool):
    jobs = {
        "taps": pool.submit(run_deck, work / "taps", "benches/taps.sp", header, netlist),
        "preamp": pool.submit(run_deck, work / "preamp", "benches/preamp.sp", header, netlist),
        "noise": pool.submit(run_deck, work / "noise", "benches/noise.sp", header, netlist),
        "regen": pool.submit(run_deck, work / "regen", "benches/regen.sp", header, netlist),
        "inplace": pool.submit(run_deck, work / "tapoffsets", "benches/tapoffsets.sp",
                               header, netlist,
                               params={"halvings": SEARCH_HALVINGS,
                                       "span": f"{SEARCH_SPAN * 1e3}m"}),
    }
    for seed in range(1, MISMATCH_SAMPLES + 1):
        jobs[f"offset{seed}"] = pool.submit(run_deck, work / f"offset_seed{seed}",
                                            "benches/offset.sp", header, netlist, seed=seed)
    return jobs


def parameters(jobs, work):
    taps, _ = jobs["taps"].result()
    tap = [need(taps, f"tap{k}", work / "taps") for k in range(1, 16)]

    # In-place offsets at taps 1, 8 and 15, and the quadratic through them in
    # tap voltage for the other twelve comparators.
    _, log = jobs["inplace"].result()
    inplace = inplace_offsets(log, work / "tapoffsets" / "run.log")
    curve = np.polyfit([tap[k - 1] for k in INPLACE_TAPS],
                       [inplace[k] for k in INPLACE_TAPS], 2)
    offset = [inplace.get(k, float(np.polyval(curve, tap[k - 1]))) for k in range(1, 16)]

    samples = []
    for seed in range(1, MISMATCH_SAMPLES + 1):
        figures, _ = jobs[f"offset{seed}"].result()
        samples.append(need(figures, "offset_mv", work / f"offset_seed{seed}") * 1e-3)

    preamp, _ = jobs["preamp"].result()
    noise, _ = jobs["noise"].result()
    regen, _ = jobs["regen"].result()
    delays = work / "regen" / taufit.FILE_NAME
    need(regen, "delay_ns", work / "regen")
    try:
        tau, t0 = taufit.fit(taufit.read_points(delays))
    except taufit.FitError as error:
        raise MeasurementError(str(error)) from error

    return {
        "tap": tap,
        "offset": offset,
        "sigma_offset": float(np.std(samples, ddof=1)),
        "gain": need(preamp, "gain", work / "preamp"),
        "sigma_noise": need(noise, "noise_uv", work / "noise") * 1e-6,
        "tau": tau,
        "t0": t0,
    }


def inplace_offsets(log, source):
    """{k: offset} of the in-place block run; a bound instead of an offset voids them."""
    found = comparators(log, source, INPLACE_TAPS)
    if beyond(found):
        raise MeasurementError(f"{source}: {describe_beyond(found)}")
    return {k: found[k].offset for k in INPLACE_TAPS}


def write_parameters(path, values, corner):
    lines = [f"# VASLO model parameters at {corner}, written by vaslo.modelbench",
             "# name index value (SI units)"]
    for k in range(1, 16):
        lines.append(f"tap          {k:2d}  {values['tap'][k - 1]:.7f}")
    for k in range(1, 16):
        lines.append(f"offset       {k:2d}  {values['offset'][k - 1]:.4e}")
    lines += [
        f"sigma_offset  0  {values['sigma_offset']:.4e}",
        f"sigma_noise   0  {values['sigma_noise']:.4e}",
        f"gain          0  {values['gain']:.4f}",
        f"tau           0  {values['tau']:.4e}",
        f"t0            0  {values['t0']:.4e}",
        f"period        0  {PERIOD:g}",
        f"deadline      0  {DEADLINE:g}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    values = {"tap": [None] * 15, "offset": [None] * 15}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise BenchError(f"{path}:{number}: expected 'name index value'")
        name, index, value = fields[0], int(fields[1]), float(fields[2])
        if name in ("tap", "offset"):
            values[name][index - 1] = value
        else:
            values[name] = value
    if None in values["tap"] or None in values["offset"]:
        raise BenchError(f"{path}: taps or offsets missing")
    return values


# ----------------------------------------------------------------------------
# Model under Verilator
# ----------------------------------------------------------------------------
def build_model(work):
    work = Path(work)
    command = ["verilator", "--binary", "--timing", "--sched-zero-delay", "-j", "1",
               "--timescale", "1ns/1ps", "--top-module", "vaslo_model_tb",
               "-Mdir", str(work / "obj"), "-o", "vaslo_model"]
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / "verilator.log").write_text(result.stdout)
    binary = work / "obj" / "vaslo_model"
    if result.returncode != 0 or not binary.exists():
        raise BenchError(f"Verilator failed, see {work / 'verilator.log'}")
    return binary


def run_model(binary, params, *plusargs):
    result = subprocess.run([str(binary), f"+params={params}", *plusargs],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError(f"model run {' '.join(plusargs)} failed:\n{result.stdout}")
    return result.stdout.splitlines()


def sndr_db(codes, cycles):
    """SNDR of a coherently sampled sine: its bin against all others but DC."""
    codes = np.asarray(codes, dtype=float)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise BenchError("sine record without signal or without error")
    return 10 * math.log10(signal / rest), spectrum


def model_sine(binary, params, work, sigma):
    results = []
    power = None
    for seed in range(1, SINE_DRAWS + 1):
        out = Path(work) / f"sine_seed{seed}.txt"
        run_model(binary, params, "+mode=sine", f"+samples={SINE_SAMPLES}",
                  f"+cycles={SINE_CYCLES}", f"+out={out}", "+noise=1",
                  f"+mismatch={sigma:.6e}", f"+seed={seed}")
        codes = np.loadtxt(out)
        if len(codes) != SINE_SAMPLES:
            raise BenchError(f"{out}: {len(codes)} codes, {SINE_SAMPLES} expected")
        value, spectrum = sndr_db(codes, SINE_CYCLES)
        results.append(value)
        power = spectrum if power is None else power + spectrum
    write_spectrum(Path(work) / "spectrum.txt", power / SINE_DRAWS)
    return float(np.mean(results)), results


def write_spectrum(path, power):
    full_scale = (16 / 2) ** 2 * (SINE_SAMPLES / 2) ** 2
    lines = ["# frequency_mhz power_dbfs, mean of the sine draws"]
    for index in range(1, len(power)):
        level = 10 * math.log10(max(power[index], 1e-30) / full_scale)
        lines.append(f"{index * 25.0 / SINE_SAMPLES:.5f} {level:.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def offset_worst_mv(found):
    """Largest offset of a search in mV, a bound beyond LSB/2 included."""
    return worst([found[k].offset * 1e3 for k in sorted(found)])


def write_thresholds(path, found, corner):
    """The 15 thresholds of a search, with the tap read in the same run."""
    if beyond(found):
        raise MeasurementError(f"{path}: not every threshold measured")
    lines = [f"# VASLO thresholds through test mode at {corner}, written by vaslo.modelbench",
             "# comparator tap_v threshold_v"]
    for k in range(1, 16):
        lines.append(f"{k:2d}  {found[k].tap:.7f}  {found[k].tap + found[k].offset:.7f}")
    Path(path).write_text("\n".join(lines) + "\n")


def agreement_lsb(transistors, model, lsb):
    """Largest |model threshold - transistor threshold| in LSB."""
    if beyond(transistors) or beyond(model):
        raise MeasurementError("not every threshold measured")
    errors = []
    for k in range(1, 16):
        threshold_t = transistors[k].tap + transistors[k].offset
        threshold_m = model[k].tap + model[k].offset
        errors.append(abs(threshold_m - threshold_t) / lsb)
    return max(errors)


def figure_lines(model, transistors, values, sndr, draws, lsb):
    """The command's closing lines: each comparator, then the figures or why not."""
    lines = []
    for k in range(1, 16):
        line = f"comparator {k:2d}"
        if model:
            line += f" model_offset_mv {model[k].offset * 1e3:7.3f}"
        if transistors:
            name = "transistor_beyond_mv" if transistors[k].beyond else "transistor_offset_mv"
            line += f" {name} {transistors[k].offset * 1e3:7.3f}"
        lines.append(line)
    if values is not None:
        lines.append("sndr_draws_db " + " ".join(f"{value:.2f}" for value in draws))
        lines.append(f"sigma_offset_mv = {values['sigma_offset'] * 1e3:.4f}")
        lines.append(f"sndr_db = {sndr:.3f}")
    if transistors:
        lines.append(f"offset_worst_mv = {offset_worst_mv(transistors):.4f}")
        if beyond(transistors):
            lines.append("no figure: threshold_error_lsb and the thresholds file need every "
                         f"threshold ({describe_beyond(transistors)})")
    if transistors and model and not beyond(transistors) and not beyond(model):
        lines.append(f"threshold_error_lsb = {agreement_lsb(transistors, model, lsb):.5f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vaslo.modelbench")
    parser.add_argument("--no-search", action="store_true",
                        help="block runs and the model only, no transistor search")
    args = parser.parse_args(argv)

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        refl = float(os.environ["SIGNOFF_VREFL"])
        refh = float(os.environ["SIGNOFF_VREFH"])
    except KeyError as missing:
        print(f"modelbench: {missing} not set; run it through signoff", file=sys.stderr)
        return 2
    search = not args.no_search and os.environ.get("SIGNOFF_SEARCH", "1") not in ("0", "0.0")
    lsb = (refh - refl) / 16

    # A testbench that met an error voids the figures that need it; a
    # simulation that failed stops the command. The transistor search needs
    # no block run, so it starts first and runs beside them to its end: its
    # offset_worst_mv stands whatever the block runs found.
    transistors = model = values = None
    sndr = draws = None
    searching = None
    try:
        if search:
            searching = [start_deck(work / f"search{reported}", "benches/search.sp", header,
                                    netlist, params={"halvings": SEARCH_HALVINGS,
                                                     "span": f"{SEARCH_SPAN * 1e3}m",
                                                     "lowest": lowest, "highest": highest,
                                                     "reported": reported})
                         for lowest, highest, reported in SEARCH_PARTS]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = block_runs(work, header, netlist, pool)
            binary = build_model(work)

            try:
                values = parameters(jobs, work)
            except MeasurementError as error:
                print("no figure: the model's parameters, threshold_error_lsb and sndr_db "
                      f"need every in-place offset ({error})")
            if values is not None:
                params = work / "model_params.txt"
                write_parameters(params, values, corner)
                for line in params.read_text().splitlines()[2:]:
                    print(f"parameter {line}")
                window = math.exp(-(DEADLINE - values["t0"]) / values["tau"])
                print(f"parameter window_v {window:.3e}")
                try:
                    model = comparators(run_model(binary, params, "+mode=search",
                                                  f"+halvings={SEARCH_HALVINGS}",
                                                  f"+span={SEARCH_SPAN}",
                                                  f"+refl={refl}", f"+refh={refh}"),
                                        "model search")
                except MeasurementError as error:
                    print(f"no figure: {error}")
                sndr, draws = model_sine(binary, params, work, values["sigma_offset"])

            if searching is not None:
                logs = []
                while searching:
                    _, log = finish_deck(*searching.pop(0))
                    logs.append(log)
                searching = None
                try:
                    transistors = {}
                    for (_, highest, reported), log in zip(SEARCH_PARTS, logs):
                        transistors.update(comparators(
                            log, work / f"search{reported}" / "run.log",
                            tuple(range(reported, highest + 1))))
                except MeasurementError as error:
                    transistors = None
                    print(f"no figure: {error}")
                if transistors and not beyond(transistors):
                    write_thresholds(work / THRESHOLDS_NAME, transistors, corner)
    except BenchError as error:
        print(f"modelbench: {error}", file=sys.stderr)
        print("no figure: a simulation or the model's build failed")
        return 1
    finally:
        for deck in searching or []:
            stop_deck(deck)

    for line in figure_lines(model, transistors, values, sndr, draws, lsb):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
