# ----------------------------------------------------------------------------
# test_probe.py : offset and noise from ones counts
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from vaslo import probe

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


# ----------------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------------
def read_answers():
    """Blocks of 'args = ...' followed by the 'name = value' lines expected."""
    cases = []
    with open(os.path.join(CASES, "probe_answers.txt")) as handle:
        for line in handle:
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            name, _, value = text.partition(" = ")
            if name == "args":
                cases.append((value.split(), []))
            else:
                cases[-1][1].append(text)
    return cases


def read_failures():
    cases = []
    with open(os.path.join(CASES, "probe_failures.txt")) as handle:
        for line in handle:
            if not line.strip() or line.startswith("#"):
                continue
            message, _, args = line.partition("|")
            cases.append((args.split(), message.strip()))
    return cases


ANSWERS = read_answers()
FAILURES = read_failures()


def run_module(args):
    return subprocess.run([sys.executable, "-m", "vaslo.probe", *args], cwd=ROOT,
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_case_files_are_read():
    assert len(ANSWERS) == 6
    assert all(len(expected) == 4 for _, expected in ANSWERS)
    assert len(FAILURES) >= 20


@pytest.mark.parametrize("args, expected", ANSWERS, ids=[" ".join(a) for a, _ in ANSWERS])
def test_known_answer(args, expected, capsys):
    assert probe.main(args) == 0
    assert capsys.readouterr().out.splitlines() == expected


def test_command_prints_example():
    done = run_module(ANSWERS[0][0])
    assert done.returncode == 0, done.stderr
    assert "offset_mv = 1.0\n" in done.stdout
    assert "noise_mv = 1.0\n" in done.stdout
    assert done.stderr == ""


def test_estimate_in_volts():
    offset, sigma, offset_error, sigma_error = probe.estimate([0.0, 0.002], [16, 84], [100, 100])
    assert offset == pytest.approx(1e-3, abs=1e-9)
    assert sigma == pytest.approx(2e-3 / (2 * 0.994457883), rel=1e-6)
    assert offset_error == pytest.approx(0.1071e-3, rel=1e-3)
    assert sigma_error == pytest.approx(0.1077e-3, rel=1e-3)


@pytest.mark.parametrize("levels, ones", [([0.010, 0.014], [300, 950]), ([0.014, 0.010], [950, 300])])
def test_unequal_fractions_in_both_orders(levels, ones):
    offset, sigma, _, _ = probe.estimate(levels, ones, [1000, 1000])
    assert offset == pytest.approx(10.96697e-3, abs=1e-8)
    assert sigma == pytest.approx(1.843952e-3, abs=1e-9)


def test_more_trials_shrink_the_error():
    _, _, small_offset, small_sigma = probe.estimate([0.0, 0.002], [16, 84], [100, 100])
    _, _, large_offset, large_sigma = probe.estimate([0.0, 0.002], [1600, 8400], [10000, 10000])
    assert large_offset == pytest.approx(small_offset / 10, rel=1e-9)
    assert large_sigma == pytest.approx(small_sigma / 10, rel=1e-9)


@pytest.mark.parametrize("error, places", [(0.107, 1), (0.0655, 2), (0.96, 0), (0.0999, 1), (3.2, 0)])
def test_decimals_keep_one_digit_of_error(error, places):
    assert probe.decimals(error) == places


# ----------------------------------------------------------------------------
# Refused input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("args, message", FAILURES, ids=[" ".join(a) for a, _ in FAILURES])
def test_refused(args, message, capsys):
    assert probe.main(args) != 0
    printed = capsys.readouterr()
    assert printed.out == ""
    assert message in printed.err


@pytest.mark.parametrize("args, message", FAILURES[:3], ids=[" ".join(a) for a, _ in FAILURES[:3]])
def test_command_refuses(args, message):
    done = run_module(args)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr
