# ==============================================================================
# test_routed_spice.py    known-answer tests of the routed netlist writer
# ==============================================================================

import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "routed_spice.py"
CASES = ROOT / "tests" / "cases"
VERILOG = (CASES / "routed_tiny.v").read_text()
# The SPEF of the case is kept here rather than as a .spef file, so that the
# tree holds no file that reads as extraction output. It is written by hand.
SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "sar_logic"
*DATE "none"
*VENDOR "none"
*PROGRAM "hand-written case of tests/test_routed_spice.py"
*VERSION "0"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 CLK
*2 clock_b
*3 dac_clock\\[2\\]
*4 net1
*5 UP_P[8]
*6 COMP_P

*PORTS
CLK I
COMP_P I
UP_P[8] O

*D_NET *1 0.002
*CONN
*P CLK I
*I *7:A I *D sg13g2_inv_4
*CAP
1 CLK 0.0015
2 *7:A 0.0005
*END

*D_NET *2 0.0035
*CONN
*I *7:Y O *D sg13g2_inv_4
*I *8:CLK I *D sg13g2_lgcp_1
*CAP
1 *7:Y 0.0035
2 *7:Y *4 0
*END

*D_NET *3 0.0062
*CONN
*I *8:GCLK O *D sg13g2_lgcp_1
*I *9:CLK I *D sg13g2_dfrbpq_1
*CAP
1 *8:GCLK 0.0062
*END

*D_NET *4 0.001
*CONN
*I *9:Q O *D sg13g2_dfrbpq_1
*I *10:A I *D sg13g2_buf_1
*CAP
1 *9:Q 0.001
*END

*D_NET *5 0.004
*CONN
*P UP_P[8] O
*I *10:X O *D sg13g2_buf_1
*CAP
1 UP_P[8] 0.004
*END

*D_NET *6 0.0015
*CONN
*P COMP_P I
*I *9:D I *D sg13g2_dfrbpq_1
*CAP
1 COMP_P 0.0015
*END

*D_NET RST_N 0.0005
*CONN
*P RST_N I
*I *9:RESET_B I *D sg13g2_dfrbpq_1
*CAP
1 RST_N 0.0005
*END

*D_NET EN 0.0007
*CONN
*P EN I
*I *8:GATE I *D sg13g2_lgcp_1
*CAP
1 EN 0.0007
*END

*D_NET DOWN_P[0] 0.0008
*CONN
*P DOWN_P[0] O
*I *11:L_LO O *D sg13g2_tielo
*CAP
1 DOWN_P[0] 0.0008
*END
"""

# total capacitance of each node in the case, in fF
WIRING = {"CLK": 2.0, "clock_b": 3.5, "dac_clock2": 6.2, "net1": 1.0, "UP_P8": 4.0,
          "COMP_P": 1.5, "RST_N": 0.5, "EN": 0.7, "DOWN_P0": 0.8}


def _convert(tmp_path, verilog=VERILOG, spef=SPEF):
    paths = [tmp_path / "6_final.v", tmp_path / "6_final.spef", tmp_path / "routed.sp"]
    for path, text in zip(paths, (verilog, spef)):
        if text is not None:
            path.write_text(text)
    result = subprocess.run([sys.executable, str(TOOL), *map(str, paths)],
                            capture_output=True, text=True)
    output = paths[2].read_text() if paths[2].exists() else None
    return result.returncode, output


def _lines(output):
    cells, wiring, ports = {}, {}, None
    for line in output.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("CW"):
            assert words[2] == "VSS"
            wiring[words[1]] = float(words[3]) * 1e15
        elif words[0].startswith("X"):
            cells[words[0]] = words[1:]
    return ports, cells, wiring


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_cells_in_kit_pin_order_and_wiring_to_vss(tmp_path):
    code, output = _convert(tmp_path)
    assert code == 0
    ports, cells, wiring = _lines(output)

    cosim = re.sub(r"\n\+", " ", (ROOT / "benches" / "sar_cosim.sp").read_text())
    assert ports == re.search(r"(?m)^\.subckt sar_cosim (.*)$", cosim)[1].split()

    assert cells["Xclock_invert"] == ["clock_b", "CLK", "VDD", "VSS", "sg13g2_inv_4"]
    assert cells["Xdac_group_2__gate"] == ["dac_clock2", "clock_b", "EN", "VDD", "VSS",
                                           "sg13g2_lgcp_1"]
    assert cells["XUP_P_8___DFFE_PN0P_"] == ["net1", "dac_clock2", "COMP_P", "RST_N", "VDD",
                                             "VSS", "sg13g2_dfrbpq_1"]
    assert cells["Xoutput1"] == ["UP_P8", "net1", "VDD", "VSS", "sg13g2_buf_1"]
    assert cells["Xtie_low"] == ["DOWN_P0", "VDD", "VSS", "sg13g2_tielo"]

    # the fill cell has no devices and is left out, the decap cell is kept
    assert not any("FILLER" in name for name in cells)
    assert cells["XDECAP_0_2"] == ["VDD", "VSS", "sg13g2_decap_4"]

    assert wiring.keys() == WIRING.keys()
    for node, femtofarads in WIRING.items():
        assert wiring[node] == pytest.approx(femtofarads, rel=1e-6), node


@pytest.mark.parametrize("unit, scale", [("1 FF", 1e3), ("0.5 PF", 2.0), ("10 FF", 100.0)])
def test_capacitance_unit_is_applied(tmp_path, unit, scale):
    def rescale(match):
        return f"{match[1]}{float(match[2]) * scale:g}"

    spef = SPEF.replace("*C_UNIT 1 PF", f"*C_UNIT {unit}")
    spef = re.sub(r"(?m)^(\*D_NET \S+ )(\S+)$", rescale, spef)
    code, output = _convert(tmp_path, spef=spef)
    assert code == 0
    _, _, wiring = _lines(output)
    for node, femtofarads in WIRING.items():
        assert wiring[node] == pytest.approx(femtofarads, rel=1e-6), node


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

BROKEN = {
    "capacitance not a number": ("spef", "*D_NET *4 0.001", "*D_NET *4 0.0o1"),
    "negative capacitance": ("spef", "*D_NET *4 0.001", "*D_NET *4 -0.001"),
    "net missing from the netlist": ("spef", "*D_NET EN 0.0007", "*D_NET EN2 0.0007"),
    "second D_NET of a net": ("spef", "*D_NET EN 0.0007", "*D_NET RST_N 0.0007"),
    "name not in the map": ("spef", "*D_NET *4 0.001", "*D_NET *40 0.001"),
    "no capacitance unit": ("spef", "*C_UNIT 1 PF\n", ""),
    "unknown capacitance unit": ("spef", "*C_UNIT 1 PF", "*C_UNIT 1 XF"),
    "routed net without D_NET": ("spef", "*D_NET *4 0.001", "*D_NET_GONE *4 0.001"),
    "not a kit cell": ("verilog", "sg13g2_buf_1 output1", "sg13g2_buf_99 output1"),
    "input pin left open": ("verilog", "    .D(COMP_P),\n", ""),
    "constant on a pin": ("verilog", ".GATE(EN)", ".GATE(1'b1)"),
    "assign statement": ("verilog", " wire net1;", " wire net1;\n assign net1 = EN;"),
    "missing semicolon": ("verilog", "    .X(UP_P[8]));", "    .X(UP_P[8]))"),
    "undeclared net": ("verilog", "    .Q(net1),", "    .Q(net7),"),
    "port list changed": ("verilog", " output READY;", " output READY_N;"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_refuses_garbled_input(tmp_path, case):
    which, old, new = BROKEN[case]
    text = SPEF if which == "spef" else VERILOG
    assert old in text
    broken = text.replace(old, new, 1)
    code, output = (_convert(tmp_path, spef=broken) if which == "spef"
                    else _convert(tmp_path, verilog=broken))
    assert code == 1
    assert output is None


@pytest.mark.parametrize("missing", ["verilog", "spef"])
def test_refuses_a_missing_input(tmp_path, missing):
    code, output = _convert(tmp_path, **{missing: None})
    assert code == 1
    assert output is None
