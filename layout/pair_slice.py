#!/usr/bin/env python3
# =============================================================================
# pair_slice.py  First stage pairs cut from the extracted line
# =============================================================================

"""Cut the first stage pairs out of the extracted line as a subcircuit.

Run as: python3 layout/pair_slice.py [--netlist FILE] [--pairs N] OUTPUT
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from node_loads import LINE_GLOBALS, card_nodes, cards, net_class, spice_value  # noqa: E402

PAIRS  = 7
GROUND = "VSS"

# Nets of the whole line that the slice brings out; DONE lies beyond it
SLICE_GLOBALS = {"sa", "sb", "lrst", "vvdd", "vss"}


def slice_ports(pairs: int) -> list[str]:
    """Ports of the slice: both line inputs, T of the active pairs, both outputs."""
    thermo = [f"T{index}" for index in range(pairs - 1)]
    return ["SA", "SB", *thermo, f"a{pairs}", f"b{pairs}", "LRST", "VVDD", GROUND]


def inside(net: str, pairs: int) -> bool:
    """True for a net that belongs to pairs 0 to pairs - 1 or is global."""
    if net in LINE_GLOBALS:
        return net in SLICE_GLOBALS
    placed = net_class(net)
    if placed is None:
        return True
    name, pair = placed
    # The last pair's outputs are the slice's own outputs.
    if name in ("a", "b") and pair == pairs:
        return True
    return pair < pairs


def cut(text: str, pairs: int = PAIRS) -> str:
    """Subcircuit pv_pair_slice with the devices and wiring of the first pairs.

    Devices of later pairs are dropped. A capacitor between a net of the slice
    and one of a later pair, or a floating piece of metal, is taken to VSS,
    because the later pairs stay idle while the slice's edges pass.
    """
    parsed = cards(text)
    if not any(fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == "pv_line"
               for _, fields in parsed):
        raise ValueError("the netlist holds no pv_line subcircuit")
    tied, wired = set(), set()
    for _, fields in parsed:
        if fields[0].startswith(".") or fields[0].lower().startswith("c"):
            continue
        (tied if fields[0].lower().startswith("rfloat") else wired).update(card_nodes(fields))
    floating = tied - wired

    header = None
    devices: list[str] = []
    wiring: list[str] = []
    kept = dropped = grounded = 0
    for number, fields in parsed:
        head = fields[0].lower()
        if head == ".subckt":
            header = fields
            continue
        if head.startswith("."):
            continue
        if head.startswith("rfloat"):
            continue
        nodes = card_nodes(fields)
        if not nodes:
            raise ValueError(f"line {number}: device {fields[0]} is not understood")
        if head.startswith("c"):
            spice_value(fields[3] if len(fields) > 3 else "")
            first, second = (node not in floating and inside(node, pairs) for node in nodes)
            if first and second:
                wiring.append(" ".join(fields))
            elif first or second:
                near = nodes[0] if first else nodes[1]
                if near in SLICE_GLOBALS:
                    continue
                wiring.append(" ".join([fields[0], fields[1] if first else fields[2], GROUND, *fields[3:]]))
                grounded += 1
            continue
        if all(inside(node, pairs) for node in nodes):
            devices.append(" ".join(fields))
            kept += 1
        else:
            dropped += 1
    if header is None or header[1].lower() != "pv_line":
        raise ValueError("the netlist holds no pv_line subcircuit")
    if not devices or not wiring:
        raise ValueError("the slice holds no device or no capacitor")

    ports = slice_ports(pairs)
    known = {port.lower() for port in header[2:]}
    for port in ports:
        if port.lower() not in known and not port.lower().startswith(("a", "b")):
            raise ValueError(f"the line has no port {port}")
    lines = [
        f"* Pairs 0 to {pairs - 1} of the extracted line, cut by layout/pair_slice.py;",
        f"* {kept} devices kept, {dropped} of later pairs left out, {grounded} coupling",
        "* capacitors to later pairs taken to VSS. Generated, do not edit.",
        ".subckt pv_pair_slice " + " ".join(ports),
        *devices,
        *wiring,
        ".ends pv_pair_slice",
    ]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    parser.add_argument("--netlist", type=Path, default=Path("build/extracted/pv_line.spice"))
    parser.add_argument("--pairs", type=int, default=PAIRS)
    options = parser.parse_args(argv)
    try:
        text = cut(options.netlist.read_text(), options.pairs)
    except (OSError, ValueError) as error:
        print(f"pair_slice: {error}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
