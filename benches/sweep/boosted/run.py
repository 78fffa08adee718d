#!/usr/bin/env python3
# IWAKE boosted driver probes

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent
# well areas of the pump drawn at 24 units with 240 um NMOS (layout/iwake_pump.py)
DRAWN_WELLS = {(24, 240.0): "island_area=898.4 island_perimeter=136.5 nplus_area=69.6 nplus_low_area=139.2"}
BENCHES = {"drive_nmos": "drive_nmos.sp", "drive_pmos": "drive_pmos.sp", "point": "point.sp",
           "rail_vin": "rail_vin.sp", "rail_boosted": "rail_boosted.sp", "doubler": "doubler.sp",
           "doubler_vin": "doubler_vin.sp", "start_rail": "start_rail.sp", "chain": "chain.sp"}


def scaled_pump(text, units, nmos_width):
    """The landed pump netlist with its flying capacitors and main NMOS scaled."""
    text = re.sub(r"m=16 \$ sixteen 1 pF units", f"m={units} $ {units} units", text)
    scale = nmos_width / 160.0

    def widen(match):
        fields = {key: float(value) for key, value in re.findall(r"(w|ad|as|pd|ps)=([0-9.]+)", match.group(0))}
        return (f"w={fields['w'] * scale:g} l=0.35 nf=16 ad={fields['ad'] * scale:g} as={fields['as'] * scale:g} "
                f"pd={fields['pd'] * scale:g} ps={fields['ps'] * scale:g}")

    lines = []
    for line in text.splitlines():
        if re.match(r"xmn[ab][123] ", line):
            line = re.sub(r"w=160 l=0.35 nf=16 ad=\S+ as=\S+ pd=\S+ ps=\S+", widen, line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_folder(folder, units, nmos_width):
    folder.mkdir(parents=True, exist_ok=True)
    pump = scaled_pump((ROOT / "spice/iwake_pump.spice").read_text(), units, nmos_width)
    if pump.count(f"m={units} ") != 6:
        raise RuntimeError("the pump netlist no longer has six 16-unit capacitors to scale")
    (folder / "iwake_pump.spice").write_text(pump)
    if (units, nmos_width) not in DRAWN_WELLS:
        raise RuntimeError(f"no drawn well areas for {units} units and {nmos_width:g} um")
    wells = (ROOT / "spice/iwake_wells.spice").read_text()
    landed = "island_area=633.5 island_perimeter=106.8 nplus_area=46.4 nplus_low_area=92.8"
    if landed not in wells:
        raise RuntimeError("the well netlist no longer has the landed 16-unit areas to replace")
    (folder / "iwake_wells.spice").write_text(wells.replace(landed, DRAWN_WELLS[(units, nmos_width)]))
    shutil.copy(HERE / "iwake_clkbuf.spice", folder / "iwake_clkbuf.spice")
    relative = folder.resolve().relative_to(ROOT)
    deck_folder = HERE.relative_to(ROOT)
    config = folder / "boosted.toml"
    config.write_text(
        'include = "signoff/iwake.limits.toml"\nname = "boosted"\n\n'
        '[library]\ncells = ["iwake_clkbuf", "iwake_pump", "iwake_wells"]\n'
        f'schematic = "{relative}/{{cell}}.spice"\n\n'
        '[spice]\ninit = ["set num_threads=1"]\n'
        + "".join(f'\n[[bench]]\nname = "{name}"\ndeck = "{deck_folder}/{deck}"\n' for name, deck in BENCHES.items())
    )
    return config


def main():
    parser = argparse.ArgumentParser(description="Run the boosted driver probes on a scaled copy of the pump.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--at", action="append", default=[], help="NAME=VALUES, as for signoff sim")
    parser.add_argument("--units", type=int, default=24)
    parser.add_argument("--nmos-width", type=float, default=240.0)
    parser.add_argument("-j", "--cores", default="1")
    options = parser.parse_args()

    folder = ROOT / "build/boosted"
    print(f"boosted: pump of {options.units} units with {options.nmos_width:g} um NMOS in {folder}", flush=True)
    config = write_folder(folder, options.units, options.nmos_width)
    arguments = ["signoff", "sim", str(config.relative_to(ROOT)), options.bench, "--corner", options.corner,
                 "-j", options.cores, "--out", str((folder / f"run_{options.bench}").relative_to(ROOT))]
    for item in options.at:
        arguments += ["--at", item]
    return subprocess.run(arguments, cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
