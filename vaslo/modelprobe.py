# ----------------------------------------------------------------------------
# modelprobe.py : offset and noise read back from the model
# ----------------------------------------------------------------------------

import argparse
import subprocess
import sys
from pathlib import Path

from vaslo import modelbench, probe


def ones_at(binary, params, comparator, level, trials):
    """Ones that comparator reads through test mode at a DC level, noise on."""
    lines = modelbench.run_model(binary, params, "+mode=dc", f"+sel={comparator}",
                                 f"+level={level:.7f}", f"+trials={trials}", "+noise=1")
    counts = {}
    for line in lines:
        match = modelbench.FIGURE.match(line)
        if match:
            counts[match.group(1)] = int(float(match.group(2)))
    if counts.get("trials") != trials or "ones" not in counts:
        raise modelbench.BenchError(f"model dc run at {level} V printed no counts")
    return counts["ones"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vaslo.modelprobe")
    parser.add_argument("run", nargs="?", default="build/signoff/vaslo/spec/model/tt_1v80_27",
                        help="a model testbench run folder (model_params.txt, obj/vaslo_model)")
    parser.add_argument("--comparator", type=int, default=8)
    parser.add_argument("--trials", type=int, default=2000)
    args = parser.parse_args(argv)

    run = Path(args.run)
    params = run / "model_params.txt"
    binary = run / "obj" / "vaslo_model"
    for needed in (params, binary):
        if not needed.exists():
            print(f"modelprobe: {needed} is missing; run make model or make test first",
                  file=sys.stderr)
            return 1
    if not 1 <= args.comparator <= 15:
        print("modelprobe: the comparator is 1 to 15", file=sys.stderr)
        return 1

    try:
        values = modelbench.read_parameters(params)
        k = args.comparator
        tap = values["tap"][k - 1]
        offset = values["offset"][k - 1]
        sigma = values["sigma_noise"]

        # One noise sigma either side of the threshold reads about 16 % and
        # 84 % ones, where the inverse normal is steep enough and not yet at
        # its tails.
        levels = (offset - sigma, offset + sigma)
        ones = [ones_at(binary, params, k, tap + level, args.trials) for level in levels]
    except (modelbench.BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"modelprobe: {error}", file=sys.stderr)
        return 1

    command = ["--dc", f"{levels[0]:.7f}", f"{levels[1]:.7f}",
               "--ones", str(ones[0]), str(ones[1]), "--trials", str(args.trials)]
    print(f"model run: {run}")
    print(f"comparator {k}, tap {tap:.6f} V, levels given to vaslo.probe relative to the tap")
    print("python3 -m vaslo.probe " + " ".join(command))
    status = probe.main(command)
    if status != 0:
        return status

    found = probe.estimate(levels, ones, [args.trials] * 2)
    print(f"given to the model: offset {offset * 1e3:.3f} mV, noise {sigma * 1e3:.3f} mV")
    for name, given, value, error in (("offset", offset, found[0], found[2]),
                                      ("noise", sigma, found[1], found[3])):
        print(f"{name}: read back {value * 1e3:.3f} mV, {abs(value - given) / error:.1f} "
              f"standard errors from the given {given * 1e3:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
