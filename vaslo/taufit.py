# ----------------------------------------------------------------------------
# taufit.py : regeneration time constant from decision delays
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

FILE_NAME = "regen_delays.txt"
SMALL_SIGNAL_MV = 0.1


class FitError(ValueError):
    pass


def read_points(path):
    """One point a line, ``overdrive_mv delay_ns``; lines starting with # are skipped."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split()
        if len(words) != 2:
            raise FitError(f"{path}:{number}: expected two numbers, got {text!r}")
        try:
            overdrive_mv, delay_ns = float(words[0]), float(words[1])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in {text!r}") from None
        if not (math.isfinite(overdrive_mv) and math.isfinite(delay_ns)):
            raise FitError(f"{path}:{number}: non-finite value in {text!r}")
        if overdrive_mv <= 0 or delay_ns <= 0:
            raise FitError(f"{path}:{number}: overdrive and delay must be positive, got {text!r}")
        points.append((overdrive_mv, delay_ns))
    if not points:
        raise FitError(f"{path}: no points")
    return points


def fit(points, small_signal_mv=SMALL_SIGNAL_MV):
    """Fit delay = t0 + tau * ln(1 V / overdrive) on the small-signal points, in seconds."""
    chosen = sorted(p for p in points if p[0] <= small_signal_mv * (1 + 1e-9))
    overdrives = [p[0] for p in chosen]
    if len(set(overdrives)) < 2:
        raise FitError(f"need two distinct overdrives at or below {small_signal_mv} mV, got {overdrives}")
    x = np.log(1.0 / (np.array(overdrives) * 1e-3))
    y = np.array([p[1] for p in chosen]) * 1e-9
    tau, t0 = np.polyfit(x, y, 1)
    if tau <= 0:
        raise FitError(f"delay does not grow as the overdrive falls (slope {tau * 1e12:.3g} ps)")
    return float(tau), float(t0)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("taufit: give a file or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = Path(folder) / FILE_NAME
    try:
        tau, t0 = fit(read_points(path))
    except FitError as error:
        print(f"taufit: {error}", file=sys.stderr)
        return 1
    print(f"tau_ps = {tau * 1e12:.4g}")
    print(f"t0_ps = {t0 * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
