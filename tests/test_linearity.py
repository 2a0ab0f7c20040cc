# ----------------------------------------------------------------------------
# test_linearity.py : ramp record to DNL and INL
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from vaslo import linearity

VREFL = 0.9
LSB = 0.025
STEP = LSB / 8
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ----------------------------------------------------------------------------
# Ramp builders
# ----------------------------------------------------------------------------
def ideal_levels(lsb=LSB, start=VREFL):
    return [start + k * lsb for k in range(1, 16)]


def ramp(levels, start=VREFL, step=STEP, count=16 * 8):
    """Steps sit midway between grid points, so an ideal level reads back exactly."""
    steps = []
    for index in range(count):
        vin = start + (index + 0.5) * step
        steps.append((vin, sum(vin > level for level in levels)))
    return steps


def shifted(moves):
    levels = ideal_levels()
    for k, steps in moves.items():
        levels[k - 1] += steps * STEP
    return levels


def write(path, steps, header=True):
    lines = ["# vin code"] if header else []
    lines += [f"{vin:.9f} {code}" for vin, code in steps]
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_ideal_ramp_reads_taps():
    levels = linearity.transitions(ramp(ideal_levels()))
    assert levels == pytest.approx(ideal_levels(), abs=1e-12)
    assert linearity.worst(linearity.dnl(levels)) == pytest.approx(0, abs=1e-9)
    assert linearity.worst(linearity.inl(levels)) == pytest.approx(0, abs=1e-9)


def test_scaled_ramp_has_no_error():
    levels = linearity.transitions(ramp(ideal_levels(lsb=0.02, start=0.95), start=0.95, step=0.0025))
    assert linearity.mean_step(levels) == pytest.approx(0.02, abs=1e-12)
    assert linearity.worst(linearity.dnl(levels)) == pytest.approx(0, abs=1e-9)
    assert linearity.worst(linearity.inl(levels)) == pytest.approx(0, abs=1e-9)


def test_one_late_transition_gives_opposite_dnl_pair():
    levels = linearity.transitions(ramp(shifted({5: +2})))
    errors = linearity.dnl(levels)
    assert len(errors) == 14
    assert errors[3] == pytest.approx(+0.25, abs=1e-9)
    assert errors[4] == pytest.approx(-0.25, abs=1e-9)
    assert [e for i, e in enumerate(errors) if i not in (3, 4)] == pytest.approx([0] * 12, abs=1e-9)

    integral = linearity.inl(levels)
    assert len(integral) == 15
    assert integral[4] == pytest.approx(+0.25, abs=1e-9)
    assert integral[0] == pytest.approx(0, abs=1e-12)
    assert integral[14] == pytest.approx(0, abs=1e-12)


def test_early_transition_has_negative_inl():
    levels = linearity.transitions(ramp(shifted({9: -3})))
    assert linearity.inl(levels)[8] == pytest.approx(-0.375, abs=1e-9)
    assert linearity.dnl(levels)[7] == pytest.approx(-0.375, abs=1e-9)
    assert linearity.dnl(levels)[8] == pytest.approx(+0.375, abs=1e-9)


def test_end_transition_moves_mean_step():
    levels = linearity.transitions(ramp(shifted({15: +7})))
    assert linearity.mean_step(levels) == pytest.approx(LSB + 7 * STEP / 14, abs=1e-12)
    assert linearity.inl(levels)[14] == pytest.approx(0, abs=1e-12)


# ----------------------------------------------------------------------------
# Worst of
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[0.1, -0.4, 0.2], [0.2, -0.4, 0.1], [-0.4, 0.1], [0.4, -0.1]])
def test_worst_picks_largest_magnitude(values):
    assert linearity.worst(values) == pytest.approx(0.4)


@pytest.mark.parametrize("moves", [{4: +2, 11: -3}, {4: -3, 11: +2}])
def test_worst_over_ramp_in_both_orders(moves):
    levels = linearity.transitions(ramp(shifted(moves)))
    assert linearity.worst(linearity.dnl(levels)) == pytest.approx(0.375, abs=1e-9)
    assert linearity.worst(linearity.inl(levels)) == pytest.approx(0.375, abs=1e-9)


# ----------------------------------------------------------------------------
# Bubbles
# ----------------------------------------------------------------------------
def test_late_bubble_moves_transition_to_final_crossing():
    steps = ramp(ideal_levels())
    index = 7 * 8 + 1
    assert steps[index][1] == 7
    steps[index] = (steps[index][0], 6)
    levels = linearity.transitions(steps)
    assert levels[6] == pytest.approx(VREFL + 7 * LSB + 2 * STEP, abs=1e-12)
    assert linearity.dnl(levels)[5] == pytest.approx(+0.25, abs=1e-9)
    assert linearity.dnl(levels)[6] == pytest.approx(-0.25, abs=1e-9)


def test_early_high_reading_leaves_transition():
    steps = ramp(ideal_levels())
    index = 7 * 8 - 3
    steps[index] = (steps[index][0], 9)
    levels = linearity.transitions(steps)
    assert levels == pytest.approx(ideal_levels(), abs=1e-12)


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------
def test_missing_code_fails():
    levels = shifted({3: +8})
    with pytest.raises(linearity.LinearityError, match="codes never read: \\[3\\]"):
        linearity.transitions(ramp(levels))


def test_missing_transition_fails():
    steps = ramp(ideal_levels(), count=15 * 8)
    steps[20] = (steps[20][0], 15)
    with pytest.raises(linearity.LinearityError, match="no transition to code 15"):
        linearity.transitions(steps)


@pytest.mark.parametrize("line", ["0.95 abc", "0.95", "0.95 3 4", "0.95 3.5", "0.95 16",
                                  "0.95 -1", "nan 3", "0.9 1"])
def test_garbled_line_fails(line):
    lines = ["0.9 0", line, "1.0 5"]
    with pytest.raises(linearity.LinearityError):
        linearity.parse_record(lines)


def test_comments_and_blank_lines_are_skipped():
    steps = linearity.parse_record(["# header", "", "0.90 0", "  # note", "0.91 1.0"])
    assert steps == [(0.90, 0), (0.91, 1)]


def test_empty_record_fails(tmp_path):
    path = tmp_path / "ramp_codes.txt"
    path.write_text("# only a comment\n")
    assert linearity.main([str(path)]) == 1


def test_missing_file_fails(tmp_path, capsys):
    assert linearity.main([str(tmp_path / "absent.txt")]) == 1
    assert "no such file" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def run_module(args, env_dir=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    return subprocess.run([sys.executable, "-m", "vaslo.linearity", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(text):
    result = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        result[name] = float(value)
    return result


def test_command_reads_signoff_dir(tmp_path):
    write(tmp_path / "ramp_codes.txt", ramp(shifted({6: -2})))
    done = run_module([], env_dir=tmp_path)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert printed["dnl_lsb"] == pytest.approx(0.25, abs=1e-4)
    assert printed["inl_lsb"] == pytest.approx(0.25, abs=1e-4)
    assert printed["lsb_mv"] == pytest.approx(25.0, abs=1e-4)
    assert printed["transition_6_v"] == pytest.approx(VREFL + 6 * LSB - 2 * STEP, abs=1e-7)
    assert len([name for name in printed if name.startswith("transition_")]) == 15


def test_command_fails_on_garbled_file(tmp_path):
    path = tmp_path / "ramp_codes.txt"
    path.write_text("0.90 0\n0.91 x\n")
    done = run_module([str(path)])
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_command_fails_without_record():
    done = run_module([])
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


# ----------------------------------------------------------------------------
# Per-code table
# ----------------------------------------------------------------------------
def test_table_lists_every_code_with_its_dnl_and_inl():
    lines = linearity.table(ramp(shifted({5: +2})))
    assert len(lines) == 16
    fields = {int(line.split()[0]): line.split() for line in lines[1:]}
    assert sorted(fields) == list(range(1, 16))
    assert float(fields[4][2]) == pytest.approx(+0.25, abs=1e-4)
    assert float(fields[5][2]) == pytest.approx(-0.25, abs=1e-4)
    assert float(fields[5][3]) == pytest.approx(+0.25, abs=1e-4)
    assert float(fields[4][3]) == pytest.approx(0, abs=1e-4)
    assert len(fields[15]) == 3


def test_table_command_fails_on_missing_file(tmp_path, capsys):
    assert linearity.main(["--table", str(tmp_path / "none.txt")]) == 1
    assert capsys.readouterr().out == ""
