import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import kit_rule_cases as cases

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "kit_rules.py"

from layers import METAL, TOPMETAL2

METAL1 = METAL[1]
METAL3 = METAL[3]


def run(path, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *extra],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# LU.b

def test_latchup_known_distance(tmp_path):
    code, figures = run(cases.latchup_case(tmp_path / "a.gds", 14.0))
    assert code == 0
    assert figures["lu_b_worst_um"] == pytest.approx(14.0, abs=0.01)
    assert figures["lu_b_violations"] == 0
    assert figures["violations"] == 0


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("far_edge, expected", [(19.9, 0), (20.1, 1)])
def test_latchup_either_side_of_limit(tmp_path, mirror, far_edge, expected):
    code, figures = run(cases.latchup_case(tmp_path / "a.gds", far_edge, mirror=mirror))
    assert code == 0
    assert figures["lu_b_violations"] == expected
    assert figures["violations"] == expected
    assert figures["lu_b_worst_um"] == pytest.approx(far_edge, abs=0.01)


def test_latchup_tie_without_contact_is_no_tie(tmp_path):
    code, figures = run(cases.latchup_case(tmp_path / "a.gds", 5.0, contact=False))
    assert code == 0
    assert figures["lu_b_violations"] == 1


def test_latchup_ignores_n_activ_in_a_well(tmp_path):
    code, figures = run(cases.latchup_case(tmp_path / "a.gds", 30.0, in_well=True))
    assert code == 0
    assert figures["lu_b_violations"] == 0


# wide-line spacing

@pytest.mark.parametrize("vertical", [False, True])
@pytest.mark.parametrize("wide_first", [False, True])
@pytest.mark.parametrize("below", [False, True])
@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_space(tmp_path, vertical, wide_first, below, gap, expected):
    path = cases.lines_case(tmp_path / "a.gds", METAL1, 0.5, gap, 2.0, vertical=vertical,
                            wide_first=wide_first, neighbour_below=below)
    code, figures = run(path)
    assert code == 0
    assert figures["m1_e_violations"] == expected
    assert figures["violations"] == expected


@pytest.mark.parametrize("width, run_length, expected", [(0.29, 2.0, 0), (0.31, 2.0, 1),
                                                         (0.5, 0.9, 0), (0.5, 1.1, 1)])
def test_metal1_width_and_run_bounds(tmp_path, width, run_length, expected):
    path = cases.lines_case(tmp_path / "a.gds", METAL1, width, 0.2, run_length)
    code, figures = run(path)
    assert code == 0
    assert figures["m1_e_violations"] == expected


@pytest.mark.parametrize("gap, run_length, expected", [(0.59, 11.0, 1), (0.61, 11.0, 0),
                                                       (0.59, 9.0, 0)])
def test_metal1_ten_micron_rule(tmp_path, gap, run_length, expected):
    path = cases.lines_case(tmp_path / "a.gds", METAL1, 11.0, gap, run_length)
    code, figures = run(path)
    assert code == 0
    assert figures["m1_f_violations"] == expected
    assert figures["m1_e_violations"] == 0


@pytest.mark.parametrize("width, gap, expected", [(0.5, 0.23, 1), (0.5, 0.25, 0), (0.38, 0.23, 0)])
def test_metal3_wide_space(tmp_path, width, gap, expected):
    path = cases.lines_case(tmp_path / "a.gds", METAL3, width, gap, 2.0)
    code, figures = run(path)
    assert code == 0
    assert figures["m3_e_violations"] == expected
    assert figures["m1_e_violations"] == 0


@pytest.mark.parametrize("gap, run_length, expected", [(4.9, 60.0, 1), (5.1, 60.0, 0),
                                                       (4.9, 49.0, 0)])
def test_topmetal2_wide_space(tmp_path, gap, run_length, expected):
    path = cases.lines_case(tmp_path / "a.gds", TOPMETAL2, 6.0, gap, run_length, narrow_width=2.0)
    code, figures = run(path)
    assert code == 0
    assert figures["tm2_br_violations"] == expected


# inputs that must fail

def test_missing_gds_fails(tmp_path):
    code, figures = run(tmp_path / "missing.gds")
    assert code != 0
    assert "violations" not in figures


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    code, figures = run(path)
    assert code != 0
    assert "violations" not in figures


def test_missing_cell_fails(tmp_path):
    code, figures = run(cases.latchup_case(tmp_path / "a.gds", 5.0), "--cell", "nokit")
    assert code != 0


def test_diagonal_edge_fails(tmp_path):
    code, figures = run(cases.diagonal_case(tmp_path / "a.gds", METAL1))
    assert code != 0
    assert "violations" not in figures


@pytest.mark.parametrize("gap, expected", [(0.21, 2), (0.25, 0)])
def test_two_wide_lines_closer_than_their_width(tmp_path, gap, expected):
    # each line is wide, so the pair is counted from both sides
    path = cases.lines_case(tmp_path / "a.gds", METAL1, 0.5, gap, 2.0, narrow_width=0.5)
    code, figures = run(path)
    assert code == 0
    assert figures["m1_e_violations"] == expected


@pytest.mark.parametrize("far_edge, expected", [(19.9, 0), (20.1, 1)])
def test_strict_exit_follows_violations(tmp_path, far_edge, expected):
    code, figures = run(cases.latchup_case(tmp_path / "a.gds", far_edge), "--strict")
    assert code == expected
    assert figures["violations"] == expected
