# ============================================================================
# demo.py  One 10 pC event through the channel, with a plot
# ============================================================================
"""Runs benches/demo.sp at the typical corner and plots its waveforms.

Writes build/demo/demo.png and prints the TAC amplitude that the deck
measured next to the one from flat-top averaging of its waveforms. The
kit's typical models are loaded from $PDK_ROOT.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from heiboost import flattop  # noqa: E402

FOLDER = ROOT / "build" / "demo"
SIGNALS = ["IN", "CSP_OUT", "SAT", "X", "TAC_OUT", "FT_VALID"]
VDD = 3.3


def models():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        sys.exit(f"demo: no IHP SG13G2 models under {kit}")
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {path}" for path in sorted((kit / "osdi").glob("*.osdi"))]
    header = [f".lib {kit}/models/cornerMOShv.lib mos_tt", f".lib {kit}/models/cornerMOSlv.lib mos_tt",
              f".lib {kit}/models/cornerRES.lib res_typ", f".lib {kit}/models/cornerCAP.lib cap_typ",
              ".temp 27", ".options method=gear reltol=1e-4 noopiter trtol=1"]
    return "\n".join(init) + "\n", "\n".join(header) + "\n"


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    init, header = models()
    (FOLDER / ".spiceinit").write_text(init)
    deck = (ROOT / "benches" / "demo.sp").read_text().split("\n", 1)
    (FOLDER / "demo.sp").write_text(deck[0] + "\n" + header + deck[1])
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(FOLDER))
    result = subprocess.run(["ngspice", "-b", str(FOLDER / "demo.sp")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    (FOLDER / "demo.log").write_text(result.stdout + result.stderr)
    match = re.search(r"^tac_amplitude_v = (\S+)", result.stdout, re.M)
    if result.returncode != 0 or not match or not (FOLDER / "demo.txt").is_file():
        sys.exit(f"demo: the simulation failed, see {FOLDER / 'demo.log'}")

    data = np.loadtxt(FOLDER / "demo.txt")
    time_us = data[:, 0] * 1e6
    trace = {name: data[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}
    averaged = flattop.amplitudes(data[:, 0], trace["TAC_OUT"], trace["FT_VALID"], trace["SAT"], logic_high=VDD)
    if averaged.size != 1:
        sys.exit(f"demo: {averaged.size} flat tops in the trace, one expected")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(len(SIGNALS), 1, sharex=True, figsize=(7, 9))
    for axis, name in zip(axes, SIGNALS):
        axis.plot(time_us, trace[name], linewidth=1)
        axis.set_ylabel(f"{name} (V)")
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title("10 pC event, typical corner, schematic")
    figure.tight_layout()
    figure.savefig(FOLDER / "demo.png", dpi=90)
    print(f"TAC amplitude for 10 pC, schematic, typical corner (plot in {FOLDER / 'demo.png'})")
    print(f"  deck measurement       {float(match[1]):.4f} V")
    print(f"  flat-top averaging     {averaged[0]:.4f} V")


if __name__ == "__main__":
    main()
