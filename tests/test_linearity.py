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


# ----------------------------------------------------------------------------
# Thresholds of a search
# ----------------------------------------------------------------------------
def threshold_lines(levels, taps=None):
    taps = taps or ideal_levels()
    return ["# comparator tap_v threshold_v"] + [
        f"{k} {tap:.7f} {level:.7f}" for k, (tap, level) in enumerate(zip(taps, levels), 1)]


def test_thresholds_are_read_in_comparator_order():
    levels = ideal_levels()
    lines = threshold_lines(levels)
    found = linearity.parse_thresholds([lines[0]] + lines[:0:-1])
    assert [level for _, level in found] == pytest.approx(levels, abs=1e-9)


def test_dnl_of_a_tenth_of_a_millivolt():
    levels = ideal_levels()
    levels[7] += 0.1e-3
    found = linearity.parse_thresholds(threshold_lines(levels))
    values = [level for _, level in found]
    assert linearity.dnl(values)[6] == pytest.approx(0.004, abs=1e-9)
    assert linearity.dnl(values)[7] == pytest.approx(-0.004, abs=1e-9)
    assert linearity.inl(values)[7] == pytest.approx(0.004, abs=1e-9)


def test_ends_pulled_inward():
    levels = ideal_levels()
    levels[0] += 0.8e-3
    levels[-1] -= 1.2e-3
    offset, gain = linearity.transfer_errors(levels, VREFL, LSB)
    assert offset == pytest.approx(0.8e-3, abs=1e-12)
    assert gain == pytest.approx(-2.0e-3, abs=1e-12)


def test_uniform_gain_error_reads_no_inl():
    levels = ideal_levels(lsb=LSB * 0.99, start=VREFL + 0.01 * LSB)
    offset, gain = linearity.transfer_errors(levels, VREFL, LSB)
    assert gain == pytest.approx(-0.14 * LSB, abs=1e-12)
    assert linearity.worst(linearity.inl(levels)) == pytest.approx(0, abs=1e-9)


def test_ends_pushed_outward():
    levels = ideal_levels()
    levels[0] -= 1.2e-3
    levels[-1] += 0.8e-3
    offset, gain = linearity.transfer_errors(levels, VREFL, LSB)
    assert offset == pytest.approx(-1.2e-3, abs=1e-12)
    assert gain == pytest.approx(2.0e-3, abs=1e-12)


def test_ideal_thresholds_have_no_error():
    assert linearity.transfer_errors(ideal_levels(), VREFL, LSB) == pytest.approx((0, 0), abs=1e-12)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], "no threshold of comparators \\[15\\]"),
    (lambda lines: lines + ["15 1.275 1.2751"], "repeated"),
    (lambda lines: lines[:3] + ["3 0.975 abc"] + lines[4:], "not a number"),
    (lambda lines: lines[:3] + ["3 0.975 nan"] + lines[4:], "not finite"),
    (lambda lines: lines[:3] + ["3 0.975"] + lines[4:], "expected"),
    (lambda lines: lines + ["16 1.3 1.3"], "out of range"),
    (lambda lines: lines[:2] + ["2 0.95 0.9"] + lines[3:], "do not rise"),
    (lambda lines: [], "no threshold"),
])
def test_missing_or_garbled_thresholds_fail(edit, message):
    with pytest.raises(linearity.LinearityError, match=message):
        linearity.parse_thresholds(edit(threshold_lines(ideal_levels())))


def test_missing_threshold_file_fails(tmp_path):
    with pytest.raises(linearity.LinearityError, match="no such file"):
        linearity.read_thresholds(str(tmp_path / "thresholds.txt"))


@pytest.mark.parametrize("levels, lsb", [(ideal_levels()[:14], LSB), (ideal_levels(), 0.0)])
def test_impossible_transfer_errors_fail(levels, lsb):
    with pytest.raises(linearity.LinearityError):
        linearity.transfer_errors(levels, VREFL, lsb)


def test_threshold_command(tmp_path, capsys):
    levels = ideal_levels()
    levels[0] += 0.8e-3
    levels[-1] -= 1.2e-3
    path = tmp_path / "thresholds.txt"
    path.write_text("\n".join(threshold_lines(levels)) + "\n")
    assert linearity.main(["--thresholds", str(path), "0.9", "1.3"]) == 0
    printed = capsys.readouterr().out
    assert "offset_error_mv = 0.800" in printed
    assert "gain_error_mv = -2.000" in printed
    assert "gain_error_lsb = -0.0800" in printed


@pytest.mark.parametrize("refs", [("1.3", "0.9"), ("0.9", "high")])
def test_threshold_command_with_bad_references_fails(tmp_path, refs):
    path = tmp_path / "thresholds.txt"
    path.write_text("\n".join(threshold_lines(ideal_levels())) + "\n")
    assert linearity.main(["--thresholds", str(path), *refs]) == 1


def test_threshold_command_without_references_fails(tmp_path):
    assert linearity.main(["--thresholds", str(tmp_path / "thresholds.txt")]) == 2
