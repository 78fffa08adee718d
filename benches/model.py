# IWAKE model bench

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import iwake_model  # noqa: E402
import startup_figures  # noqa: E402
from measure import MeasureError, column, read_table  # noqa: E402

# The pump is held at these multiples of VIN. The points crowd near the open-circuit
# level, where the current falls steeply and where the balance lies at 1 uA. The
# lowest point is 0.1 VIN, not 0 V, because ngspice stalls on the clock buffer's
# output at ss_cold and VIN 0.5 V with VOUT held at exactly 0 V.
TABLE_VIN_V = (0.35, 0.40, 0.45, 0.50)
RATIOS = (0.1, 0.4, 1.2, 2.0, 2.6, 2.9, 3.1, 3.3, 3.5, 3.7, 3.9)
STEP_US = 25
WINDOW_US = 5

# VIN 0.38 V is absent from the pump table.
MACRO_VIN_V = (0.35, 0.38, 0.50)
# A whole-macro run that still moves by more than SETTLED_MV between its last two
# 10 us windows is run again, once, with the longer settling time.
SETTLE_US = (150, 450)
SETTLED_MV = 2.0
# The pump rows and the whole-macro runs are independent, so up to three ngspice
# runs go at once, each on one thread (.spiceinit), which keeps the slow corner's
# bench within the other benches' time.
JOBS = 3
LOAD_UA = 1.0
COUT_PF = 20.0

SWEEP_TOP_V = 2.0
RAMP_US = 2000

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

DRIVE = """vsupply supply 0 {vdd}
rharvest supply vin 200
vclock clocksource 0 pulse(0 {vdd} 0 10n 10n 240n 500n)
rclock clocksource clk 1k
venable enablesource 0 {vdd}
renable enablesource en 1k
"""


class BenchError(Exception):
    pass


def environment(name):
    try:
        return os.environ[name]
    except KeyError:
        raise BenchError(f"{name} is not set; run this bench through signoff") from None


def top_cell(keep_output_blocks=True):
    """The macro's top level from spice/iwake.spice, without its includes, optionally without the output blocks."""
    lines = []
    for line in (ROOT / "spice" / "iwake.spice").read_text().splitlines():
        if line.lower().startswith(".include"):
            continue
        words = line.split()
        if not keep_output_blocks and words and words[-1] in ("iwake_clamp", "iwake_discharge", "iwake_ready"):
            continue
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if not keep_output_blocks:
        text = text.replace(".subckt iwake VIN VSS CLK EN VOUT READY", ".subckt iwake_source VIN VSS CLK EN VOUT")
        text = text.replace(".ends iwake", ".ends iwake_source")
        if ".subckt iwake_source" not in text:
            raise BenchError("spice/iwake.spice no longer begins its top level as this bench expects")
    return text


def startup_lines(names):
    """Lines of the start-up bench whose first word is one of names."""
    found = [line for line in (ROOT / "benches" / "startup.sp").read_text().splitlines() if line.split()[:1] and line.split()[0] in names]
    if len(found) != len(names):
        raise BenchError(f"benches/startup.sp lacks one of {', '.join(names)}")
    return "\n".join(found) + "\n"


def deck(title, body, vdd=None):
    parts = [f"* {title}", f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}", body]
    if vdd is not None:
        parts.append(f".param vdd={vdd}")
    parts.append(".end")
    return "\n".join(parts) + "\n"


def simulate(name, text):
    """Run one deck in the run folder and return its output."""
    folder = Path(environment("SIGNOFF_DIR"))
    (folder / f"{name}.sp").write_text(text)
    print(f"running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{name} failed in ngspice; see {name}.log")
    return result.stdout


def tagged(output, tag, count, name):
    rows = []
    for line in output.splitlines():
        words = line.split()
        if words[:1] == [tag]:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise BenchError(f"{name}: unreadable line: {line}") from None
    if len(rows) != count:
        raise BenchError(f"{name}: {len(rows)} {tag} lines where {count} were expected")
    return rows


def pump_row(vin_v):
    """Current into VOUT held at each multiple of VIN, climbing as a start-up does.

    VOUT keeps the 20 pF of the load and is held through an inductor, so that its
    mean sits exactly at the held level while it ripples as it does in use. Held
    stiffly, the pump gave about half its current near the open-circuit level at
    ff_hot, where the ripple reaches 65 mV. The run starts from its operating point,
    with no stage node preset: preset to VIN, the stages gave 1.02 uA at 0.1 VIN at
    ss_cold, where a start-up from 0 V finds about 0.59 uA.
    """
    times, levels = [0.0], [RATIOS[0] * vin_v]
    for index, ratio in enumerate(RATIOS):
        start = index * STEP_US
        if index:
            times.append(start + 0.1)
            levels.append(ratio * vin_v)
        times.append(start + STEP_US)
        levels.append(ratio * vin_v)
    steps = " ".join(f"{time:g}u {level:.4f}" for time, level in zip(times, levels))
    body = top_cell(keep_output_blocks=False) + DRIVE + f"""vhold held 0 pwl({steps})
lhold held vout 10m
rhold held vout 50k
cout vout 0 {COUT_PF}p
xsource vin 0 clk en vout iwake_source
.control
save i(vhold) v(vout)
tran 2n {len(RATIOS) * STEP_US}u 0 5n
let point = 0
while point < {len(RATIOS)}
  let stop = (point + 1) * {STEP_US}u
  let start = stop - {WINDOW_US}u
  let before = start - {WINDOW_US}u
  meas tran late avg i(vhold) from=$&start to=$&stop
  meas tran early avg i(vhold) from=$&before to=$&start
  meas tran level avg v(vout) from=$&start to=$&stop
  meas tran lowest min v(vout) from=$&start to=$&stop
  meas tran highest max v(vout) from=$&start to=$&stop
  echo "pump_point $&point $&late $&early $&level $&lowest $&highest"
  let point = point + 1
end
.endc
"""
    name = f"pump_{vin_v * 100:.0f}"
    rows = np.array(tagged(simulate(name, deck(f"IWAKE pump held at VIN {vin_v} V", body, vdd=vin_v)), "pump_point", len(RATIOS), name))
    held = np.array(RATIOS) * vin_v
    if np.max(np.abs(rows[:, 3] - held)) > 0.002:
        raise BenchError(f"{name}: the mean VOUT strays more than 2 mV from its held level")
    return rows[:, 1] * 1e6, rows[:, 2] * 1e6, (rows[:, 5] - rows[:, 4]) * 1e3


def sweep(name, title, body):
    """A DC sweep of VOUT from 0 to the top, as current drawn from VOUT in uA."""
    text = deck(title, body + f"""vsweep vout 0 0
.control
set wr_vecnames
set wr_singlescale
dc vsweep 0 {SWEEP_TOP_V} 0.01
let drawn = -i(vsweep)
wrdata {name}.txt drawn
.endc
""")
    simulate(name, text)
    table = read_table(Path(environment("SIGNOFF_DIR")) / f"{name}.txt")
    return column(table, "v-sweep"), column(table, "drawn") * 1e6


def ramp(name, title, body):
    """Current drawn from VOUT on a slow ramp from 0 V, the way a start-up raises it."""
    text = deck(title, body + f"""vsweep vout 0 pwl(0 0 {RAMP_US}u {SWEEP_TOP_V})
.control
set wr_vecnames
set wr_singlescale
save v(vout) i(vsweep)
tran 1u {RAMP_US}u 0 1u
linearize v(vout) i(vsweep)
let drawn = -i(vsweep)
wrdata {name}.txt v(vout) drawn
.endc
""")
    simulate(name, text)
    table = read_table(Path(environment("SIGNOFF_DIR")) / f"{name}.txt")
    vout = column(table, "v(vout)")
    current = column(table, "drawn") * 1e6
    grid = np.round(np.arange(0.0, SWEEP_TOP_V + 1e-9, 0.01), 4)
    return grid, np.interp(grid, vout, current)


def blocks():
    """Output blocks' currents from VOUT, and the bench's load sink."""
    found = {}
    vout, current = sweep("clamp", "IWAKE clamp I-V", "xclamp vout 0 iwake_clamp\n")
    found["clamp"] = {"vout_v": vout.tolist(), "current_ua": current.tolist()}

    # READY is loaded as in the start-up bench, and the detector follows its rising branch
    body = "xready vout 0 ready iwake_ready\n" + startup_lines(["xmloadp", "xmloadn"])
    vout, current = ramp("ready", "IWAKE READY detector current", body)
    found["ready"] = {"vout_v": vout.tolist(), "current_ua": current.tolist()}

    # EN high, READY on VOUT, V2 at its share of the stages
    body = f"""venable en 0 {{vdd}}
vsupply vin 0 {{vdd}}
bv2 v2 0 v = vdd + 2 * (v(vout) - vdd) / 3
xdischarge vin 0 en vout v2 vout iwake_discharge
"""
    vout, current = sweep("discharge", "IWAKE discharge switch off", body)
    found["discharge"] = {"vout_v": vout.tolist(), "current_ua": current.tolist()}

    vout, current = sweep("sink", "start-up bench load sink", f".param iload={LOAD_UA}u\n" + startup_lines(["iref", "xmref", "xmsink"]))
    found["sink"] = {"vout_v": vout.tolist(), "current_ua": current.tolist()}
    return found


def macro_run(vin_v):
    """Whole-macro start-up at 1 uA, read as the start-up bench reads it.

    Near the slow corner's collapse the pump's net current is small and VOUT
    still climbs after 150 us, so an unsettled run is made again, longer.
    """
    lines = [line for line in (ROOT / "benches" / "startup.sp").read_text().splitlines()[1:]
             if not line.lower().startswith(".include") and line.strip().lower() != ".end"]
    settling = [index for index, line in enumerate(lines) if line.split()[:1] == [".param"] and line.split()[1].startswith("tsettle=")]
    if len(settling) != 1:
        raise BenchError("benches/startup.sp no longer sets tsettle on one .param line")
    name = f"macro_{vin_v * 100:.0f}"
    writes = [index for index, line in enumerate(lines) if line.split()[:2] == ["wrdata", "startup.txt"]]
    if len(writes) != 1:
        raise BenchError("benches/startup.sp no longer writes startup.txt on one wrdata line")
    lines[writes[0]] = lines[writes[0]].replace("startup.txt", f"{name}.txt", 1)
    for settle_us in SETTLE_US:
        lines[settling[0]] = f".param tsettle={settle_us}u"
        body = top_cell() + "\n".join(lines) + f"\n.param iload={LOAD_UA}u\n"
        simulate(name, deck(f"IWAKE start-up at VIN {vin_v} V, {settle_us} us", body, vdd=vin_v))
        found = startup_figures.figures(read_table(Path(environment("SIGNOFF_DIR")) / f"{name}.txt"))
        if found["settle_mv"] <= SETTLED_MV:
            break
    return {"vin_v": vin_v, "vout_v": found["vout_v"], "settle_mv": found["settle_mv"], "ripple_mv": found["ripple_mv"], "settle_us": settle_us}


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    (folder / ".spiceinit").write_text(SPICEINIT)
    corner = environment("SIGNOFF_CORNER")

    print(f"model bench at {corner}: output blocks", flush=True)
    parameters = {"corner": corner, "clock_mhz": iwake_model.CLOCK_MHZ, "cout_pf": COUT_PF}
    parameters.update(blocks())

    print("pump rows and whole macro at 1 uA", flush=True)
    with ThreadPoolExecutor(JOBS) as pool:
        macros = [pool.submit(macro_run, vin) for vin in MACRO_VIN_V]
        pumps = [pool.submit(pump_row, vin) for vin in TABLE_VIN_V]
    rows, ripples, settling = [], [], []
    for job in pumps:
        late, early, ripple = job.result()
        rows.append(late.tolist())
        ripples.append(ripple.tolist())
        moving = np.abs(late) > 0.2
        if np.any(moving):
            settling.append(float(np.max(np.abs(late - early)[moving] / np.abs(late[moving])) * 100))
    parameters["pump"] = {"vin_v": list(TABLE_VIN_V), "ratio": list(RATIOS), "current_ua": rows, "ripple_mv": ripples, "cout_pf": COUT_PF}

    macro = iwake_model.Macro.from_dict(parameters)
    sink = iwake_model.Curve.from_dict(parameters["sink"], "sink")

    runs = [job.result() for job in macros]
    for run in runs:
        run["model_v"] = macro.settle_v(run["vin_v"], sink)
        run["model_ripple_mv"] = macro.ripple_mv(run["vin_v"], sink, COUT_PF)
        print(f"VIN {run['vin_v']:g} V: model {run['model_v']:.4f} V, transistors {run['vout_v']:.4f} V", flush=True)
    parameters["macro"] = runs
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    figures = {
        "vout_err_mv": iwake_model.worst_error_mv([run["model_v"] for run in runs], [run["vout_v"] for run in runs]),
        "vout_v": macro.settle_v(0.35, LOAD_UA),
        "vout_0v50_v": macro.settle_v(0.50, LOAD_UA),
        "ripple_mv": macro.ripple_mv(0.35, LOAD_UA, COUT_PF),
        "clamp_1ua_v": iwake_model.clamp_voltage_v(macro.clamp, 1.0),
        "pump_settle_pct": max(settling) if settling else float("nan"),
        "macro_settle_mv": max(run["settle_mv"] for run in runs),
    }
    for run in runs:
        tag = f"{run['vin_v'] * 100:.0f}"
        figures[f"vout_{tag}_model_v"] = run["model_v"]
        figures[f"vout_{tag}_transistor_v"] = run["vout_v"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, iwake_model.TableError) as error:
        print(f"error: {error}")
        sys.exit(1)
