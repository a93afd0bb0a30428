#!/usr/bin/env python3
# ==============================================================================
# sar_spice.py    synthesised SAR logic as a kit-cell SPICE netlist
# ==============================================================================
"""Turn the Yosys JSON netlist of sar_logic into one SPICE subcircuit of
sg13g2_stdcell instances, with pins in the order of the kit's own .subckt
lines and VDD and VSS added as the last two ports.

    python3 tools/sar_spice.py build/synth/sar_logic.json build/synth/sar_logic.sp
"""

import json
import os
import re
import sys

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES  = {"VDD": "VDD", "VSS": "VSS"}

# Port order of sar_cosim, which the Yosys JSON does not keep.
PORTS = ["CLK", "RST_N", "EN", "COMP_P", "COMP_N", "SAMPLE", "SAMPLE_B", "CLKC",
         "UP_P", "DOWN_P", "DOUT", "DONE", "READY"]


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def kit_pins(path):
    """Pin order of every kit cell, from its .subckt line."""
    pins = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"{path}: no .subckt lines")
    return pins


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def spice_name(name):
    """UP_P[8] becomes UP_P8, warmup[3] becomes warmup_3."""
    name = name.lstrip("\\")
    match = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    return match[1] + match[2] if match else re.sub(r"\W", "_", name)


def port_nets(module):
    """Port bits MSB first, in declaration order, with their node names."""
    if sorted(module["ports"]) != sorted(PORTS):
        raise NetlistError(f"ports {sorted(module['ports'])} differ from {sorted(PORTS)}")
    ports, names = [], {}
    for name in PORTS:
        bits = module["ports"][name]["bits"]
        width = len(bits)
        for index, bit in reversed(list(enumerate(bits))):
            if isinstance(bit, str):
                raise NetlistError(f"port {name} bit {index} is the constant {bit}")
            node = spice_name(f"{name}[{index}]") if width > 1 else name
            if bit in names:
                raise NetlistError(f"port bits {names[bit]} and {node} are one net")
            names[bit] = node
            ports.append(node)
    return ports, names


def net_names(module, names):
    """Names for the remaining nets: a public name where Yosys kept one."""
    taken = set(names.values())
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            node = spice_name(f"{name}[{index}]") if len(bits) > 1 else spice_name(name)
            if node in taken or node.upper() in SUPPLIES:
                node = f"{node}_{bit}"
            names[bit] = node
            taken.add(node)
    return names


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def convert(json_path, kit_path):
    with open(json_path) as handle:
        design = json.load(handle)
    if "sar_logic" not in design.get("modules", {}):
        raise NetlistError(f"{json_path}: no module sar_logic")
    module = design["modules"]["sar_logic"]
    pins = kit_pins(kit_path)

    ports, names = port_nets(module)
    names = net_names(module, names)

    lines = [".subckt sar_logic " + " ".join(ports) + " VDD VSS"]
    unconnected = 0
    for number, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in pins:
            raise NetlistError(f"cell {name} is {kind}, which is not a kit cell")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                if cell.get("port_directions", {}).get(pin) != "output":
                    raise NetlistError(f"cell {name} ({kind}) has pin {pin} open")
                unconnected += 1
                nodes.append(f"nc{unconnected}")
                continue
            if len(bits) != 1 or isinstance(bits[0], str):
                raise NetlistError(f"cell {name} pin {pin} is tied to {bits}")
            bit = bits[0]
            if bit not in names:
                names[bit] = f"n{bit}"
            nodes.append(names[bit])
        lines.append(f"X{number} " + " ".join(nodes) + f" {kind}")
    lines.append(".ends sar_logic")
    return lines


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    json_path, spice_path = argv[1], argv[2]
    kit_path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_SPICE)
    try:
        lines = convert(json_path, kit_path)
    except (NetlistError, OSError, ValueError, KeyError) as error:
        print(f"sar_spice: {error}", file=sys.stderr)
        return 1
    header = ["* sar_logic: synthesised from rtl/sar_logic.sv onto sg13g2_stdcell",
              "* written by tools/sar_spice.py from " + json_path]
    with open(spice_path, "w") as handle:
        handle.write("\n".join(header + lines) + "\n")
    print(f"sar_spice: {len(lines) - 2} cells written to {spice_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
