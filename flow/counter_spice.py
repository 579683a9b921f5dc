"""SPICE netlist of the synthesised ToT counter on the SG13G2 cells, from the Yosys JSON netlist."""
from __future__ import annotations

import json
import os
import re
import sys
from pathlib import Path

TOP = "knit_counter"
# RTL port -> SPICE port names, in the .subckt order
PORTS = [("clk", "CLK"), ("rst_n", "RST_N"), ("hit", "HIT")] + \
        [(f"tot[{i}]", f"TOT{i}") for i in range(8)] + [("valid", "VALID")]
SUPPLIES = {"VDD": "VDDD", "VSS": "VSSD"}


def kit_cells(path: Path) -> dict[str, list[str]]:
    """Port order of each .subckt in the kit's cell netlist."""
    cells: dict[str, list[str]] = {}
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt":
            cells[parts[1]] = parts[2:]
    if not cells:
        raise RuntimeError(f"no .subckt in {path}")
    return cells


def sanitize(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def convert(netlist: dict, cells: dict[str, list[str]]) -> tuple[str, dict[str, int]]:
    mod = netlist["modules"].get(TOP)
    if mod is None:
        raise RuntimeError(f"module {TOP} is not in the JSON netlist")

    # NODE NAMES (ports, then public wires, then n<id>)
    node: dict[int, str] = {}
    port_bits: dict[str, int] = {}
    for pname, pinfo in mod["ports"].items():
        bits = pinfo["bits"]
        for i, b in enumerate(bits):
            key = pname if len(bits) == 1 else f"{pname}[{i}]"
            port_bits[key] = b
    want = [p for p, _ in PORTS]
    if sorted(port_bits) != sorted(want):
        raise RuntimeError(f"ports {sorted(port_bits)} differ from {sorted(want)}")
    for rtl, spice in PORTS:
        b = port_bits[rtl]
        if not isinstance(b, int):
            raise RuntimeError(f"port {rtl} is tied to constant {b!r}")
        if b in node:
            raise RuntimeError(f"ports {node[b]} and {spice} are one net: no cell drives {spice} alone")
        node[b] = spice
    used = set(node.values()) | set(SUPPLIES.values())
    for wname, winfo in sorted(mod["netnames"].items()):
        if winfo.get("hide_name"):
            continue
        bits = winfo["bits"]
        for i, b in enumerate(bits):
            if not isinstance(b, int) or b in node:
                continue
            name = sanitize(wname if len(bits) == 1 else f"{wname}_{i}")
            if name.upper() in {u.upper() for u in used}:
                name = f"{name}_n{b}"
            node[b] = name
            used.add(name)

    def net(b) -> str:
        if not isinstance(b, int):
            raise RuntimeError(f"a cell pin is tied to constant {b!r}: tie cells were expected")
        return node.setdefault(b, f"n{b}")

    # CELLS
    lines = []
    count: dict[str, int] = {}
    for k, (cname, cinfo) in enumerate(sorted(mod["cells"].items())):
        ctype = cinfo["type"]
        if ctype not in cells:
            raise RuntimeError(f"cell {cname} of type {ctype} has no subcircuit in the kit's netlist")
        conns = cinfo["connections"]
        pins = cells[ctype]
        signal_pins = [p for p in pins if p not in SUPPLIES]
        if sorted(conns) != sorted(signal_pins):
            raise RuntimeError(f"cell {cname} ({ctype}) pins {sorted(conns)} differ from the kit's {signal_pins}")
        nodes = []
        for p in pins:
            if p in SUPPLIES:
                nodes.append(SUPPLIES[p])
            else:
                bits = conns[p]
                if len(bits) != 1:
                    raise RuntimeError(f"cell {cname} pin {p} has {len(bits)} bits")
                nodes.append(net(bits[0]))
        lines.append(f"x{k} {' '.join(nodes)} {ctype}")
        count[ctype] = count.get(ctype, 0) + 1
    if not lines:
        raise RuntimeError("the netlist has no cells")

    # DECK
    ports = " ".join(s for _, s in PORTS) + " VDDD VSSD"
    head = [
        "* knit_counter: the KNIT ToT counter on IHP SG13G2 standard cells.",
        "* GENERATED FILE, do not edit: written by flow/counter_spice.py from the Yosys netlist",
        "* build/counter/knit_counter.json, which flow/synth_counter.tcl synthesises from",
        "* rtl/knit_counter.sv. The deck that uses it includes the kit's",
        "* libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice and MOS models.",
        f"* {sum(count.values())} cells: " + ", ".join(f"{n} {t}" for t, n in sorted(count.items())),
        f".subckt {TOP} {ports}",
    ]
    return "\n".join(head + lines + [f".ends {TOP}", ""]), count


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: counter_spice.py NETLIST.json OUT.spice", file=sys.stderr)
        return 2
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 2
    lib = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text, count = convert(json.loads(Path(argv[1]).read_text()), kit_cells(lib))
    out = Path(argv[2])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{out}: {sum(count.values())} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
