#!/usr/bin/env python3
# IWAKE clock path comparison

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ("iwake_clkbuf", "iwake_pump", "iwake_wells")
FIGURES = ("i_out_ua", "drift_pct", "iin_ua", "iclk_ua", "ien_ua",
           "ph1_fall_ns", "ph1_rise_ns", "ph2_fall_ns", "ph2_rise_ns")
OFF_FIGURES = ("iin_off_ua", "iclk_off_ua")


def write_config(folder):
    """A configuration that simulates the cells of one candidate folder."""
    config = folder / "clock.toml"
    relative = folder.resolve().relative_to(ROOT)
    config.write_text(
        'include = "signoff/iwake.limits.toml"\n'
        'name = "clock_point"\n\n'
        f'[library]\ncells = {list(CELLS)!r}\n'.replace("'", '"')
        + f'schematic = "{relative}/{{cell}}.spice"\n\n'
        '[spice]\ninit = ["set num_threads=1"]\n\n'
        '[[bench]]\nname = "point"\ndeck = "benches/sweep/clock.sp"\n\n'
        '[[bench]]\nname = "off"\ndeck = "benches/sweep/clock_off.sp"\n'
    )
    return config


def run_point(config, folder, bench, corner, names, vout=None):
    arguments = ["signoff", "sim", str(config.resolve().relative_to(ROOT)), bench, "-j", "1",
                 "--corner", corner, "--out", str((folder / f"run_{bench}_{corner}").resolve().relative_to(ROOT))]
    if vout is not None:
        arguments += ["--at", f"vout={vout}"]
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    figures = dict(re.findall(r"(\w+)=(-?[0-9.]+(?:e[-+]?\d+)?)", result.stdout))
    missing = [name for name in names if name not in figures]
    if result.returncode != 0 or missing:
        raise RuntimeError(f"{folder.name} at {corner} failed, missing {missing}:\n{result.stdout}\n{result.stderr}")
    return {name: float(figures[name]) for name in names}


def main():
    parser = argparse.ArgumentParser(description="ss_cold current into 0.75 V, tt input current into 1.0 V, ff_hot input with EN low")
    parser.add_argument("folders", nargs="+", type=Path,
                        help="candidate folders under the project, each with " + ", ".join(CELLS))
    options = parser.parse_args()

    print("| candidate | ss_cold into 0.75 V (uA) | slowest ss_cold edge (ns) | tt into 1.0 V (uA) "
          "| tt VIN (uA) | tt CLK (uA) | tt EN (uA) | tt input in all (uA) "
          "| ff_hot EN low, VIN (uA) | ff_hot EN low, CLK (uA) |", flush=True)
    print("|---|---|---|---|---|---|---|---|---|---|", flush=True)
    failed = 0
    for folder in options.folders:
        missing = [cell for cell in CELLS if not (folder / f"{cell}.spice").is_file()]
        if missing:
            print(f"clock: {folder} lacks {missing}", file=sys.stderr)
            failed += 1
            continue
        config = write_config(folder)
        try:
            slow = run_point(config, folder, "point", "ss_cold", FIGURES, 0.75)
            typical = run_point(config, folder, "point", "tt", FIGURES, 1.0)
            off = run_point(config, folder, "off", "ff_hot", OFF_FIGURES)
        except RuntimeError as error:
            print(f"clock: {error}", file=sys.stderr)
            failed += 1
            continue
        edge = max(slow[name] for name in ("ph1_fall_ns", "ph1_rise_ns", "ph2_fall_ns", "ph2_rise_ns"))
        total = typical["iin_ua"] + typical["iclk_ua"] + typical["ien_ua"]
        print(f"| {folder.name} | {slow['i_out_ua']:.3f} | {edge:.0f} | {typical['i_out_ua']:.3f} "
              f"| {typical['iin_ua']:.2f} | {typical['iclk_ua']:.3f} | {typical['ien_ua']:.3f} | {total:.2f} "
              f"| {off['iin_off_ua']:.3f} | {off['iclk_off_ua']:.3f} |",
              flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
