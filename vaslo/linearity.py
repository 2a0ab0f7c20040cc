# ----------------------------------------------------------------------------
# linearity.py : DNL and INL from a ramp record
# ----------------------------------------------------------------------------

import math
import os
import sys

CODES = 16
RECORD_NAME = "ramp_codes.txt"


class LinearityError(Exception):
    pass


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def parse_record(lines, source="record"):
    """Return [(vin, code)] from lines of "vin_volts code"; # starts a comment line."""
    steps = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue

        fields = text.split()
        if len(fields) != 2:
            raise LinearityError(f"{source}:{number}: expected 'vin code', got {text!r}")
        try:
            vin = float(fields[0])
            value = float(fields[1])
        except ValueError:
            raise LinearityError(f"{source}:{number}: not a number in {text!r}") from None
        if not math.isfinite(vin) or not math.isfinite(value):
            raise LinearityError(f"{source}:{number}: not finite in {text!r}")
        if value != int(value) or not 0 <= value < CODES:
            raise LinearityError(f"{source}:{number}: code {fields[1]} is not an integer 0 to {CODES - 1}")

        if steps and vin <= steps[-1][0]:
            raise LinearityError(f"{source}:{number}: vin {vin} does not rise")
        steps.append((vin, int(value)))

    if not steps:
        raise LinearityError(f"{source}: no steps")
    return steps


def read_record(path):
    if not os.path.isfile(path):
        raise LinearityError(f"{path}: no such file")
    with open(path) as handle:
        return parse_record(handle.read().splitlines(), source=path)


# ----------------------------------------------------------------------------
# Transitions, DNL, INL
# ----------------------------------------------------------------------------
def transitions(steps):
    """Transition voltages T1 to T15 of a rising ramp.

    Tk lies midway between the last step whose code is below k and the step
    after it. A bubble (a code that falls back) therefore moves Tk to the final
    crossing of k, and a code read early above k does not move it.
    """
    seen = {code for _, code in steps}
    missing = sorted(set(range(CODES)) - seen)
    if missing:
        raise LinearityError(f"codes never read: {missing}")

    result = []
    for k in range(1, CODES):
        below = [index for index, (_, code) in enumerate(steps) if code < k]
        if not below or below[-1] + 1 >= len(steps):
            raise LinearityError(f"no transition to code {k}")
        last = below[-1]
        result.append(0.5 * (steps[last][0] + steps[last + 1][0]))
    return result


def mean_step(levels):
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step <= 0:
        raise LinearityError("first and last transitions coincide")
    return step


def dnl(levels):
    """DNL of codes 1 to 14 in units of the mean step."""
    step = mean_step(levels)
    return [(upper - lower) / step - 1.0 for lower, upper in zip(levels, levels[1:])]


def inl(levels):
    """Endpoint INL at T1 to T15 in units of the mean step."""
    step = mean_step(levels)
    return [(level - levels[0]) / step - index for index, level in enumerate(levels)]


def worst(values):
    return max(abs(value) for value in values)


# ----------------------------------------------------------------------------
# Thresholds of a search
# ----------------------------------------------------------------------------
def parse_thresholds(lines, source="thresholds"):
    """Return [(tap, threshold)] of comparators 1 to 15 from "k tap_v threshold_v" lines."""
    found = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue

        fields = text.split()
        if len(fields) != 3:
            raise LinearityError(f"{source}:{number}: expected 'k tap threshold', got {text!r}")
        try:
            k = int(fields[0])
            tap, level = float(fields[1]), float(fields[2])
        except ValueError:
            raise LinearityError(f"{source}:{number}: not a number in {text!r}") from None
        if not math.isfinite(tap) or not math.isfinite(level):
            raise LinearityError(f"{source}:{number}: not finite in {text!r}")
        if not 1 <= k < CODES or k in found:
            raise LinearityError(f"{source}:{number}: comparator {k} out of range or repeated")
        found[k] = (tap, level)

    missing = sorted(set(range(1, CODES)) - set(found))
    if missing:
        raise LinearityError(f"{source}: no threshold of comparators {missing}")
    levels = [found[k][1] for k in range(1, CODES)]
    if any(upper <= lower for lower, upper in zip(levels, levels[1:])):
        raise LinearityError(f"{source}: thresholds do not rise with k")
    return [found[k] for k in range(1, CODES)]


def read_thresholds(path):
    if not os.path.isfile(path):
        raise LinearityError(f"{path}: no such file")
    with open(path) as handle:
        return parse_thresholds(handle.read().splitlines(), source=path)


def transfer_errors(levels, vrefl, lsb):
    """Offset and gain error in volts against the ideal thresholds VREFL + k LSB.

    The offset error is T1 less its ideal level, and the gain error is T15 - T1
    less the ideal 14 LSB, so a threshold pulled inward at both ends reads as
    a negative gain error.
    """
    if len(levels) != CODES - 1:
        raise LinearityError(f"{len(levels)} thresholds, not {CODES - 1}")
    if lsb <= 0:
        raise LinearityError(f"LSB of {lsb} V is not positive")
    offset = levels[0] - (vrefl + lsb)
    gain = (levels[-1] - levels[0]) - (CODES - 2) * lsb
    return offset, gain


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def report(steps):
    levels = transitions(steps)
    lines = [f"transition_{k}_v = {level:.7f}" for k, level in enumerate(levels, 1)]
    lines.append(f"lsb_mv = {mean_step(levels) * 1e3:.4f}")
    lines.append(f"dnl_lsb = {worst(dnl(levels)):.4f}")
    lines.append(f"inl_lsb = {worst(inl(levels)):.4f}")
    return lines


def table(steps):
    """Transition, DNL of the code above it and INL at it, one line a code."""
    levels = transitions(steps)
    widths = dnl(levels) + [None]
    errors = inl(levels)
    lines = [f"{'code':>4s}  {'transition (V)':>14s}  {'DNL (LSB)':>9s}  {'INL (LSB)':>9s}"]
    for k, (level, width, error) in enumerate(zip(levels, widths, errors), 1):
        shown = f"{round(width, 4) + 0.0:9.4f}" if width is not None else f"{'':9s}"
        lines.append(f"{k:4d}  {level:14.7f}  {shown}  {round(error, 4) + 0.0:9.4f}")
    return lines


def threshold_report(found, vrefl, vrefh):
    """DNL, INL and the transfer errors of a search's 15 thresholds."""
    levels = [level for _, level in found]
    lsb = (vrefh - vrefl) / CODES
    offset, gain = transfer_errors(levels, vrefl, lsb)
    lines = [f"threshold_{k}_v = {level:.7f}" for k, level in enumerate(levels, 1)]
    lines.append(f"dnl_lsb = {worst(dnl(levels)):.4f}")
    lines.append(f"inl_lsb = {worst(inl(levels)):.4f}")
    lines.append(f"offset_error_mv = {offset * 1e3:.3f}")
    lines.append(f"offset_error_lsb = {offset / lsb:.4f}")
    lines.append(f"gain_error_mv = {gain * 1e3:.3f}")
    lines.append(f"gain_error_lsb = {gain / lsb:.4f}")
    return lines


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if args and args[0] == "--thresholds":
        if len(args) != 4:
            print("usage: python3 -m vaslo.linearity --thresholds FILE VREFL VREFH", file=sys.stderr)
            return 2
        try:
            vrefl, vrefh = float(args[2]), float(args[3])
            if not vrefh > vrefl:
                raise LinearityError(f"VREFH {vrefh} V is not above VREFL {vrefl} V")
            lines = threshold_report(read_thresholds(args[1]), vrefl, vrefh)
        except (ValueError, LinearityError, OSError, UnicodeDecodeError) as error:
            print(f"linearity: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0

    show_table = bool(args) and args[0] == "--table"
    if show_table:
        args = args[1:]
    if len(args) > 1:
        print("usage: python3 -m vaslo.linearity [--table] [FILE]\n"
              "       python3 -m vaslo.linearity --thresholds FILE VREFL VREFH", file=sys.stderr)
        return 2

    if args:
        path = args[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], RECORD_NAME)
    else:
        print("linearity: no FILE given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        steps = read_record(path)
        lines = table(steps) if show_table else report(steps)
    except (LinearityError, OSError, UnicodeDecodeError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
