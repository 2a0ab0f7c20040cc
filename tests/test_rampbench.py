# ----------------------------------------------------------------------------
# test_rampbench.py : splitting the ramp and joining its parts
# ----------------------------------------------------------------------------

import os

import pytest

from vaslo import linearity, rampbench

VREFL = 0.9
VREFH = 1.3
STEPS = rampbench.STEPS


def ideal_code(vin):
    return min(15, max(0, int((vin - VREFL) / 0.025)))


def part_lines(first, count, codes=None, header=True):
    lines = [rampbench.HEADER] if header else []
    for step in range(first, first + count):
        vin = rampbench.level(step, VREFL, VREFH)
        code = ideal_code(vin) if codes is None else codes[step]
        lines.append(f"{vin:.6g} {code}")
    return lines


def parts_of(plan, codes=None):
    return [(first, count, part_lines(first, count, codes), f"part{index}")
            for index, (first, count) in enumerate(plan, 1)]


# ----------------------------------------------------------------------------
# Split
# ----------------------------------------------------------------------------
def test_split_of_the_ramp():
    assert rampbench.split(rampbench.STEPS, rampbench.PARTS) == [(1, 32), (33, 32), (65, 32), (97, 32)]
    assert rampbench.split(128, 8) == [(1 + 16 * k, 16) for k in range(8)]


def test_uneven_split_is_contiguous():
    plan = rampbench.split(10, 3)
    assert plan == [(1, 4), (5, 3), (8, 3)]


@pytest.mark.parametrize("steps, parts", [(128, 1), (128, 7), (129, 8), (5, 5)])
def test_split_covers_every_step_once(steps, parts):
    covered = [step for first, count in rampbench.split(steps, parts)
               for step in range(first, first + count)]
    assert covered == list(range(1, steps + 1))


@pytest.mark.parametrize("steps, parts", [(4, 5), (0, 1), (8, 0)])
def test_impossible_split_fails(steps, parts):
    with pytest.raises(rampbench.RampError):
        rampbench.split(steps, parts)


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------
def test_levels_sit_midway_about_the_thresholds():
    assert rampbench.level(1, VREFL, VREFH) == pytest.approx(0.9015625)
    assert rampbench.level(8, VREFL, VREFH) == pytest.approx(0.9234375)
    assert rampbench.level(9, VREFL, VREFH) == pytest.approx(0.9265625)
    assert rampbench.level(STEPS, VREFL, VREFH) == pytest.approx(1.2984375)


# ----------------------------------------------------------------------------
# Join
# ----------------------------------------------------------------------------
def test_join_equals_one_unbroken_record():
    whole = part_lines(1, STEPS)
    joined = rampbench.join(parts_of(rampbench.split(STEPS, 8)), VREFL, VREFH)
    assert joined == whole
    steps = linearity.parse_record(joined)
    assert linearity.worst(linearity.dnl(linearity.transitions(steps))) < 1e-3


def test_join_in_either_order():
    parts = parts_of(rampbench.split(STEPS, 8))
    forward = rampbench.join(parts, VREFL, VREFH)
    backward = rampbench.join(list(reversed(parts)), VREFL, VREFH)
    assert forward == backward


def test_join_keeps_each_part_own_codes():
    codes = {step: ideal_code(rampbench.level(step, VREFL, VREFH)) for step in range(1, STEPS + 1)}
    codes[17] = 4
    codes[16] = 6
    joined = rampbench.join(parts_of(rampbench.split(STEPS, 8), codes), VREFL, VREFH)
    read = [code for _, code in linearity.parse_record(joined)]
    assert read[15] == 6 and read[16] == 4


def test_missing_part_fails():
    parts = parts_of(rampbench.split(STEPS, 8))
    with pytest.raises(rampbench.RampError, match="starts at step 49, 33 expected"):
        rampbench.join(parts[:2] + parts[3:], VREFL, VREFH)


def test_missing_last_part_fails():
    parts = parts_of(rampbench.split(STEPS, 8))
    with pytest.raises(rampbench.RampError, match="end at step 112"):
        rampbench.join(parts[:-1], VREFL, VREFH)


def test_overlapping_parts_fail():
    parts = parts_of([(1, 70), (60, 69)])
    with pytest.raises(rampbench.RampError, match="starts at step 60"):
        rampbench.join(parts, VREFL, VREFH)


def test_part_short_of_a_step_fails():
    parts = parts_of(rampbench.split(STEPS, 8))
    first, count, lines, source = parts[4]
    parts[4] = (first, count, lines[:-1], source)
    with pytest.raises(rampbench.RampError, match="15 steps, 16 expected"):
        rampbench.join(parts, VREFL, VREFH)


def test_step_with_a_missing_bit_fails():
    parts = parts_of(rampbench.split(STEPS, 8))
    first, count, lines, source = parts[2]
    lines[5] = lines[5].split()[0] + " missing"
    parts[2] = (first, count, lines, source)
    with pytest.raises(linearity.LinearityError, match="not a number"):
        rampbench.join(parts, VREFL, VREFH)


def test_part_at_the_wrong_levels_fails():
    parts = parts_of(rampbench.split(STEPS, 8))
    first, count, _, source = parts[3]
    parts[3] = (first, count, part_lines(first + 1, count), source)
    with pytest.raises(rampbench.RampError, match="step 49"):
        rampbench.join(parts, VREFL, VREFH)


@pytest.mark.parametrize("lines", [[], [rampbench.HEADER], ["garbage"], ["0.9 7 1"]])
def test_empty_or_garbled_part_fails(lines):
    with pytest.raises((rampbench.RampError, linearity.LinearityError)):
        rampbench.join([(1, STEPS, lines, "part1")], VREFL, VREFH)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def test_workers_is_a_positive_count():
    assert rampbench.workers() >= 1


def test_workers_ignore_the_thread_limit_of_signoff(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    assert rampbench.workers() == len(os.sched_getaffinity(0))


def test_command_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert rampbench.main([]) == 2


# ----------------------------------------------------------------------------
# Command with a stand-in for ngspice
# ----------------------------------------------------------------------------
FAKE_NGSPICE = """#!/usr/bin/env python3
import os, re, sys
text = open("run.sp").read()
first = int(re.search(r"^\\.param first_step = (\\d+)", text, re.M).group(1))
count = int(re.search(r"^\\.param part_steps = (\\d+)", text, re.M).group(1))
mode = os.environ["FAKE_RAMP"]
open("run.log", "w").write("")
if mode == "crash" and first > 1:
    sys.exit(1)
lines = ["# vin_volts code"]
for step in range(first, first + count):
    vin = 0.9 + 0.025 / 16 + (step - 1) * 0.025 / 8
    code = min(15, int((vin - 0.9) / 0.025))
    lines.append(f"{vin:.6g} missing" if mode == "missing" and step == 70 else f"{vin:.6g} {code}")
open("ramp_codes.txt", "w").write("\\n".join(lines) + "\\n")
"""

DECK = """* ramp stand-in
.param first_step = 1
.param part_steps = 128
.end
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    ngspice = tools / "ngspice"
    ngspice.write_text(FAKE_NGSPICE)
    ngspice.chmod(0o755)
    (tmp_path / "ramp.sp").write_text(DECK)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    work = tmp_path / "run"
    work.mkdir()
    monkeypatch.setattr(rampbench, "DECK", str(tmp_path / "ramp.sp"))
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    monkeypatch.setenv("SIGNOFF_VREFL", str(VREFL))
    monkeypatch.setenv("SIGNOFF_VREFH", str(VREFH))
    return work


def test_command_joins_its_parts(bench, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_RAMP", "ideal")
    assert rampbench.main([]) == 0
    out = capsys.readouterr().out
    assert "dnl_lsb = 0.0000" in out and "inl_lsb = " in out
    assert (bench / "ramp_codes.txt").read_text().splitlines() == part_lines(1, STEPS)
    assert (bench / "run.sp").is_file()
    assert sorted(path.name for path in bench.glob("part*")) == [
        f"part{index}" for index in range(1, rampbench.PARTS + 1)]


@pytest.mark.parametrize("mode, reason", [("crash", "ngspice exited with 1"),
                                          ("missing", "not a number")])
def test_failed_or_incomplete_part_prints_no_figure(bench, monkeypatch, capsys, mode, reason):
    monkeypatch.setenv("FAKE_RAMP", mode)
    assert rampbench.main([]) == 1
    captured = capsys.readouterr()
    out = captured.out
    assert reason in captured.err
    assert "no figure" in out
    assert "dnl_lsb" not in out and "inl_lsb" not in out
    assert not (bench / "ramp_codes.txt").exists()
