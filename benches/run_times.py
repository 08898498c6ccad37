#!/usr/bin/env python3
"""Run time of each bench at each corner, from the logs of the last `signoff run`.

For every run folder build/signoff/NAME/spec/BENCH/CORNER/ it takes the time from the deck that signoff
wrote (run.sp) to the last log written there (run.log, post.log or command.log), in minutes. The runs
share the machine's cores, so a time is wall time under that load, not the time of a run alone.
Usage: python3 benches/run_times.py [build/signoff/lierz]
"""
import os
import sys
from pathlib import Path


def main(argv):
    root = Path(argv[0] if argv else "build/signoff/lierz") / "spec"
    if not root.is_dir():
        sys.exit(f"run_times.py: {root} is missing: run signoff first")
    table, corners = {}, []
    for folder in sorted(p for p in root.glob("*/*") if p.is_dir()):
        bench, corner = folder.parent.name, folder.name
        start = [folder / name for name in ("run.sp", "command.log.cmd", "run.log.cmd") if (folder / name).exists()]
        logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).exists()]
        if not start or not logs:
            continue
        minutes = (max(os.path.getmtime(p) for p in logs) - min(os.path.getmtime(p) for p in start)) / 60
        table.setdefault(bench, {})[corner] = minutes
        corners += [corner] if corner not in corners else []
    print("| bench | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for bench, row in table.items():
        print(f"| {bench} | " + " | ".join(f"{row[c]:.1f}" if c in row else "" for c in corners) + " |")


if __name__ == "__main__":
    main(sys.argv[1:])
