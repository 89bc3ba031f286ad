# ============================================================================
# nodeset.py  Operating-point guesses for the channel benches
# ============================================================================
"""Writes the .nodeset guesses that the benches start from.

build/nodeset.spice serves the channel benches (benches/fixture.spice includes
it). From a zero guess ngspice needs about 2,000 Newton iterations of gmin
stepping for the channel's operating point (10 to 15 s of CPU a run); from the
operating point of the same corner it needs about 200. The fixture's operating
point is run once at tt, then ff_cold and ss_hot from the tt guesses (the corners' models, supply and
temperature from signoff/heiboost.limits.toml, the simulator options from
signoff/heiboost.toml, the CSP core from its extraction) and every node voltage
is written as a .nodeset, chosen by the supply: 3.6 V takes the ff_cold set,
3.3 V the tt set and 3.0 V the ss_hot set. The control lines that the fixture
holds by .ic are left out.

build/nodeset_csp_range.spice serves benches/csp_range.sp, whose four CSP cores
with their comparators found no operating point from a zero guess at some
crossings of the ranges and at tt without noopiter. It holds the tt operating
point of that deck, used at every corner.

A .nodeset is only the first guess of Newton iteration; the operating point is
still solved in full.

Usage: python -m heiboost.nodeset   (from the project's root; make nodeset)
"""
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "nodeset"
OUTPUT = ROOT / "build" / "nodeset.spice"
RANGE_OUTPUT = ROOT / "build" / "nodeset_csp_range.spice"
RANGE_DECK = ROOT / "benches" / "csp_range.sp"
EXTRACTED = ROOT / "build" / "layout" / "csp_core.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
# (corner, condition on the supply) in the order of the .if chain
CHAIN = [("ff_cold", "vdd > 3.45"), ("tt", "vdd > 3.15"), ("ss_hot", None)]
FIRST_TO_SOLVE = ["tt", "ff_cold", "ss_hot"]


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "heiboost.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def options():
    config = tomllib.loads((ROOT / "signoff" / "heiboost.toml").read_text())
    return config["spice"]["options"]


def header(corner, kit):
    models = kit / "models"
    process = corner["process"]
    passive = {key: corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{passive['res']}",
             f".lib {models}/cornerCAP.lib cap_{passive['cap']}",
             f".lib {models}/cornerHBT.lib hbt_{passive['hbt']}",
             f".lib {models}/cornerDIO.lib dio_{process}",
             f".option {options()} noopiter",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines)


def held_nodes(deck=FIXTURE):
    """Nodes that a deck holds by .ic, lower case."""
    text = deck.read_text().lower()
    lines = re.findall(r"^(?:\.ic|\+)(.*)$", text, re.M)
    return set(re.findall(r"(v\([^)]+\))\s*=", " ".join(lines)))


def read_raw(path):
    """First point of an ASCII raw file: {vector name: value}."""
    lines = path.read_text().split("\n")
    count = int(next(line for line in lines if line.startswith("No. Variables")).split()[-1])
    start = lines.index("Variables:") + 1
    names = [line.split()[1] for line in lines[start:start + count]]
    first = lines.index("Values:") + 1
    values = [float(lines[first].split()[1])]
    values += [float(lines[first + index].strip()) for index in range(1, count)]
    return dict(zip(names, values))


def deck_body(deck):
    """A bench's circuit: the deck without its title line and its .control block."""
    text = deck.read_text()
    body = text.split("\n", 1)[1]
    start = body.lower().index(".control")
    end = body.lower().index(".endc") + len(".endc")
    return (body[:start] + body[end:]).replace(".end\n", "\n")


def operating_point(name, corner, kit, init, circuit):
    folder = FOLDER / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    raw = folder / "op.raw"
    raw.unlink(missing_ok=True)
    deck = "\n".join([f"* operating point for the guesses, {name}",
                      header(corner, kit),
                      f".include {EXTRACTED}",
                      circuit,
                      ".control", "set filetype=ascii", "save all", "tran 1n 2n",
                      f"write {raw} all", ".endc", ".end", ""])
    (folder / "op.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", str(folder / "op.sp")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=600)
    (folder / "op.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not raw.is_file():
        sys.exit(f"nodeset: the operating point at {name} failed, see {folder / 'op.log'}")
    return read_raw(raw)


def guesses(point, held):
    """.nodeset lines for every node voltage of an operating point but the held ones."""
    return [f".nodeset {vector}={value:.6g}" for vector, value in point.items()
            if vector.startswith("v(") and "#" not in vector and vector not in held]


def banner(name, purpose):
    return ["* ============================================================================",
            f"* {name}  {purpose}",
            "* ============================================================================",
            "* Generated by python/heiboost/nodeset.py (make nodeset); do not edit."]


def main():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        sys.exit(f"nodeset: no IHP SG13G2 models under {kit}")
    for needed in (EXTRACTED, ROOT / "build" / "channel.spice"):
        if not needed.is_file():
            sys.exit(f"nodeset: {needed.relative_to(ROOT)} is missing (make netlist layout)")
    init = "\n".join(["set num_threads=1", "set ng_nomodcheck"] +
                     [f"osdi {path}" for path in sorted((kit / "osdi").glob("*.osdi"))]) + "\n"
    table = corners()
    # The decks include these files themselves: start every run from no guess.
    for output in (OUTPUT, RANGE_OUTPUT):
        output.write_text("* no guesses yet (python/heiboost/nodeset.py is running)\n")

    out = banner("nodeset.spice", "Operating-point guesses for the channel benches")
    out.append("* Node voltages of the fixture's own operating point, chosen by the supply.")
    held = held_nodes(FIXTURE)
    found = {}
    for name in FIRST_TO_SOLVE:
        found[name] = guesses(operating_point(name, table[name], kit, init, f".include {FIXTURE}"),
                              held)
        print(f"nodeset: {len(found[name])} node voltages of the fixture at {name}")
        if name == "tt":
            # The other corners start from the tt guesses.
            OUTPUT.write_text("\n".join(["* guesses of tt while the other corners run"] +
                                         found[name] + [""]))
    for index, (name, condition) in enumerate(CHAIN):
        keyword = ".if" if index == 0 else (".elseif" if condition else ".else")
        out.append(f"{keyword} ({condition})" if condition else keyword)
        out += found[name]
    out += [".endif", ""]

    # the deck leaves the blocks to the configuration's cells: take them from the netlist
    blocks = f".include {ROOT / 'build' / 'channel.spice'}\n"
    point = operating_point("csp_range_tt", table["tt"], kit, init, blocks + deck_body(RANGE_DECK))
    lines = guesses(point, held_nodes(RANGE_DECK))
    print(f"nodeset: {len(lines)} node voltages of csp_range at tt")
    RANGE_OUTPUT.write_text("\n".join(
        banner("nodeset_csp_range.spice", "Operating-point guesses for csp_range") +
        ["* Node voltages of the deck's own operating point at tt, used at every corner."] +
        lines + [""]))
    OUTPUT.write_text("\n".join(out))
    print(f"nodeset: wrote {OUTPUT.relative_to(ROOT)} and {RANGE_OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
