import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import netlist_to_spice as writer  # noqa: E402

CELLS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}


def netlist(cells):
    return {"modules": {"top": {
        "ports": {"IN": {"direction": "input", "bits": [2]}, "OUT": {"direction": "output", "bits": [3]}},
        "netnames": {"mid": {"bits": [4]}, "$auto": {"bits": [5], "hide_name": 1}},
        "cells": cells,
    }}}


def test_pins_follow_the_subcircuit_order():
    text = writer.to_spice(netlist({
        "a": {"type": "sg13g2_nand2_1", "connections": {"B": [2], "A": [5], "Y": [4]}},
        "b": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [3]}},
    }), "top", CELLS, "test")
    lines = text.splitlines()
    assert lines[1] == ".subckt top IN OUT VDD VSS"
    assert lines[2] == "X0 mid n5 IN VDD VSS sg13g2_nand2_1"
    assert lines[3] == "X1 OUT mid VDD VSS sg13g2_inv_1"
    assert lines[-1] == ".ends top"


def test_unknown_cell_fails():
    with pytest.raises(ValueError):
        writer.to_spice(netlist({"a": {"type": "nokit_inv", "connections": {"A": [2], "Y": [3]}}}), "top", CELLS, "test")


def test_constant_fails():
    with pytest.raises(ValueError):
        writer.to_spice(netlist({"a": {"type": "sg13g2_inv_1", "connections": {"A": ["1"], "Y": [3]}}}), "top", CELLS, "test")


def test_unconnected_pin_fails():
    with pytest.raises(ValueError):
        writer.to_spice(netlist({"a": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "Y": [3]}}}), "top", CELLS, "test")


def test_cell_library_is_read(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sg13g2_inv_1 Y A VDD\n+ VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert writer.read_cell_ports(library) == {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}


def test_empty_library_fails(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text("* nothing\n")
    with pytest.raises(ValueError):
        writer.read_cell_ports(library)
