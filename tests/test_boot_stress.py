# ==============================================================================
# test_boot_stress.py    boot_stress device table against the bootstrap cell
# ==============================================================================

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "bootstrap.sp"
BENCH = ROOT / "benches" / "boot_stress.sp"

# bench node of each cell port: XB vin top sample sample_b vdd 0 bootstrap
PORTS = {"VIN": "vin", "TOP": "top", "SAMPLE": "sample", "SAMPLE_B": "sample_b",
         "VDD": "vdd", "VSS": "vss"}


def cell_devices(text):
    """Drain, gate, source and bulk of every MOS, as bench node names."""
    devices = {}
    for raw in text.splitlines():
        words = raw.split(";")[0].split()
        if len(words) >= 6 and re.fullmatch(r"sg13_lv_[np]mos", words[5]):
            nodes = [PORTS.get(node, f"xb.{node.lower()}") for node in words[1:5]]
            devices[words[0].upper()] = tuple(nodes)
    return devices


def table_devices(text):
    """Rows of the bench's device table: name, drain, gate, source, bulk."""
    devices = {}
    for match in re.finditer(r"set table = \( \$table (.+?) \)", text):
        name, drain, gate, source, bulk, _ = match.group(1).split()
        devices[name.upper()] = (drain, gate, source, bulk)
    return devices


def test_table_lists_every_device_with_its_terminals():
    cell = cell_devices(CELL.read_text())
    assert len(cell) >= 20
    assert table_devices(BENCH.read_text()) == cell


def test_a_missing_or_rewired_row_is_seen():
    text = BENCH.read_text()
    cell = cell_devices(CELL.read_text())
    dropped = re.sub(r"set table = \( \$table XMCH .+?\)\n", "", text)
    assert table_devices(dropped) != cell
    swapped = text.replace("$table XMIN  vin     xb.gin    xb.bot",
                           "$table XMIN  xb.bot  xb.gin    vin")
    assert swapped != text
    assert table_devices(swapped) != cell
