#!/usr/bin/env python3
# ============================================================================
# make_symbols.py  Block symbols from the SPICE subcircuit headers
# ============================================================================
"""Writes xschem/BLOCK.sym for every block listed below.

Each symbol is a box with the subcircuit's ports in its own order, inputs on
the left and the rest on the right, and includes the block's SPICE files
through spice_sym_def, so the channel netlist carries the hand-written
circuits beneath the symbols. The symbols are generated; edit this script,
not the .sym files.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# block: (files beneath the symbol, ports drawn on the left)
BLOCKS = {
    "csp_core":   (["csp_amp", "sinks", "csp_core"], {"IN", "RST", "VREF_IN", "VSW_FB", "VB_FB", "IB_CSP"}),
    "comparator": (["comparator"], {"OUT", "VQ_REP", "IB_CMP"}),
    "baseline":   (["baseline"], {"OUT", "HOLD", "XFER", "VB_LPF"}),
    "tac":        (["tac"], {"SUM", "TAC_RST", "VREF_TAC", "VTAC_LOW", "IB_TAC"}),
    "ctrl":       (["ctrl"], {"SAT", "CLAMP", "DRIFT", "IB_CTL"}),
    "bias":       (["bias"], {"IBIAS"}),
}

PITCH = 20
HALF_WIDTH = 100


def ports(block):
    """The port list of the block's .subckt line, continuation lines joined."""
    text = (ROOT / "design" / f"{block}.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{block}\s+(.*)$", text)
    if not match:
        sys.exit(f"make_symbols: no .subckt {block} in design/{block}.spice")
    return [word for word in match[1].split() if "=" not in word]


def symbol(block, files, left_names):
    names = ports(block)
    left = [name for name in names if name in left_names]
    right = [name for name in names if name not in left_names]
    rows = max(len(left), len(right))
    height = (rows + 1) * PITCH
    includes = "\n".join(f".include design/{name}.spice" for name in files)
    lines = [
        "v {xschem version=3.4.8RC file_version=1.3}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        f'spice_sym_def="{includes}"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"L 4 -{HALF_WIDTH} 0 {HALF_WIDTH} 0 {{}}",
        f"L 4 {HALF_WIDTH} 0 {HALF_WIDTH} {height} {{}}",
        f"L 4 {HALF_WIDTH} {height} -{HALF_WIDTH} {height} {{}}",
        f"L 4 -{HALF_WIDTH} {height} -{HALF_WIDTH} 0 {{}}",
        f"T {{@symname}} -{HALF_WIDTH - 10} -30 0 0 0.3 0.3 {{}}",
        f"T {{@name}} {HALF_WIDTH - 40} -30 0 0 0.2 0.2 {{}}",
    ]
    # xschem orders @pinlist by the order of the pin boxes, so keep the subcircuit's order
    for name in names:
        if name in left:
            y, x_pin, x_body, align = (left.index(name) + 1) * PITCH, -HALF_WIDTH - 20, -HALF_WIDTH, 0
            text_x = -HALF_WIDTH + 5
        else:
            y, x_pin, x_body, align = (right.index(name) + 1) * PITCH, HALF_WIDTH + 20, HALF_WIDTH, 1
            text_x = HALF_WIDTH - 5
        direction = "in" if name in left else "inout"
        lines.append(f"B 5 {x_pin - 2.5} {y - 2.5} {x_pin + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        lines.append(f"L 7 {min(x_pin, x_body)} {y} {max(x_pin, x_body)} {y} {{}}")
        lines.append(f"T {{{name}}} {text_x} {y - 6} 0 {align} 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def main():
    for block, (files, left_names) in BLOCKS.items():
        (ROOT / "xschem" / f"{block}.sym").write_text(symbol(block, files, left_names))


if __name__ == "__main__":
    main()
