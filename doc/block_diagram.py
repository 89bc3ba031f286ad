# ============================================================================
# block_diagram.py  Signal-flow diagram of the channel for the README
# ============================================================================
"""Draws doc/block_diagram.png (make block-diagram)."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyArrowPatch, FancyBboxPatch  # noqa: E402


OUTPUT = Path(__file__).resolve().parent / "block_diagram.png"

# name: (x, y, width, height, label)
BLOCKS = {
    "detector":   (0.2, 2.9, 1.5, 1.0, "detector\n4 pF, 50 ohm"),
    "csp":        (2.6, 2.6, 2.2, 1.6, "CSP\nC_F = 1 pF\nPMOS feedback resistor"),
    "comparator": (5.8, 4.8, 2.0, 1.0, "comparator\ntrip and release"),
    "ctrl":       (8.8, 4.8, 2.2, 1.0, "ctrl\nphases, one-shots"),
    "sinks":      (2.6, 0.5, 2.2, 1.1, "twin sinks\n2 uA each"),
    "baseline":   (5.8, 2.7, 2.0, 1.4, "baseline memory\nC_LPF = C_F\nS_H, S_T"),
    "tac":        (8.8, 2.5, 2.2, 1.8, "TAC\nC_TAC = 10 pF\nreset switch"),
    "selftest":   (0.2, 4.8, 2.0, 1.2, "self-test\nsequencer, shifters,\nTEST driver"),
}

# orthogonal routes: points, label, index of the segment that carries the label
ROUTES = [
    ([(1.7, 3.4), (2.6, 3.4)], "IN", 0),
    ([(4.8, 3.4), (5.8, 3.4)], "CSP_OUT", 0),
    ([(5.3, 3.4), (5.3, 5.3), (5.8, 5.3)], "", 0),
    ([(7.8, 5.3), (8.8, 5.3)], "SAT", 0),
    ([(6.8, 5.8), (6.8, 6.4), (1.2, 6.4), (1.2, 6.0)], "SAT", 1),
    ([(1.2, 4.8), (1.2, 4.5), (3.2, 4.5), (3.2, 4.2)], "TEST, C_TEST", 1),
    ([(9.2, 4.8), (9.2, 4.5), (6.8, 4.5), (6.8, 4.1)], "HOLD, XFER", 1),
    ([(10.4, 4.8), (10.4, 4.3)], "TAC_RST", 0),
    ([(9.9, 4.8), (9.9, 4.6), (11.6, 4.6), (11.6, 1.05), (4.8, 1.05)], "RST", 3),
    ([(3.7, 1.6), (3.7, 2.6)], "input sink", 0),
    ([(4.3, 1.6), (4.3, 2.0), (9.9, 2.0), (9.9, 2.5)], "TAC sink into SUM", 1),
    ([(7.8, 3.4), (8.8, 3.4)], "C_LPF (V1 - V0)", 0),
    ([(11.0, 3.4), (12.3, 3.4)], "TAC_OUT", 0),
    ([(11.0, 5.3), (12.3, 5.3)], "FT_VALID, PILEUP", 0),
]


def main():
    figure, axis = plt.subplots(figsize=(10, 5.4), facecolor="white")
    axis.set_facecolor("white")
    for name, (x, y, width, height, label) in BLOCKS.items():
        colour = "#e8f0fb" if name != "selftest" else "#f3f3f3"
        axis.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.05",
                                      facecolor=colour, edgecolor="#2b4a7a", linewidth=1.2))
        axis.text(x + width / 2, y + height / 2, label, ha="center", va="center", fontsize=8.5)

    for points, label, segment in ROUTES:
        xs, ys = zip(*points)
        axis.plot(xs[:-1], ys[:-1], color="#333333", linewidth=1.0)
        axis.add_patch(FancyArrowPatch(points[-2], points[-1], arrowstyle="-|>", mutation_scale=11,
                                       color="#333333", linewidth=1.0, shrinkA=0, shrinkB=0))
        (x0, y0), (x1, y1) = points[segment], points[segment + 1]
        if label:
            if y0 == y1:
                axis.text((x0 + x1) / 2, y0 + 0.08, label, ha="center", va="bottom", fontsize=7)
            else:
                axis.text(x0 + 0.08, (y0 + y1) / 2, label, ha="left", va="center", fontsize=7)

    axis.text(0.2, 0.05, "IBIAS = 10 uA feeds every block through the bias block (not drawn).",
              fontsize=7, color="#555555")
    axis.set_xlim(0, 12.6)
    axis.set_ylim(0, 6.7)
    axis.axis("off")
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=90, facecolor="white")


if __name__ == "__main__":
    main()
