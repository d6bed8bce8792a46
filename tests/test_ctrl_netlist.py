import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ctrl_netlist", ROOT / "scripts" / "ctrl_netlist.py")
ctrl_netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ctrl_netlist)

KIT_SPICE = """.subckt sg13g2_buf_1 A X VDD VSS
.ends
"""
AGREED_PINS = (["vdd", "vss"] + [f"ratio{i}" for i in range(6)] + [f"match_hi{i}" for i in range(8)]
               + [f"match_lo{i}" for i in range(8)] + ["band", "unit2", "unit3", "unit4", "unit5"])


def names(ports):
    return ctrl_netlist.net_names({"ports": ports})


def test_vector_port_starts_at_its_offset():
    got = names({"unit": {"direction": "output", "bits": [5, 6, 7, 8], "offset": 2}})
    assert got == {5: "unit2", 6: "unit3", 7: "unit4", 8: "unit5"}


def test_vector_port_without_offset():
    got = names({"ratio": {"direction": "input", "bits": [2, 3, 4]}})
    assert got == {2: "ratio0", 3: "ratio1", 4: "ratio2"}


def test_ascending_port_counts_down():
    # [2:5] lists its bits from index 5, the lowest
    got = names({"unit": {"direction": "output", "bits": [5, 6, 7, 8], "offset": 2, "upto": 1}})
    assert got == {5: "unit5", 6: "unit4", 7: "unit3", 8: "unit2"}


def test_split_ports_keep_their_index():
    got = names({"unit[2]": {"direction": "output", "bits": [9], "offset": 2},
                 "band": {"direction": "input", "bits": [3]}})
    assert got == {9: "unit2", 3: "band"}


def test_shared_net_fails():
    with pytest.raises(SystemExit):
        names({"a": {"direction": "output", "bits": [4]}, "b": {"direction": "output", "bits": [4]}})


def test_written_pins(tmp_path):
    module = {"ports": {"band": {"direction": "input", "bits": [2]},
                        "unit": {"direction": "output", "bits": [3, 4], "offset": 4}},
              "cells": {"b0": {"type": "sg13g2_buf_1", "connections": {"A": [2], "X": [3]}},
                        "b1": {"type": "sg13g2_buf_1", "connections": {"A": [2], "X": [4]}}}}
    (tmp_path / "top.json").write_text(json.dumps({"modules": {"top": module}}))
    (tmp_path / "kit.spice").write_text(KIT_SPICE)
    ctrl_netlist.main(tmp_path / "top.json", tmp_path / "kit.spice", "top", tmp_path / "top.spice")
    lines = (tmp_path / "top.spice").read_text().splitlines()
    assert lines[1] == ".subckt top vdd vss band unit4 unit5"
    assert "x0 band unit4 vdd vss sg13g2_buf_1" in lines


def test_built_netlist_has_the_agreed_pins():
    # make ctrl writes it before the tests run
    netlist = ROOT / "build" / "ctrl" / "budiv_ctrl.spice"
    assert netlist.exists(), "run make ctrl first"
    header = next(line for line in netlist.read_text().splitlines() if line.lower().startswith(".subckt"))
    assert header.split()[2:] == AGREED_PINS
