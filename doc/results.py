# IWAKE datasheet results table
#
# Writes doc/results.rst, which doc/datasheet.rst includes, from the sign-off runs'
# reports: build/signoff/NAME/report.json and build/signoff/NAME/spec/values.csv,
# with each row's condition and limit from the configurations in signoff/.

import argparse
import csv
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import iwake_model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIGS = ("iwake", "iwake_pump")
HEADROOM_VIN_V = (0.35, 0.38, 0.40, 0.45, 0.50)
# The model bench's run folders, one for each corner
MODEL_RUNS = ROOT / "build" / "signoff" / "iwake" / "spec" / "model"

# Where each bench's figure comes from: the whole macro or the pump core with the
# core extracted (E), a block's schematic alone (S), or the model (M).
SOURCES = {"startup": "E", "fbb": "E", "leakage": "E", "detector": "S", "model": "M"}


class ResultsError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of a configuration and the files that it includes, in order."""
    path = ROOT / "signoff" / f"{config}.toml"
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"cannot read {path}: {error}") from None
    rows = []
    for include in [data.get("include", [])] if isinstance(data.get("include"), str) else data.get("include", []):
        try:
            rows += tomllib.loads((ROOT / include).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ResultsError(f"cannot read {include}: {error}") from None
    return rows + data.get("spec", [])


def values_of(path):
    """{row: {corner: [values]}} from a run's values.csv."""
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise ResultsError(f"cannot read {path}; run signoff first") from None
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise ResultsError(f"{path} does not begin with the columns row, where, value, unit, netlist")
    found = {}
    for fields in reader:
        if len(fields) != len(header):
            raise ResultsError(f"{path}: unreadable line {','.join(fields)!r}")
        entry = dict(zip(header, fields))
        corner = entry["where"].split()[0] if entry["where"] else ""
        if corner not in CORNERS:
            raise ResultsError(f"{path}: unknown corner in {entry['where']!r}")
        try:
            value = float(entry["value"])
        except ValueError:
            raise ResultsError(f"{path}: unreadable value {entry['value']!r} of row {entry['row']}") from None
        found.setdefault(entry["row"], {}).setdefault(corner, []).append(value)
    return found


def run_values(folder, row):
    """{corner: [value]} read from each run's printed figures, for a row that values.csv leaves out.

    signoff leaves a row out of values.csv when one of its runs gave no value; the
    runs that did still printed theirs, and a run that printed nan gives nan.
    """
    bench, _, name = row["figure"].partition(".")
    where = "".join(f"_{key}_{value}" for key, value in sorted(row.get("at", {}).items()))
    found = {}
    for corner in row.get("corners", CORNERS):
        run = folder / "spec" / bench / f"{corner}{where}"
        for log in ("post.log", "command.log", "run.log"):
            path = run / log
            if not path.is_file():
                continue
            for line in path.read_text(errors="replace").splitlines():
                words = line.split()
                if len(words) == 3 and words[0] == name and words[1] == "=":
                    try:
                        found[corner] = [float(words[2])]
                    except ValueError:
                        raise ResultsError(f"{path}: unreadable figure {line!r}") from None
    return found


def report_of(path):
    """The run's verdict and {row: item} of its spec check."""
    try:
        report = json.loads(path.read_text())
    except OSError:
        raise ResultsError(f"cannot read {path}; run signoff first") from None
    except json.JSONDecodeError:
        raise ResultsError(f"{path} is not JSON") from None
    try:
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        return report["verdict"], items
    except (KeyError, TypeError):
        raise ResultsError(f"{path} has no spec check with items") from None


def worst(row, values):
    """The value furthest on the failing side of the row's limit."""
    if not values:
        return None
    if "min" in row and "max" not in row:
        return min(values)
    if "max" in row and "min" not in row:
        return max(values)
    low, high = min(values), max(values)
    return low if row["min"] - low > high - row["max"] else high


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}" if row["min"] != row["max"] else f"{row['min']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def shown(values):
    if not values:
        return "-"
    if len(values) == 1:
        return f"{values[0]:.4g}" if math.isfinite(values[0]) else "none"
    return f"{min(values):.4g} to {max(values):.4g} ({len(values)} samples)"


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def status(row, item, values):
    """met, missed (open in signoff/pending) or missed, from the run's item, or from the limit for a stretch row."""
    if row.get("stretch"):
        every = [value for corner in values.values() for value in corner]
        if not every:
            return "stretch, not measured"
        return "stretch, met" if all(meets(row, value) for value in every) else "stretch, missed"
    if item is None:
        raise ResultsError(f"row {row['name']} has no item in the run's report")
    if item["status"] == "pass":
        return "met"
    return "missed, open in signoff/pending" if item.get("pending") else f"missed ({item['status']})"


def table(config):
    rows = rows_of(config)
    folder = ROOT / "build" / "signoff" / config
    verdict, items = report_of(folder / "report.json")
    values = values_of(folder / "spec" / "values.csv")
    lines = []
    for row in rows:
        found = values.get(row["name"]) or run_values(folder, row)
        every = [value for corner in found.values() for value in corner if math.isfinite(value)]
        bench = row["figure"].split(".")[0]
        least = worst(row, every)
        source = SOURCES.get(bench)
        if source is None:
            raise ResultsError(f"row {row['name']} reads bench {bench}, whose source is not known")
        cells = [row["name"], row.get("about", ""), limit_text(row)]
        cells += [shown(found.get(corner, [])) for corner in CORNERS]
        unmeasured = any(not math.isfinite(value) for corner in found.values() for value in corner)
        cells += ["none" if unmeasured else "-" if least is None else f"{least:.4g}", source, status(row, items.get(row["name"]), found)]
        lines.append(cells)
    return verdict, lines


STAMP = ROOT / "build" / "signoff" / "commit.txt"


def commit():
    """The commit checked out now. Changes to the documents alone, which no run reads, are not counted."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc", ":!README.md"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return head + (" with uncommitted changes" if dirty else "")


def stamp():
    """Record the commit that the coming sign-off runs simulate."""
    STAMP.parent.mkdir(parents=True, exist_ok=True)
    STAMP.write_text(commit() + "\n")
    print(f"sign-off runs of {run_commit()}")


def run_commit():
    """The commit that make test recorded before its sign-off runs."""
    try:
        return STAMP.read_text().strip()
    except OSError:
        raise ResultsError(f"cannot read {STAMP}; make test records it before its sign-off runs") from None


def comparison(folder=MODEL_RUNS):
    """The model bench's whole-macro runs against the model, at each corner."""
    lines = []
    for corner in CORNERS:
        path = folder / corner / "model_parameters.json"
        try:
            runs = json.loads(path.read_text())["macro"]
        except OSError:
            raise ResultsError(f"cannot read {path}; run signoff first") from None
        except (json.JSONDecodeError, KeyError, TypeError):
            raise ResultsError(f"{path} holds no whole-macro runs") from None
        for run in runs:
            try:
                lines.append([corner, f"{run['vin_v']:.2f}", f"{run['vout_v']:.4f}", f"{run['model_v']:.4f}",
                              f"{1e3 * (run['model_v'] - run['vout_v']):+.1f}", f"{run['ripple_mv']:.1f}", f"{run['model_ripple_mv']:.1f}"])
            except (KeyError, TypeError, ValueError):
                raise ResultsError(f"{path}: a whole-macro run lacks a figure") from None
    return lines


def model_corners(folder=MODEL_RUNS):
    """{corner: (model, parameters)} from the model bench's run at each corner."""
    try:
        return {corner: iwake_model.load(folder / corner / "model_parameters.json") for corner in CORNERS}
    except iwake_model.TableError as error:
        raise ResultsError(str(error)) from None


def headroom(folder=MODEL_RUNS):
    """The largest constant load in uA with which a start-up reaches VOUT 0.75 V, by the model."""
    try:
        return [[corner] + [f"{macro.start_load_ua(vin, 0.75):.2f}" for vin in HEADROOM_VIN_V]
                for corner, (macro, _) in model_corners(folder).items()]
    except iwake_model.TableError as error:
        raise ResultsError(str(error)) from None


def rst_table(title, header, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return text + [""]


def write(out, run_name):
    header = ["Row", "Condition", "Limit", "tt", "ss_cold", "ff_hot", "Worst", "Source", "Status"]
    text = [f".. Generated by doc/results.py from the reports of {run_name} in build/signoff, run at {run_commit()}; do not edit.", ""]
    for config in CONFIGS:
        verdict, lines = table(config)
        text += rst_table(f"signoff run signoff/{config}.toml, at {run_commit()}: SIGNOFF {verdict}", header, lines)
    text += rst_table(f"The model against the whole macro at 1 uA (model bench of signoff run signoff/iwake.toml, at {run_commit()})",
                      ["Corner", "VIN (V)", "VOUT, E (V)", "VOUT, M (V)", "M less E (mV)", "ripple, E (mV)", "ripple, M (mV)"],
                      comparison())
    text += rst_table(f"Largest constant load with which a start-up from 0 V reaches VOUT 0.75 V, in uA, by the model (model bench of signoff run signoff/iwake.toml, at {run_commit()})",
                      ["Corner"] + [f"VIN {vin:.2f} V" for vin in HEADROOM_VIN_V], headroom())
    out.write_text("\n".join(text))
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's results table from the last sign-off runs.")
    parser.add_argument("--out", default="doc/results.rst")
    parser.add_argument("--run-name", default="signoff run signoff/iwake.toml and signoff/iwake_pump.toml")
    parser.add_argument("--stamp", action="store_true", help="only record the commit checked out, before the sign-off runs")
    args = parser.parse_args()
    if args.stamp:
        stamp()
        return 0
    try:
        write(ROOT / args.out, args.run_name)
    except ResultsError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
