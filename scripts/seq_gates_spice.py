# ==============================================================================================
# seq_gates_spice.py  sequencer gate netlist to kit-cell SPICE
# ==============================================================================================
import json
import re
import sys

TOP = "rbs_seq"
SUPPLY = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


def kit_ports(path):
    """Port list of every .subckt in the kit's SPICE file."""
    ports = {}
    for line in open(path):
        m = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.I)
        if m:
            ports[m.group(1)] = m.group(2).split()
    return ports


def port_bits(module):
    """(name, bit, direction) of every port bit; a bus bit is NAME<index>, index 0 first."""
    for port, info in module["ports"].items():
        bits = info["bits"]
        for i, bit in enumerate(bits):
            yield (f"{port}{i}" if len(bits) > 1 else port), bit, info["direction"]


def main(json_path, kit_path, out_path):
    module = json.load(open(json_path))["modules"][TOP]
    kit = kit_ports(kit_path)

    # Net name of every bit: the ports' names first, then n<bit>
    names = {"0": "VGND", "1": "VPWR"}
    pins = []
    for name, bit, _ in port_bits(module):
        pins.append(name)
        if bit in names:
            sys.exit(f"seq_gates_spice: port bit {name} is a constant or another port")
        names[bit] = name

    def net(bit):
        return names.get(bit, f"n{bit}")

    # Ports: the RTL's pins (bus bits apart, index 0 first), then VPWR VGND. A cell's supplies
    # and wells go to those rails, and so do constant inputs.
    lines = [f"* {TOP} synthesised to sky130_fd_sc_hd, kit transistor cells "
             f"(made by scripts/seq_gates_spice.py from {json_path.split('/')[-1]})",
             ".subckt rbs_seq_gates " + " ".join(pins) + " VPWR VGND"]
    for k, (_, cell) in enumerate(sorted(module["cells"].items())):
        ctype = cell["type"]
        if ctype not in kit:
            sys.exit(f"seq_gates_spice: {ctype} is not a kit cell")
        conn = cell["connections"]
        inst = f"x{k}_{ctype.removeprefix('sky130_fd_sc_hd__')}"
        nodes = [SUPPLY.get(p) or (net(conn[p][0]) if p in conn else f"{inst}_{p}_nc")
                 for p in kit[ctype]]
        lines.append(f"{inst} {' '.join(nodes)} {ctype}")
    lines.append(".ends rbs_seq_gates")
    open(out_path, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:4])
