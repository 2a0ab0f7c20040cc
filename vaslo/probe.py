# ----------------------------------------------------------------------------
# probe.py : comparator offset and noise from ones counts
# ----------------------------------------------------------------------------

import math
import sys

from scipy.stats import norm


class ProbeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------
OPTIONS = ("--dc", "--ones", "--trials")


def parse_args(argv):
    # Values are gathered by hand because argparse takes a level such as
    # -1e-3 for an option.
    values = {}
    current = None
    for word in argv:
        if word.startswith("--"):
            if word not in OPTIONS:
                raise ProbeError(f"unknown option {word}")
            if word in values:
                raise ProbeError(f"{word} is given twice")
            current = word
            values[current] = []
        elif current is None:
            raise ProbeError(f"{word!r} comes before any option")
        else:
            values[current].append(word)
    for option in OPTIONS:
        if option not in values:
            raise ProbeError(f"{option} is missing")
    dc, ones, trials = (values[option] for option in OPTIONS)

    if len(dc) != 2:
        raise ProbeError(f"--dc takes two levels in volts, got {len(dc)}")
    if len(ones) != 2:
        raise ProbeError(f"--ones takes two counts, got {len(ones)}")
    if len(trials) not in (1, 2):
        raise ProbeError(f"--trials takes one count, or one for each level, got {len(trials)}")

    levels = [number(text, "--dc") for text in dc]
    ones = [count(text, "--ones") for text in ones]
    trials = [count(text, "--trials") for text in trials]
    if len(trials) == 1:
        trials *= 2
    return levels, ones, trials


def number(text, option):
    try:
        value = float(text)
    except ValueError:
        raise ProbeError(f"{option}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ProbeError(f"{option}: not finite: {text!r}")
    return value


def count(text, option):
    value = number(text, option)
    if value != int(value):
        raise ProbeError(f"{option}: not a whole count: {text!r}")
    if value < 0:
        raise ProbeError(f"{option}: negative count: {text!r}")
    return int(value)


# ----------------------------------------------------------------------------
# Offset and noise
# ----------------------------------------------------------------------------
def estimate(levels, ones, trials):
    """Return (offset, sigma, offset_error, sigma_error) in volts.

    The comparator reads 1 with probability Phi((v - offset) / sigma), so each
    level gives v = offset + sigma * ppf(p). The errors are delta-method
    estimates: the binomial standard error of each fraction, sqrt(p (1 - p) / n),
    becomes an error of ppf(p) through its slope 1 / pdf(z), and the two
    independent errors are carried through the formulas for sigma and offset.
    """
    if levels[0] == levels[1]:
        raise ProbeError(f"the same level is given twice: {levels[0]} V")
    for ones_count, trial_count in zip(ones, trials):
        if trial_count == 0:
            raise ProbeError("zero trials")
        if ones_count > trial_count:
            raise ProbeError(f"{ones_count} ones in {trial_count} trials")
        if ones_count in (0, trial_count):
            raise ProbeError(f"{ones_count} ones in {trial_count} trials: a fraction of 0 or 100 % "
                             "has no finite normal quantile")

    points = sorted(zip(levels, ones, trials))
    (v1, ones1, n1), (v2, ones2, n2) = points
    p1, p2 = ones1 / n1, ones2 / n2
    z1, z2 = norm.ppf(p1), norm.ppf(p2)
    if z2 <= z1:
        raise ProbeError(f"the fraction of ones does not rise with the level: {p1:.4g} at {v1} V, "
                         f"{p2:.4g} at {v2} V")

    sigma = (v2 - v1) / (z2 - z1)
    offset = v1 - sigma * z1

    dz1 = math.sqrt(p1 * (1 - p1) / n1) / norm.pdf(z1)
    dz2 = math.sqrt(p2 * (1 - p2) / n2) / norm.pdf(z2)
    scale = sigma / (z2 - z1)
    sigma_error = scale * math.hypot(dz1, dz2)
    offset_error = scale * math.hypot(z2 * dz1, z1 * dz2)
    return offset, sigma, offset_error, sigma_error


# ----------------------------------------------------------------------------
# Printing
# ----------------------------------------------------------------------------
def decimals(error):
    """Decimal places that keep one significant digit of the error."""
    places = -math.floor(math.log10(error))
    if round(error, places) >= 10.0 ** (1 - places):
        places -= 1
    return max(places, 0)


def report(offset, sigma, offset_error, sigma_error):
    lines = []
    for name, value, error in (("offset", offset, offset_error), ("noise", sigma, sigma_error)):
        places = decimals(error * 1e3)
        lines.append(f"{name}_mv = {value * 1e3:.{places}f}")
        lines.append(f"{name}_error_mv = {error * 1e3:.{places}f}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        lines = report(*estimate(*parse_args(argv)))
    except ProbeError as error:
        print(f"probe: {error}", file=sys.stderr)
        print("usage: python3 -m vaslo.probe --dc V1 V2 --ones COUNT1 COUNT2 --trials N [N2]",
              file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
