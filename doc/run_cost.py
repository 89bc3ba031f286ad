# ============================================================================
# run_cost.py  Core-minutes per bench from a signoff run's folders
# ============================================================================
"""Prints the time of every simulation in a signoff run, summed per bench.

    python3 doc/run_cost.py build/signoff/heiboost [build/signoff/csp_core ...]

Each run of signoff leaves a folder with the deck it wrote (run.sp, or
run.log.cmd for a command bench) and the log that the simulator wrote while
it ran. The time of a run is taken from the first to the last write, so on a
machine that runs one simulation per core it is the run's CPU time. Runs of a
planted fault are counted under the fault's name.
"""

import sys
from collections import defaultdict
from pathlib import Path


def runs(folder):
    """(label, seconds) of every simulation under a run folder."""
    for log in sorted(Path(folder).rglob("run.log")):
        parts = log.relative_to(folder).parts
        if "spec" not in parts:
            continue
        bench = parts[parts.index("spec") + 1]
        label = f"fault {parts[parts.index('faults') + 1]}" if "faults" in parts else bench
        starts = [log.parent / name for name in ("run.sp", "run.log.cmd")]
        start = min(path.stat().st_mtime for path in starts if path.exists())
        yield label, log.stat().st_mtime - start


def main(folders):
    if not folders:
        sys.exit("usage: run_cost.py RUN_FOLDER ...")
    total = defaultdict(float)
    count = defaultdict(int)
    for folder in folders:
        if not Path(folder).is_dir():
            sys.exit(f"run_cost: no folder {folder}")
        for label, seconds in runs(folder):
            total[label] += seconds
            count[label] += 1
    if not total:
        sys.exit("run_cost: no simulation found")
    print("| Bench | Runs | Core-minutes |")
    print("|---|---|---|")
    for label in sorted(total, key=total.get, reverse=True):
        print(f"| {label} | {count[label]} | {total[label] / 60:.1f} |")
    print(f"| all | {sum(count.values())} | {sum(total.values()) / 60:.1f} |")


if __name__ == "__main__":
    main(sys.argv[1:])
