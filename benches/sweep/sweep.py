#!/usr/bin/env python3
# IWAKE pump sizing sweep

import itertools
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "sweep"
CORNER = "ss_cold"
CLOCK_HZ = 2e6
UNIT_PF = 2e-3 * 22.4 * 22.4 * 0.89  # 1 pF unit at cap low

N_WIDTHS = [80, 160, 240, 360]
P_WIDTHS = [160, 320, 480]
CAP_UNITS = [8, 12, 16]
HELD_VOUT = [0.85, 0.6]
FINGER_WIDTH = 10.0
JOBS = 2
NOTE = (
    "Pump current into VOUT held at 0.85 V and 0.6 V at ss_cold, VIN 0.35 V, with the wells of every stage. "
    "Each pump has its own iwake_clkbuf, fed from a 2 MHz clock with 10 ns edges through 1 kohm, so the "
    "phase edges follow each size's load. Each figure is the mean over the last ten periods of a 200 us run, "
    "and drift_pct compares it with the ten periods 10 us earlier. top_plate_share is the phase step over "
    "the A2 step across one edge, less one. R_out and switch_share use the two held points, and a pump whose "
    "current rises with VOUT has no positive output resistance there (inf, share 1)."
)

SWITCH_LINE = re.compile(r"^(xm[np][ab][123]) (.*?) w=\S+ l=0\.35 nf=\S+ ad=\S+ as=\S+ pd=\S+ ps=\S+(.*)$")
CAP_LINE = re.compile(r"^(xc[ab][123] .* w=22\.4 l=22\.4) m=\d+(.*)$")
BOTTOM_LINE = re.compile(r"^(cbph[12] PH[12] VSS) \S+(.*)$")


def fingers(width):
    count = max(1, int(round(width / FINGER_WIDTH)))
    return count if count == 1 else count + count % 2


def geometry(width, count):
    """Drain and source areas and perimeters, source strips outside."""
    finger = width / count
    if count == 1:
        area = 0.29 * width
        perimeter = 2 * (width + 0.29)
        return area, area, perimeter, perimeter
    half = count // 2
    drain_area = half * 0.58 * finger
    drain_perimeter = half * 2 * (finger + 0.58)
    source_area = half * 0.58 * finger
    source_perimeter = (half - 1) * 2 * (finger + 0.58) + 4 * (finger + 0.29)
    return drain_area, source_area, drain_perimeter, source_perimeter


def device_text(width):
    count = fingers(width)
    ad, as_, pd, ps = geometry(width, count)
    return f"w={width:g} l=0.35 nf={count} ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}"


def well_parameters(n_width, p_width):
    """Island, n+ and p+ areas of one main stage, as the layout is planned."""
    n_count = fingers(n_width)
    p_count = fingers(p_width)
    n_length = n_count * 0.35 + (n_count - 1) * 0.58 + 0.58
    p_length = p_count * 0.35 + (p_count - 1) * 0.58 + 0.58
    n_finger = n_width / n_count
    p_finger = p_width / p_count
    island_x, island_y = 2 * n_length + 7, n_finger + 6
    nwell_x, nwell_y = 2 * p_length + 5, p_finger + 4
    n_drain, n_source, _, _ = geometry(n_width, n_count)
    p_drain, p_source, _, _ = geometry(p_width, p_count)
    return {
        "island_area": round(island_x * island_y, 1),
        "island_perimeter": round(2 * (island_x + island_y), 1),
        "nplus_area": round(n_drain, 2),
        "nplus_low_area": round(2 * n_source, 2),
        "pplus_area": round(p_drain, 2),
        "pplus_high_area": round(2 * p_source, 2),
        "nwell_area": round(nwell_x * nwell_y, 1),
        "nwell_perimeter": round(2 * (nwell_x + nwell_y), 1),
    }


def scaled_cell(text, n_width, p_width, cap_units, aux_units):
    """Copy a pump netlist with the main switches and capacitors resized."""
    lines = []
    for line in text.splitlines():
        match = SWITCH_LINE.match(line)
        if match:
            width = n_width if match.group(1).startswith("xmn") else p_width
            line = f"{match.group(1)} {match.group(2)} {device_text(width)}{match.group(3)}"
        match = CAP_LINE.match(line)
        if match:
            line = f"{match.group(1)} m={cap_units}{match.group(2)}"
        match = BOTTOM_LINE.match(line)
        if match:
            picofarads = 3 * cap_units + aux_units
            line = f"{match.group(1)} {7.5 * picofarads:.0f}f{match.group(2)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_point(name, n_width, p_width, cap_units):
    folder = OUT / "points" / name
    folder.mkdir(parents=True, exist_ok=True)
    for cell, aux_units in (("iwake_pump", 2), ("iwake_pump_ref", 0)):
        text = (ROOT / "spice" / f"{cell}.spice").read_text()
        scaled = scaled_cell(text, n_width, p_width, cap_units, aux_units)
        (folder / f"{cell}.spice").write_text(scaled)
    for cell in ("iwake_wells", "iwake_clkbuf"):
        text = (ROOT / "spice" / f"{cell}.spice").read_text()
        (folder / f"{cell}.spice").write_text(text)


def write_config():
    OUT.mkdir(parents=True, exist_ok=True)
    config = OUT / "sweep.toml"
    config.write_text(
        'include = "signoff/iwake.limits.toml"\n'
        'name = "pump_sweep_$point"\n\n'
        '[vars]\npoint = "p00"\n\n'
        '[library]\ncells = ["iwake_pump", "iwake_pump_ref", "iwake_wells", "iwake_clkbuf"]\n'
        'schematic = "build/sweep/points/$point/{cell}.spice"\n\n'
        '[[bench]]\nname = "point"\ndeck = "benches/sweep/hold.sp"\n\n'
        '[spice]\ninit = ["set num_threads=1"]\n'
    )
    return config


def run_point(config, name, vout, wells):
    arguments = ["signoff", "sim", str(config.relative_to(ROOT)), "point", "-j", "1",
                 "--corner", CORNER, "-D", f"point={name}",
                 "--out", str((OUT / "runs" / f"{name}_{vout:g}").relative_to(ROOT)),
                 "--at", f"vout={vout}"]
    for key, value in wells.items():
        arguments += ["--at", f"{key}={value}"]
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    figures = dict(re.findall(r"(\w+)=(-?[0-9.]+(?:e[-+]?\d+)?)", result.stdout))
    needed = ("i_fbb_ua", "i_ref_ua", "gain", "drift_pct", "top_plate_share")
    if result.returncode != 0 or any(key not in figures for key in needed):
        raise RuntimeError(f"point {name} at {vout} V failed:\n{result.stdout}\n{result.stderr}")
    return {key: float(figures[key]) for key in needed}


def main():
    points = list(itertools.product(CAP_UNITS, N_WIDTHS, P_WIDTHS))
    config = write_config()
    jobs = []
    for index, (cap_units, n_width, p_width) in enumerate(points):
        name = f"p{index:02d}"
        write_point(name, n_width, p_width, cap_units)
        wells = well_parameters(n_width, p_width)
        for vout in HELD_VOUT:
            jobs.append((name, vout, wells))
    print(f"sweep: {len(points)} sizes, {len(jobs)} runs at {CORNER}, {JOBS} at a time", flush=True)

    def work(job):
        figures = run_point(config, *job)
        print(f"  {job[0]} at {job[1]} V: {figures['i_fbb_ua']:.3f} uA, gain {figures['gain']:.3f}", flush=True)
        return figures

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(work, jobs))
    table = {}
    for job, figures in zip(jobs, results):
        table[(job[0], job[1])] = figures

    rows = []
    for index, (cap_units, n_width, p_width) in enumerate(points):
        name = f"p{index:02d}"
        high, low = table[(name, 0.85)], table[(name, 0.6)]
        capacitance = cap_units * UNIT_PF * 1e-12
        slope = (low["i_fbb_ua"] - high["i_fbb_ua"]) * 1e-6
        output_resistance = 0.25 / slope if slope > 0 else np.inf
        capacitor_resistance = 3 / (2 * CLOCK_HZ * capacitance)
        switch_share = 1 - capacitor_resistance / output_resistance
        drift = max(abs(high["drift_pct"]), abs(low["drift_pct"]))
        rows.append((cap_units, n_width, p_width, high["i_fbb_ua"], low["i_fbb_ua"], low["i_ref_ua"],
                     low["gain"], output_resistance / 1e3, switch_share, high["top_plate_share"], drift))

    header = ("C_units", "W_n_um", "W_p_um", "I_0v85_uA", "I_0v6_uA", "I_ref_0v6_uA",
              "gain_0v6", "R_out_kohm", "switch_share", "top_plate_share", "drift_pct")
    data = np.array(rows, dtype=float)
    OUT.mkdir(parents=True, exist_ok=True)
    np.savetxt(OUT / "pump_sweep.csv", data, delimiter=",", header=",".join(header), comments="", fmt="%.4g")
    with open(OUT / "pump_sweep.md", "w") as table_file:
        table_file.write(NOTE + "\n\n")
        table_file.write("| " + " | ".join(header) + " |\n")
        table_file.write("|" + "---|" * len(header) + "\n")
        for row in rows:
            table_file.write("| " + " | ".join(f"{value:.4g}" for value in row) + " |\n")
    print(f"sweep: table written to {OUT / 'pump_sweep.md'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
