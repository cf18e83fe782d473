# ------------------------------------------------------------------
# test_rules.py  LU.b and wide-metal spacing on small layouts
# ------------------------------------------------------------------
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

import rule_layouts
from tatune import rules

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SPACING_RULES = {rule for rule, *_ in rules.WIDE_SPACING}


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    return rule_layouts.write_all(tmp_path_factory.mktemp("rule_layouts"))


def run(capsys, *argv):
    code = rules.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err


def parse(lines):
    figures = {}
    found = Counter()
    for line in lines[1:]:
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
        else:
            found[line.split()[0]] += 1
    return found, figures


# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(rule_layouts.CASES))
def test_case(layouts, capsys, name):
    expected = rule_layouts.CASES[name][0]
    code, lines, _ = run(capsys, layouts[name])
    found, figures = parse(lines)

    assert code == 0
    assert dict(found) == expected
    assert figures["lu_b_violations"] == expected.get("LU.b", 0)
    assert figures["wide_space_violations"] == sum(count for rule, count in expected.items()
                                                   if rule in SPACING_RULES)


def test_figure_lines_close_the_output(layouts, capsys):
    _, lines, _ = run(capsys, layouts["m1e_break"])
    names = [FIGURE.match(line)[1] for line in lines[-4:]]
    assert names == ["lu_b_violations", "wide_space_violations", "ptap_count", "nplus_area_um2"]


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------
def test_lu_b_flags_only_the_far_part(layouts, capsys):
    _, lines, _ = run(capsys, layouts["lu_strip_far"])
    _, figures = parse(lines)
    assert figures["ptap_count"] == 1
    assert figures["nplus_area_um2"] == pytest.approx(10.0, abs=1e-6)
    assert "(20.000, 0.250)-(25.000, 0.750) um" in lines[1]
    assert "area 2.500 um2" in lines[1]


def test_lu_b_mirror_flags_the_far_part(layouts, capsys):
    _, lines, _ = run(capsys, layouts["lu_strip_far_mirror"])
    assert "(-25.000, 0.250)-(-20.000, 0.750) um" in lines[1]


def test_lu_b_inside_a_guard_ring(layouts, capsys):
    _, lines, _ = run(capsys, layouts["lu_ring_far"])
    _, figures = parse(lines)
    assert figures["ptap_count"] == 1
    assert "(21.000, 29.750)-(25.000, 30.250) um" in lines[1]
    assert "area 2.000 um2" in lines[1]


def test_tie_in_nwell_is_no_ptap(layouts, capsys):
    _, lines, _ = run(capsys, layouts["lu_tie_in_nwell"])
    _, figures = parse(lines)
    assert figures["ptap_count"] == 0
    assert "area 5.000 um2" in lines[1]


def test_nplus_in_nwell_is_not_measured(layouts, capsys):
    _, lines, _ = run(capsys, layouts["lu_nplus_in_nwell"])
    _, figures = parse(lines)
    assert figures["nplus_area_um2"] == 0
    assert figures["ptap_count"] == 0


def test_wide_space_reports_space_and_run(layouts, capsys):
    _, lines, _ = run(capsys, layouts["m1e_break_offset"])
    assert lines[1].startswith("M1.e  space 0.210 um")
    assert "over 1.100 um" in lines[1]


def test_hierarchy_is_flattened(tmp_path, capsys):
    code, lines, _ = run(capsys, rule_layouts.write_hierarchy(tmp_path))
    _, figures = parse(lines)
    assert code == 0
    assert figures["lu_b_violations"] == 1
    assert "(20.000, 0.250)-(25.000, 0.750) um" in lines[1]


def test_named_cell_among_several(tmp_path, capsys):
    code, lines, _ = run(capsys, rule_layouts.write_two_tops(tmp_path), "--cell", "RIGHT")
    found, _ = parse(lines)
    assert code == 0
    assert dict(found) == {"M1.e": 1}


# ------------------------------------------------------------------
# Inputs that cannot be measured
# ------------------------------------------------------------------
def test_missing_file(tmp_path, capsys):
    code, lines, err = run(capsys, tmp_path / "absent.gds")
    assert code != 0 and not lines
    assert "no such layout file" in err


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, lines, err = run(capsys, path)
    assert code != 0 and not lines
    assert "unreadable layout" in err


def test_truncated_file(layouts, tmp_path, capsys):
    data = layouts["m1e_break"].read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    code, lines, _ = run(capsys, path)
    assert code != 0 and not lines


def test_missing_cell(layouts, capsys):
    code, lines, err = run(capsys, layouts["m1e_break"], "--cell", "ABSENT")
    assert code != 0 and not lines
    assert "no cell named ABSENT" in err


def test_several_tops_without_cell(tmp_path, capsys):
    code, lines, err = run(capsys, rule_layouts.write_two_tops(tmp_path))
    assert code != 0 and not lines
    assert "several top cells" in err


def test_no_cells(tmp_path, capsys):
    code, lines, err = run(capsys, rule_layouts.write_no_cells(tmp_path))
    assert code != 0 and not lines
    assert "no cells" in err


def test_empty_cell(tmp_path, capsys):
    code, lines, err = run(capsys, rule_layouts.write_empty_cell(tmp_path))
    assert code != 0 and not lines
    assert "holds no shapes" in err


def test_command_line_exit_codes(layouts, tmp_path):
    command = [sys.executable, "-m", "tatune.rules"]
    good = subprocess.run(command + [str(layouts["tm2_break"])], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    bad = subprocess.run(command + [str(tmp_path / "absent.gds")], cwd=ROOT,
                         capture_output=True, text=True, timeout=120)
    assert good.returncode == 0
    assert "wide_space_violations = 1" in good.stdout.splitlines()
    assert bad.returncode != 0
    assert len(bad.stderr.strip().splitlines()) == 1
