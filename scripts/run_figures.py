#!/usr/bin/env python3
# ============================================================================
# run_figures.py  Figures of each run under a signoff sim folder
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


def run_figures(log):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 scripts/run_figures.py",
        description="Lists the figures that each run.log under an --out folder of signoff sim printed.")
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--figures", help="names to list, with commas between them (default: all)")
    args = parser.parse_args(argv)

    logs = sorted(args.folder.glob("spec/*/*/run.log"))
    if not logs:
        print(f"run_figures: no run.log under {args.folder}/spec", file=sys.stderr)
        return 1

    wanted = args.figures.split(",") if args.figures else None
    for log in logs:
        figures = run_figures(log)
        names = wanted or list(figures)
        missing = [name for name in names if name not in figures]
        print(f"{log.parent.parent.name} {log.parent.name}")
        for name in names:
            if name in figures:
                values = " ".join(f"{value:.6g}" for value in figures[name])
                print(f"  {name:24s} {values}")
        if missing:
            print(f"  not printed: {' '.join(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
