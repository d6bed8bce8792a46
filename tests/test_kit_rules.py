import json
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from budiv.kit_rules import LAYERS, LU_B_REACH, RULE_NAMES, SPACING, LayoutError, check
from cases import kit_rules as cases

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "kit_rules.py"
KIT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"

# name, layer, wide above, run above, space
RULES = [(rule.name, rule.layer, rule.width, rule.run, rule.space) for rule in SPACING]


def results(path):
    return {result.name: result for result in check(str(path), cases.TOP)}


def counts(path):
    found = results(path)
    unchecked = [name for name, result in found.items() if not result.checked]
    assert not unchecked, f"not checked: {unchecked}"
    return {name: len(result.violations) for name, result in found.items() if result.violations}


def cli(path, cell=cases.TOP, python=sys.executable):
    run = subprocess.run([python, str(SCRIPT), str(path), cell], capture_output=True, text=True, cwd="/")
    return run.returncode, run.stdout


# LATCH-UP

@pytest.mark.parametrize("angle", [0, 22.5, 45, 90])
@pytest.mark.parametrize("transform, hierarchy", [("right", False), ("left", True), ("below", False)])
def test_lu_b_nearest_tie_at_19_um_passes_and_at_21_um_fails(tmp_path, angle, transform, hierarchy):
    near = cases.lu_b_corner(tmp_path / "near.gds", 19, angle, transform=transform, hierarchy=hierarchy)
    far = cases.lu_b_corner(tmp_path / "far.gds", 21, angle, transform=transform, hierarchy=hierarchy)
    assert counts(near) == {}
    assert counts(far) == {"LU.b": 1}


def test_lu_b_flags_the_far_part_of_an_area_partly_within_reach(tmp_path):
    assert counts(cases.lu_b_strip(tmp_path / "in.gds", 18, 19)) == {}
    path = cases.lu_b_strip(tmp_path / "part.gds", 19.5, 20.5)
    (violation,) = results(path)["LU.b"].violations
    assert violation.box.left == pytest.approx(1 + LU_B_REACH, abs=0.002)
    assert violation.box.right == pytest.approx(21.5, abs=1e-6)
    assert violation.box.bottom == pytest.approx(0.2, abs=1e-6) and violation.box.top == pytest.approx(0.8, abs=1e-6)
    assert counts(cases.lu_b_strip(tmp_path / "out.gds", 21, 22)) == {"LU.b": 1}


def test_lu_b_centre_of_a_tie_ring(tmp_path):
    assert counts(cases.lu_b_ring(tmp_path / "small.gds", 19)) == {}
    assert counts(cases.lu_b_ring(tmp_path / "large.gds", 21)) == {"LU.b": 1}


@pytest.mark.parametrize("variant, count", [
    ("plain", 0),
    ("no_contact", 1),
    ("tie_in_nwell", 1),
    ("tie_under_pwell_block", 1),
    ("nplus_in_nwell", 0),
    ("nplus_under_nsd_block", 0),
    ("nplus_under_pwell_block", 1),
    ("pplus_far", 0),
])
def test_lu_b_what_counts_as_n_plus_and_as_a_tie(tmp_path, variant, count):
    assert counts(cases.lu_b_variant(tmp_path / "case.gds", variant)) == ({"LU.b": count} if count else {})


def test_lu_b_without_any_tie_layer_fails(tmp_path):
    result = results(cases.lu_b_no_tie_layer(tmp_path / "case.gds"))["LU.b"]
    assert result.checked and len(result.violations) == 1 and "no substrate tie" in result.note


# WIDE-LINE SPACING

def wide_width(rule_width):
    return rule_width + 0.01


@pytest.mark.parametrize("name, layer, width, run, space", RULES)
def test_space_at_the_limit_passes_and_just_under_fails(tmp_path, name, layer, width, run, space):
    other = cases.NARROW[layer]
    at = cases.spacing_pair(tmp_path / "at.gds", layer, wide_width(width), other, space, run + 1)
    under = cases.spacing_pair(tmp_path / "under.gds", layer, wide_width(width), other, space - 0.001, run + 1)
    assert counts(at) == {}
    assert counts(under) == {name: 1}


@pytest.mark.parametrize("name, layer, width, run, space", RULES)
@pytest.mark.parametrize("transform", ["right", "left", "above", "below"])
@pytest.mark.parametrize("wide_first", [True, False])
def test_space_same_in_both_orders_and_placements(tmp_path, name, layer, width, run, space, transform, wide_first):
    other = cases.NARROW[layer]
    draw = dict(wide_first=wide_first, transform=transform, hierarchy=transform == "left")
    at = cases.spacing_pair(tmp_path / "at.gds", layer, wide_width(width), other, space, run + 1, **draw)
    under = cases.spacing_pair(tmp_path / "under.gds", layer, wide_width(width), other, space - 0.001, run + 1, **draw)
    assert counts(at) == {}
    assert counts(under) == {name: 1}


@pytest.mark.parametrize("name, layer, width, run, space", RULES)
def test_parallel_run_just_under_and_just_over(tmp_path, name, layer, width, run, space):
    other = cases.NARROW[layer]
    close = space - 0.001
    assert counts(cases.spacing_pair(tmp_path / "short.gds", layer, wide_width(width), other, close, run - 0.001)) == {}
    assert counts(cases.spacing_pair(tmp_path / "equal.gds", layer, wide_width(width), other, close, run)) == {}
    longer = cases.spacing_pair(tmp_path / "long.gds", layer, wide_width(width), other, close, run + 0.001)
    assert counts(longer) == {name: 1}


@pytest.mark.parametrize("name, layer, width, run, space", RULES)
def test_line_at_the_width_is_not_wide(tmp_path, name, layer, width, run, space):
    other = cases.NARROW[layer]
    path = cases.spacing_pair(tmp_path / "case.gds", layer, width, other, space - 0.001, run + 1)
    assert counts(path) == {}


def test_two_wide_lines_make_one_violation(tmp_path):
    path = cases.spacing_pair(tmp_path / "case.gds", "Metal2", 0.4, 0.4, 0.23, 5)
    assert counts(path) == {"M2.e": 1}


def test_wide_line_drawn_in_two_halves(tmp_path):
    path = cases.spacing_pair(tmp_path / "case.gds", "Metal3", 0.4, 0.2, 0.23, 5, split_wide=True)
    assert counts(path) == {"M3.e": 1}


def test_violation_lies_in_the_gap(tmp_path):
    path = cases.spacing_pair(tmp_path / "case.gds", "Metal1", 0.31, 0.16, 0.2, 5)
    (violation,) = results(path)["M1.e"].violations
    assert violation.box.left == pytest.approx(0) and violation.box.right == pytest.approx(0.2)
    assert violation.box.bottom == pytest.approx(0, abs=0.1) and violation.box.top == pytest.approx(5, abs=0.1)
    assert violation.space == pytest.approx(0.2)


def test_ten_um_rule_needs_both_width_and_run_over_ten(tmp_path):
    # 0.3 um beside a 10.01 um line over 10.5 um misses 0.6 only, and 0.3 um is legal beside 0.5 um
    assert counts(cases.spacing_pair(tmp_path / "f.gds", "Metal4", 10.01, 0.2, 0.3, 10.5)) == {"M4.f": 1}
    assert counts(cases.spacing_pair(tmp_path / "e.gds", "Metal4", 0.5, 0.2, 0.3, 10.5)) == {}


# INPUTS THAT CANNOT BE READ

def garbled(path):
    path.write_text("HEADER 600\nBGNLIB\n")
    return path


def bad_stream(path, tmp_path):
    good = cases.spacing_pair(tmp_path / "good.gds", "Metal1", 0.31, 0.16, 0.22, 5)
    path.write_bytes(good.read_bytes()[:4] + bytes(range(256)) * 4)
    return path


def truncated(path, tmp_path):
    good = cases.spacing_pair(tmp_path / "good.gds", "Metal1", 0.31, 0.16, 0.22, 5)
    data = good.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


BAD_INPUTS = {
    "missing": lambda path, tmp_path: path,
    "zero_bytes": lambda path, tmp_path: (path.write_bytes(b""), path)[1],
    "no_cells": lambda path, tmp_path: cases.no_cells(path),
    "empty_cell": lambda path, tmp_path: cases.empty_cell(path),
    "text": lambda path, tmp_path: garbled(path),
    "bad_stream": bad_stream,
    "truncated": truncated,
    "oasis": lambda path, tmp_path: cases.oasis(path),
}


@pytest.mark.parametrize("kind", BAD_INPUTS)
def test_unreadable_input_fails(tmp_path, kind):
    path = BAD_INPUTS[kind](tmp_path / "bad.gds", tmp_path)
    with pytest.raises(LayoutError):
        check(str(path), cases.TOP)
    code, output = cli(path)
    assert code == 2 and "not checked" in output and "kit rules pass" not in output


def test_missing_top_cell_fails(tmp_path):
    path = cases.spacing_pair(tmp_path / "case.gds", "Metal1", 0.31, 0.16, 0.22, 5)
    code, output = cli(path, cell="budiv_div")
    assert code == 2 and "no cell budiv_div" in output and "kit rules pass" not in output


@pytest.mark.parametrize("draw, rules", [(cases.metal_only, ["LU.b"]), (cases.active_only, ["M1.e", "M1.f"])])
def test_missing_needed_layer_fails(tmp_path, draw, rules):
    path = draw(tmp_path / "case.gds")
    assert [name for name, result in results(path).items() if not result.checked] == rules
    code, output = cli(path)
    assert code == 2 and "kit rules pass" not in output


# COMMAND LINE

def test_command_prints_each_rule_and_exits_by_verdict(tmp_path):
    good = cases.spacing_pair(tmp_path / "good.gds", "Metal5", 0.4, 0.2, 0.24, 5)
    code, output = cli(good)
    heads = [line.split()[0] for line in output.splitlines() if not line.startswith(" ")]
    assert code == 0 and heads[:-1] == RULE_NAMES and output.splitlines()[-1] == "kit rules pass"
    bad = cases.spacing_pair(tmp_path / "bad.gds", "Metal5", 0.4, 0.2, 0.239, 5)
    code, output = cli(bad)
    assert code == 1 and "M5.e    1 violation" in output and "space 0.239 um" in output
    assert output.splitlines()[-1] == "kit rules FAIL: 1 violation"


def test_command_runs_with_the_kit_python(tmp_path):
    # The interpreter that make rules calls
    python = os.environ.get("PYTHON_EXE", "python3")
    code, output = cli(cases.lu_b_corner(tmp_path / "far.gds", 21), python=python)
    assert code == 1 and "LU.b    1 violation" in output


# KIT VALUES

def kit_layers():
    tree = ElementTree.parse(KIT_TECH / "sg13g2.lyp")
    layers = {}
    for properties in tree.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            layers[name] = (int(number), int(datatype))
    return layers


def test_layer_numbers_are_the_kits():
    kit = kit_layers()
    for name, number in LAYERS.items():
        assert kit[name if "." in name else f"{name}.drawing"] == number, name
    drawn = {"Activ": cases.ACTIV, "Cont": cases.CONT, "nSD.block": cases.NSD_BLOCK, "pSD": cases.PSD,
             "NWell": cases.NWELL, "PWell.block": cases.PWELL_BLOCK, **cases.METAL}
    assert drawn == LAYERS


def test_rule_values_are_the_kits():
    kit = json.loads((KIT_TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert kit["LU_b"] == LU_B_REACH
    for rule in SPACING:
        key = rule.name.replace(".", "_")
        if rule.name[1] in "2345":
            key = "Mn_" + rule.name[-1]
        assert (kit[key], kit[key + "_w"], kit[key + "_cr"]) == (rule.space, rule.width, rule.run), rule.name
