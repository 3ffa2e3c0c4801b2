# Layout rule check tests

import os
import subprocess
import sys

import numpy as np
import pytest

import klayout.db as kdb

from vesh import rules
from vesh.rules import SPACING_RULES, RuleError, check

SEED = 20260412
MIN_WIDTH_UM = {"Metal1": 0.16, "TopMetal2": 2.0}


def draw(path, shapes, cell="TOP"):
    """Write boxes given as (layer name, x0, y0, x1, y1) in um to a GDS."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, *box in shapes:
        top.shapes(layout.layer(*rules.LAYERS[name])).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def violations(path, cell=None):
    return check(path, cell, report=lambda text: None)[1]


# LU.b

TIE = [("Activ", 0, 0, 1, 1), ("pSD", -0.2, -0.2, 1.2, 1.2)]


@pytest.mark.parametrize("far_edge_um, expected", [(20.99, []), (21.01, ["LU.b"])])
def test_lu_b_distance_to_tie(tmp_path, far_edge_um, expected):
    path = draw(tmp_path / "lu_b.gds", TIE + [("Activ", 5, 0, far_edge_um, 1)])
    found = violations(path)
    assert [violation.rule for violation in found] == expected
    if found:
        box = found[0].box
        assert box.left == pytest.approx(21.0) and box.right == pytest.approx(21.01)


def test_lu_b_ignores_n_active_in_nwell(tmp_path):
    path = draw(tmp_path / "lu_b_nwell.gds", TIE + [("Activ", 30, 0, 40, 1), ("NWell", 29, -1, 41, 2)])
    assert violations(path) == []


def test_lu_b_tie_inside_nwell_does_not_count(tmp_path):
    shapes = TIE + [("NWell", -1, -1, 2, 2), ("Activ", 5, 0, 6, 1)]
    path = draw(tmp_path / "lu_b_tie_nwell.gds", shapes)
    assert [violation.rule for violation in violations(path)] == ["LU.b"]


# Wide-line spacing

def line_pair(rule, wide_um, space_um, run_um, wide_first):
    """Return a wide and a narrow line side by side, the first one drawn on the left."""
    narrow_um = MIN_WIDTH_UM.get(rule.layer, 0.2)
    widths = (wide_um, narrow_um) if wide_first else (narrow_um, wide_um)
    left = (rule.layer, 0, 0, widths[0], run_um)
    right = (rule.layer, widths[0] + space_um, 0, widths[0] + space_um + widths[1], run_um)
    return [left, right]


def spacing_case(tmp_path, rule, wide_um, space_um, run_um, wide_first):
    shapes = line_pair(rule, wide_um, space_um, run_um, wide_first)
    path = draw(tmp_path / f"{rule.name}.gds", shapes)
    return [violation.rule for violation in violations(path)]


RULE_IDS = [rule.name for rule in SPACING_RULES]
ORDERS = pytest.mark.parametrize("wide_first", [True, False], ids=["wide_first", "wide_second"])


@ORDERS
@pytest.mark.parametrize("rule", SPACING_RULES, ids=RULE_IDS)
def test_space_at_limit_passes(tmp_path, rule, wide_first):
    assert spacing_case(tmp_path, rule, rule.width_um + 0.01, rule.space_um, rule.run_um + 1, wide_first) == []


@ORDERS
@pytest.mark.parametrize("rule", SPACING_RULES, ids=RULE_IDS)
def test_space_below_limit_fails(tmp_path, rule, wide_first):
    found = spacing_case(tmp_path, rule, rule.width_um + 0.01, rule.space_um - 0.01, rule.run_um + 1, wide_first)
    assert found == [rule.name]


@ORDERS
@pytest.mark.parametrize("rule", SPACING_RULES, ids=RULE_IDS)
def test_width_at_limit_passes(tmp_path, rule, wide_first):
    assert spacing_case(tmp_path, rule, rule.width_um, rule.space_um - 0.01, rule.run_um + 1, wide_first) == []


@ORDERS
@pytest.mark.parametrize("rule", SPACING_RULES, ids=RULE_IDS)
def test_run_at_limit_passes(tmp_path, rule, wide_first):
    assert spacing_case(tmp_path, rule, rule.width_um + 0.01, rule.space_um - 0.01, rule.run_um, wide_first) == []


def test_tm2_br_skips_wide_line_under_ind(tmp_path):
    rule = next(rule for rule in SPACING_RULES if rule.name == "TM2.bR")
    shapes = line_pair(rule, 6.0, 4.0, 60.0, True) + [("IND", -1, -1, 7, 61)]
    assert [violation.rule for violation in violations(draw(tmp_path / "ind.gds", shapes))] == []


# Command line

def test_clean_layout_exits_zero(tmp_path, capsys):
    path = draw(tmp_path / "clean.gds", TIE + [("Activ", 5, 0, 10, 1)])
    assert rules.main([str(path)]) == 0
    assert "PASS: 0 violations in TOP" in capsys.readouterr().out


def test_violation_exits_non_zero(tmp_path, capsys):
    path = draw(tmp_path / "dirty.gds", TIE + [("Activ", 5, 0, 30, 1)])
    assert rules.main([str(path)]) == 1
    output = capsys.readouterr().out
    assert "LU.b at (21.000, 0.000) to (30.000, 1.000) um" in output
    assert "FAIL: 1 violations in TOP (LU.b)" in output


def test_missing_gds_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) != 0
    assert "does not exist" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(np.random.default_rng(SEED).integers(0, 256, 4096, dtype=np.uint8).tobytes())
    assert rules.main([str(path)]) != 0
    assert "could not be read" in capsys.readouterr().err


def test_missing_cell_fails(tmp_path, capsys):
    path = draw(tmp_path / "cell.gds", TIE)
    assert rules.main([str(path), "--cell", "ota_core"]) != 0
    assert "has no cell ota_core" in capsys.readouterr().err


def test_named_cell_is_checked(tmp_path):
    path = draw(tmp_path / "named.gds", TIE + [("Activ", 5, 0, 30, 1)], cell="ota_core")
    assert [violation.rule for violation in violations(path, "ota_core")] == ["LU.b"]


def test_layout_without_cells_fails(tmp_path):
    path = tmp_path / "empty.gds"
    kdb.Layout().write(str(path))
    with pytest.raises(RuleError, match="no top cell"):
        violations(path)


def test_two_top_cells_need_a_name(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("first")
    layout.create_cell("second")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(RuleError, match="choose one with --cell"):
        violations(path)


def test_module_exit_status(tmp_path):
    path = draw(tmp_path / "module.gds", TIE + [("Activ", 5, 0, 30, 1)])
    environment = {**os.environ, "PYTHONPATH": str(rules.Path(rules.__file__).parents[1])}
    result = subprocess.run([sys.executable, "-m", "vesh.rules", str(path)],
                            capture_output=True, text=True, env=environment, check=False)
    assert result.returncode == 1
    assert "checking LU.b" in result.stdout
