# ==============================================================================
# test_netlists.py    analog cells are kit devices and wiring only
# ==============================================================================
"""signoff's kind models does not check that a block is transistors, so the
cells are read here: every element must be a subcircuit instance of a kit
device or of another project cell, or an estimated wiring capacitor."""

import pathlib
import re

import pytest

CELLS = pathlib.Path(__file__).resolve().parents[1] / "cells"
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "rsil"}
FORBIDDEN = "RLVIBEFGHSWA"


def _elements(path):
    """(name, model) of every element line, continuation lines joined."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subcircuits = set()
    elements = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            subcircuits.add(words[1])
        elif not words[0].startswith("."):
            fields = [word for word in words if "=" not in word]
            elements.append((words[0], fields[-1]))
    return subcircuits, elements


def _project_subcircuits():
    names = set()
    for path in CELLS.glob("*.sp"):
        names |= _elements(path)[0]
    return names


@pytest.mark.parametrize("path", sorted(CELLS.glob("*.sp")), ids=lambda p: p.name)
def test_cell_is_kit_devices_and_wiring(path):
    known = KIT_DEVICES | _project_subcircuits()
    _, elements = _elements(path)
    assert elements, f"{path.name} has no elements"
    for name, model in elements:
        kind = name[0].upper()
        if kind == "C":
            assert re.match(r"C[wW]", name), f"{path.name}: capacitor {name} is not wiring (Cw...)"
            continue
        assert kind not in FORBIDDEN, f"{path.name}: {name} is an ideal or behavioural element"
        assert kind == "X", f"{path.name}: {name} is not a subcircuit instance"
        assert model in known, f"{path.name}: {name} uses {model}, which is neither kit nor project"


def test_every_mos_has_junction_areas():
    for path in sorted(CELLS.glob("*.sp")):
        for raw in path.read_text().splitlines():
            line = raw.split(";")[0]
            if re.search(r"\bsg13_lv_[np]mos\b", line):
                for key in ("as=", "ad=", "ps=", "pd="):
                    assert key in line, f"{path.name}: no {key} in {line.split()[0]}"


def test_reader_refuses_an_ideal_switch(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text(".subckt bad A B\nS1 A B c 0 sw\n.ends bad\n")
    _, elements = _elements(bad)
    assert elements == [("S1", "sw")]
    assert elements[0][0][0] in FORBIDDEN
