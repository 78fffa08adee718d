#!/usr/bin/env python3
# IWAKE crossing runs

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "benches/crossings/crossings.toml"
OUT = ROOT / "build" / "crossings"
BENCHES = ("clkbuf", "fbb", "clamp", "discharge", "detector", "leakage")
CORNERS = ("x_ss_cold_nominal", "x_ff_hot_low_supply", "x_ss_cold_passives_high", "x_ff_hot_passives_low")
JOBS = 2
FIGURE_LINE = re.compile(r"^(\w+) (\S+)(?: [^:]*)?: (.*)$")
ROW_LINE = re.compile(r"^row (\w+), (.*)$")


def run(bench, corner):
    """One bench at one crossing corner, with its figures and the verdict of every row that it feeds."""
    folder = OUT / f"{bench}_{corner}"
    arguments = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
                 "--out", str(folder.relative_to(ROOT))]
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    figures, rows = "", []
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == bench and not figures:
            figures = match.group(3)
        match = ROW_LINE.match(line)
        if match:
            rows.append(f"{match.group(1)}: {match.group(2).split(' at ')[0]}")
    if not figures:
        figures = f"failed (exit {result.returncode}): {(result.stderr or result.stdout).strip().splitlines()[-1:]}"
    print(f"crossings: {bench} at {corner} done", flush=True)
    return bench, corner, figures, rows


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    print(f"crossings: {len(jobs)} runs, {JOBS} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    failed = 0
    with open(OUT / "crossings.md", "w") as table:
        table.write("| Bench | Corner | Figures | Rows |\n|---|---|---|---|\n")
        for bench, corner, figures, rows in results:
            failed += figures.startswith("failed") or any("missed" in row or "not measured" in row for row in rows)
            table.write(f"| {bench} | {corner} | {figures} | {'; '.join(rows) or 'none'} |\n")
    print(f"crossings: table written to {OUT / 'crossings.md'}, {failed} runs with a failure or a missed row", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
