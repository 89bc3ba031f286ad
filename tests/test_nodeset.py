# ============================================================================
# test_nodeset.py  Reading of the operating points behind build/nodeset.spice
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from heiboost import nodeset  # noqa: E402

RAW = """Title: operating point
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(csp_out)\tvoltage
\t2\tv(xchan.vq_rep)\tvoltage
Values:
 0\t0.000000000000000e+00
\t1.904000000000000e+00
\t1.901000000000000e+00

 1\t1.000000000000000e-09
\t1.905000000000000e+00
\t1.902000000000000e+00
"""


def test_first_point_of_a_raw_file(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text(RAW)
    point = nodeset.read_raw(raw)
    assert point == {"time": 0.0, "v(csp_out)": 1.904, "v(xchan.vq_rep)": 1.901}


def test_truncated_raw_file_fails(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text(RAW.split("Values:")[0])
    with pytest.raises((StopIteration, ValueError, IndexError)):
        nodeset.read_raw(raw)


def test_nodes_held_by_the_fixture_are_left_out():
    held = nodeset.held_nodes()
    # the control lines that the fixture starts by .ic, on both lines of the card
    assert {"v(sat)", "v(xchan.tac_rst)", "v(pileup)", "v(xchan.pon)"} <= held
    assert "v(csp_out)" not in held


def test_bench_circuit_without_title_or_control(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench: a title that is not a card\nr1 a 0 1k\n.control\nrun\n.endc\n"
                    "c1 a 0 1p\n.end\n")
    body = nodeset.deck_body(deck)
    assert "title" not in body and ".control" not in body and "run" not in body
    assert "r1 a 0 1k" in body and "c1 a 0 1p" in body and ".end\n" not in body
