#!/usr/bin/env python3
"""JARRO sweep records"""

import csv
import glob
import hashlib
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib


class SweepError(Exception):
    pass


# Configuration

def read_config(path, seen=()):
    """Return the configuration at path with its includes merged in (lists add up)."""
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no such configuration")
    if path in seen:
        raise SweepError(f"{path}: included twice")
    try:
        with open(path, "rb") as handle:
            own = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SweepError(f"{path}: {error}")
    merged = {}
    included = own.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        merge(merged, read_config(name, seen + (path,)))
    merge(merged, own)
    return merged


def merge(into, extra):
    for key, value in extra.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            merge(into[key], value)
        else:
            into[key] = value


def own_corners(path):
    """Corners that the file at path adds itself, not those of its includes."""
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise SweepError(f"{path}: adds no [[corner]]")
    for corner in corners:
        if "name" not in corner or "temp" not in corner:
            raise SweepError(f"{path}: a [[corner]] lacks its name or temp")
    return corners


def cell_views(config):
    """Map each cell to 'schematic' or 'extracted layout', from the layout keys."""
    library = config.get("library", {})
    names = list(library.get("cells", []))
    names += [cell["name"] for cell in config.get("cell", []) if cell.get("name") not in names]
    views = {}
    for name in names:
        layout = library.get("layout", "")
        for cell in config.get("cell", []):
            if cell.get("name") == name and "layout" in cell:
                layout = cell["layout"]
        views[name] = "extracted layout" if layout else "schematic"
    if not views:
        raise SweepError("the configuration lists no cells")
    return views


def view_sentence(config):
    views = cell_views(config)
    drawn = [name for name, view in views.items() if view != "schematic"]
    if not drawn:
        return "Every cell is simulated from its schematic netlist, because no cell has a layout key."
    if len(drawn) == len(views):
        return "Every cell is simulated from its extracted layout."
    rest = [name for name in views if name not in drawn]
    return (f"{', '.join(drawn)} {'is' if len(drawn) == 1 else 'are'} simulated from the extracted layout, "
            f"and {', '.join(rest)} from the schematic netlists.")


def spec_rows(config):
    return {row["name"]: row for row in config.get("spec", []) if "name" in row}


# Circuit state

def config_files(path, seen=()):
    """The configuration at path and every file that it includes."""
    if not os.path.isfile(path) or path in seen:
        raise SweepError(f"{path}: no such configuration, or included twice")
    with open(path, "rb") as handle:
        included = tomllib.load(handle).get("include", [])
    found = [path]
    for name in [included] if isinstance(included, str) else included:
        found += config_files(name, seen + (path,))
    return found


def circuit_files(config_path):
    """Files whose change during a sweep would mix two circuits in one record."""
    config = read_config(config_path)
    patterns = config_files(config_path) + ["spice/*", "benches/*.spi", "build/spice/*.spice"]
    for bench in config.get("bench", []):
        patterns += [bench["deck"]] if bench.get("deck") else []
        patterns += [word for word in (bench.get("post", "") + " " + bench.get("command", "")).split()
                     if word.endswith((".py", ".sh", ".tcl"))]
    for cell in config.get("cell", []):
        patterns += [cell[key] for key in ("layout", "extracted") if cell.get(key)]
    return patterns


def fingerprints(patterns):
    found = {}
    for pattern in patterns:
        for path in sorted(glob.glob(pattern)):
            if os.path.isfile(path):
                with open(path, "rb") as handle:
                    found[path] = hashlib.sha256(handle.read()).hexdigest()
    return found


def git_words(*arguments):
    try:
        result = subprocess.run(["git", *arguments], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return result.stdout


def circuit_state(config_path, patterns=None):
    """What the sweep starts from: view, commit, uncommitted circuit files and fingerprints."""
    commit = git_words("rev-parse", "--short", "HEAD")
    status = git_words("status", "--porcelain", "--", "xschem", "spice", "benches", "layout", "signoff")
    return {"view": view_sentence(read_config(config_path)),
            "commit": commit.strip() if commit else "unknown",
            "changed": [line[3:] for line in (status or "").splitlines() if line.strip()],
            "files": fingerprints(circuit_files(config_path) if patterns is None else patterns)}


def read_state(path):
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no record of the circuit at the start of the sweep")
    try:
        with open(path) as handle:
            state = json.load(handle)
    except json.JSONDecodeError as error:
        raise SweepError(f"{path}: {error}")
    if not {"view", "commit", "changed", "files"} <= set(state):
        raise SweepError(f"{path}: incomplete record of the circuit")
    return state


def state_lines(state):
    words = f"commit {state['commit']}"
    if state["changed"]:
        words += " with uncommitted changes to " + ", ".join(state["changed"])
    return [f"Circuit: {words}, as found when the sweep started.", "", state["view"]]


def state_changes(state, patterns):
    """Files that were added, removed or changed since the state was taken."""
    now = fingerprints(patterns)
    return sorted(path for path in set(now) | set(state["files"]) if now.get(path) != state["files"].get(path))


# Printed results

ROW_LINE = re.compile(r"row (?P<name>[\w.+-]+), (?P<status>not measured|measured|met|missed)"
                      r"(?P<schematic> on the schematic)?: (?P<text>.*)")
ROW_TEXT = re.compile(r"(?P<value>\S+)(?: (?P<unit>\S+))? \((?P<limit>[^)]*)\) at (?P<where>.+?)"
                      r"(?:; (?P<count>\d+) values from (?P<low>\S+) to (?P<high>\S+)(?:, (?P<outside>\d+) outside)?)?")
FIGURE = re.compile(r"\w+=[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(\.\.\S+)?(\(sigma [^)]*\))?")


def parse_row(line):
    """Return a row verdict line of signoff sim as a dict, or raise."""
    match = ROW_LINE.fullmatch(line.strip())
    if not match:
        raise SweepError(f"not a row line: '{line.strip()[:80]}'")
    row = {"name": match["name"], "status": match["status"],
           "view": "schematic" if match["schematic"] else "", "text": match["text"]}
    if row["status"] == "not measured":
        return row
    text = ROW_TEXT.fullmatch(match["text"])
    if not text:
        raise SweepError(f"row {row['name']}: cannot read '{match['text'][:80]}'")
    try:
        row["value"] = float(text["value"])
    except ValueError:
        raise SweepError(f"row {row['name']}: '{text['value']}' is not a number")
    if not math.isfinite(row["value"]):
        raise SweepError(f"row {row['name']}: value is not finite")
    row.update(unit=text["unit"] or "", limit=text["limit"], where=text["where"])
    return row


def parse_log(text, bench):
    """Split what signoff sim printed for one bench into figure lines, rows and other lines."""
    figures, rows, other = [], [], []
    for line in text.splitlines():
        if not line.strip() or line.startswith("Not a sign-off."):
            continue
        if line.startswith("row "):
            rows.append(parse_row(line))
        elif line.startswith(bench + " ") and ": " in line:
            figures.append(line)
        else:
            other.append(line)
    return figures, rows, other


def figures_fault(line):
    """Return why a figure line shows a failed run, or '' when every figure is a number."""
    summary = line.partition(": ")[2]
    items = summary.split(", ")
    if not all(FIGURE.fullmatch(item) for item in items):
        return summary
    return ""


def row_scope(row, corner, rows):
    """Return '' when a row binds at corner, else why its verdict gates nothing there."""
    entry = rows.get(row["name"])
    if entry is None:
        raise SweepError(f"row {row['name']} is not in the configuration")
    if entry.get("stretch"):
        return "stretch row"
    if entry.get("corners") and corner not in entry["corners"]:
        return "row stated for " + ", ".join(entry["corners"]) + " only"
    return ""


def judge_run(text, returncode, bench, corner, rows):
    """Return (figures, rows with their scope, faults) for one run of signoff sim."""
    faults = []
    if text is None:
        return [], [], ["no log: the run never started"]
    if returncode is None:
        faults.append("no exit status: the run did not finish")
    try:
        figures, found, other = parse_log(text, bench)
    except SweepError as error:
        return [], [], faults + [str(error)]
    if not figures:
        faults.append("no figure line was printed")
    faults += [f"run failed: {fault}" for fault in map(figures_fault, figures) if fault]
    if not found:
        faults.append("no row was judged")
    for row in found:
        try:
            row["scope"] = row_scope(row, corner, rows)
        except SweepError as error:
            row["scope"] = ""
            faults.append(str(error))
        if row["status"] == "not measured":
            faults.append(f"row {row['name']} not measured: {row['text']}")
    binding_miss = any(row["status"] == "missed" and not row["scope"] for row in found)
    any_miss = any(row["status"] == "missed" and row["scope"] != "stretch row" for row in found)
    if returncode not in (None, 0, 1):
        faults.append(f"signoff sim exited with {returncode}: " + " ".join(other)[:200])
    elif returncode == 1 and not any_miss and not faults:
        faults.append("signoff sim exited with 1 and no row was missed")
    if binding_miss:
        faults.append("a binding row was missed")
    return figures, found, faults


def read_run(folder, corner, bench):
    """Return (text, returncode) of one run's saved output; either is None when absent."""
    log = os.path.join(folder, f"{corner}.{bench}.log")
    status = os.path.join(folder, f"{corner}.{bench}.rc")
    if not os.path.isfile(log):
        return None, None
    with open(log) as handle:
        text = handle.read()
    if not os.path.isfile(status):
        return text, None
    with open(status) as handle:
        word = handle.read().strip()
    return text, int(word) if re.fullmatch(r"-?\d+", word) else None


def verdict(row):
    word = row["status"]
    return f"{word} ({row['scope']})" if row.get("scope") else word


# Crossings record

def crossings_report(config_path, benches, logs, patterns=None):
    """Return (text of the record, number of failed runs)."""
    config = read_config(config_path)
    rows = spec_rows(config)
    corners = own_corners(config_path)
    state = read_state(os.path.join(logs, "state.json"))
    lines = [
        "# Crossings",
        "",
        f"Generated by `make crossings` (tools/crossings.sh and tools/sweeps.py) from {config_path}. Do not edit.",
        "",
        *state_lines(state),
        "",
        "Each bench runs at its crossing's own temperature (`--at temp=T`), and the osc bench with",
        "`--samples 0`. The mirror bench sweeps -40 and 85 C and the line bench 1.62 to 1.98 V",
        "inside the deck, at the crossing's process and passives. Rows that the specification states",
        "for tt only, and stretch rows, are printed with their verdict but gate nothing here.",
        "",
        "| corner | process | vdd | temp | resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner.get('process', '')} | {corner.get('vdd', '')} V "
                     f"| {corner['temp']} C | {corner.get('res', 'typical')} |")
    summary, failed = [], 0
    for corner in corners:
        name = corner["name"]
        lines += ["", f"## {name}"]
        for bench in benches:
            text, returncode = read_run(logs, name, bench)
            figures, found, faults = judge_run(text, returncode, bench, name, rows)
            lines += ["", f"### {bench}", ""]
            lines += [line for line in (text or "").splitlines() if line.strip() and not line.startswith("Not a sign-off.")]
            if not (text or "").strip():
                lines.append("(nothing was printed)")
            if faults:
                failed += 1
                lines.append("FAILED: " + "; ".join(faults))
            for row in found:
                value = f"{row['value']:.5g} {row['unit']}".strip() if "value" in row else "none"
                summary.append(f"| {name} | {bench} | {row['name']} | {value} | {row.get('limit', '')} | {verdict(row)} |")
            if not found:
                summary.append(f"| {name} | {bench} | | | | run failed |")
    lines += ["", "## Summary", "",
              "| corner | bench | row | value | limit | verdict |",
              "|---|---|---|---|---|---|"] + summary
    lines += ["", f"{failed} of {len(corners) * len(benches)} runs failed or missed a binding row."]
    if changed := state_changes(state, circuit_files(config_path) if patterns is None else patterns):
        failed += 1
        lines.append("FAILED: the circuit changed during the sweep, so the record may mix two circuits: "
                     + ", ".join(changed))
    return "\n".join(lines) + "\n", failed


# Mismatch record

SAMPLE = re.compile(r"(?P<where>.+) sample (?P<sample>\d+)")


def read_values(path):
    """Return the rows of a values.csv that signoff sim wrote, as dicts with value and sample."""
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no such file")
    found = []
    with open(path, newline="") as handle:
        table = csv.DictReader(handle)
        if table.fieldnames is None or not {"row", "where", "value", "unit"} <= set(table.fieldnames):
            raise SweepError(f"{path}: expected the columns row, where, value and unit")
        for number, entry in enumerate(table, 2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise SweepError(f"{path}:{number}: '{entry['value']}' is not a number")
            if not math.isfinite(value):
                raise SweepError(f"{path}:{number}: value is not finite")
            sample = SAMPLE.fullmatch(entry["where"] or "")
            found.append({"row": entry["row"], "unit": entry["unit"], "value": value,
                          "where": sample["where"] if sample else entry["where"],
                          "sample": int(sample["sample"]) if sample else None,
                          "netlist": entry.get("netlist", "")})
    return found


def sample_table(values, row, count):
    """Return {sample: value} of a sampled row, which must hold samples 1 to count at one place."""
    mine = [entry for entry in values if entry["row"] == row and entry["sample"] is not None]
    samples = {}
    for entry in mine:
        if entry["sample"] in samples:
            raise SweepError(f"row {row}: sample {entry['sample']} appears twice")
        samples[entry["sample"]] = entry["value"]
    if sorted(samples) != list(range(1, count + 1)):
        missing = sorted(set(range(1, count + 1)) - set(samples))
        raise SweepError(f"row {row}: expected samples 1 to {count}, missing {missing or 'none'}, "
                         f"found {len(samples)}")
    if len({entry["where"] for entry in mine}) != 1:
        raise SweepError(f"row {row}: samples at more than one place")
    return samples


def spread(samples):
    """Least, greatest, mean, sample sigma and sigma over mean in percent."""
    numbers = list(samples.values())
    if len(numbers) < 2:
        raise SweepError("a spread needs two samples or more")
    middle = statistics.mean(numbers)
    sigma = statistics.stdev(numbers)
    return {"min": min(numbers), "max": max(numbers), "mean": middle, "sigma": sigma,
            "sigma_pct": 100.0 * sigma / abs(middle) if middle else math.nan}


INSTANCE = re.compile(r"x\S*\s.*\bsky130_fd_pr__\w+\b(?P<rest>.*)", re.I)


def unit_spread_devices(text):
    """Kit device instances with m above 1 and no mult, as (name, m) pairs."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        match = INSTANCE.fullmatch(line.strip())
        if not match:
            continue

        # Skip shorted dummies, whose draw moves nothing
        if len(set(line.split()[1:4])) == 1:
            continue
        words = dict(word.lower().split("=", 1) for word in match["rest"].split() if "=" in word)
        count = words.get("m", "1")
        if "mult" not in words and re.fullmatch(r"\d+", count) and int(count) > 1:
            found.append((line.split()[0], int(count)))
    return found


def unit_spread_lines(folder):
    """Warn about netlists whose merged devices get the mismatch of a single unit."""
    lines = []
    for path in sorted(glob.glob(os.path.join(folder, "*.spice"))):
        with open(path) as handle:
            found = unit_spread_devices(handle.read())
        if found:
            largest = max(count for _, count in found)
            lines += [f"In {os.path.basename(path)}, {len(found)} kit devices carry m=N with no mult "
                      f"(up to m={largest}).",
                      "The kit then scales the draw to one unit's area and applies it to the whole group,",
                      f"so the spread of those groups is too wide by up to sqrt(N) ({math.sqrt(largest):.1f} for m={largest}).",
                      ""]
    return lines


def nominal_value(values, rows, figure, where):
    """Value of the same figure at the same place without mismatch, from a row without samples."""
    for entry in values:
        row = rows.get(entry["row"], {})
        if entry["sample"] is None and row.get("figure") == figure and not row.get("samples") and entry["where"] == where:
            return f"{entry['value']:.6g} {entry['unit']} (row {entry['row']})"
    return "not run"


def mismatch_report(config_path, folder, patterns=None):
    """Return (text of the record, number of faults) from the run saved in folder."""
    config = read_config(config_path)
    rows = spec_rows(config)
    sampled = [row for row in config.get("spec", []) if row.get("samples")]
    state = read_state(os.path.join(folder, "state.json"))
    log_path = os.path.join(folder, "sim.log")
    values_path = os.path.join(folder, "run", "spec", "values.csv")
    faults = []
    returncode = None
    if os.path.isfile(os.path.join(folder, "sim.rc")):
        with open(os.path.join(folder, "sim.rc")) as handle:
            word = handle.read().strip()
        returncode = int(word) if re.fullmatch(r"-?\d+", word) else None
    if returncode is None:
        faults.append("no exit status: the run did not finish")
    elif returncode != 0:
        faults.append(f"signoff sim exited with {returncode}")

    # Read the verdicts and the values, keeping what fails as a fault
    text = ""
    if os.path.isfile(log_path):
        with open(log_path) as handle:
            text = handle.read()
    else:
        faults.append(f"{log_path}: no such log")
    printed = {}
    for line in text.splitlines():
        if line.startswith("row "):
            try:
                row = parse_row(line)
            except SweepError as error:
                faults.append(str(error))
                continue
            printed[row["name"]] = row
    try:
        values = read_values(values_path)
    except SweepError as error:
        faults.append(str(error))
        values = []
    lines = [
        "# Mismatch",
        "",
        f"Generated by `make mismatch` (tools/mismatch.sh and tools/sweeps.py) from {config_path}. Do not edit.",
        "",
        *state_lines(state),
        "",
        "Every sampled row runs over the same fixed seeds (sample N has seed N), which are the seeds",
        "of the duty_mismatch row at tt. The trim rows are placed at ss_cold and ff_hot by their own",
        "corners key and at the other end of the temperature range by their own at key.",
        "",
        "Note that each group of mirror units is one kit device with mult=N, so a group has one",
        "mismatch draw. The kit scales that draw as 1/sqrt(W L mult), which gives the group's total",
        "current the spread of its whole area, but the units inside a group match exactly. The",
        "trim's step errors under mismatch are therefore not yet those of a device-a-unit array.",
        "",
        *unit_spread_lines(os.path.join(folder, "run", "netlists")),
        "## What signoff sim printed",
        "",
    ]
    lines += [line for line in text.splitlines() if line.strip() and not line.startswith("Not a sign-off.")]
    summary = []
    for entry in sampled:
        name = entry["name"]
        lines += ["", f"## {name}", "", entry.get("about", ""), ""]
        try:
            samples = sample_table(values, name, entry["samples"])
        except SweepError as error:
            faults.append(str(error))
            lines.append(f"FAILED: {error}")
            continue
        where = next(item["where"] for item in values if item["row"] == name and item["sample"])
        unit = entry.get("unit", "")
        lines += [f"Samples at {where}:", "", f"| sample | {entry['figure']} ({unit}) |", "|---|---|"]
        lines += [f"| {sample} | {value:.6g} |" for sample, value in sorted(samples.items())]
        figures = spread(samples)
        nominal = nominal_value(values, rows, entry["figure"], where)
        row = printed.get(name)
        if row is None:
            faults.append(f"row {name}: no verdict was printed")
            status = "no verdict"
        else:
            status = row["status"]
            if status != "met":
                faults.append(f"row {name}: {status}")
        limit = ", ".join(f"at {word} {entry[key]:g}" for word, key in (("least", "min"), ("most", "max")) if key in entry)
        lines += ["", "| figure | value |", "|---|---|",
                  f"| least | {figures['min']:.6g} {unit} |",
                  f"| greatest | {figures['max']:.6g} {unit} |",
                  f"| mean | {figures['mean']:.6g} {unit} |",
                  f"| sigma | {figures['sigma']:.4g} {unit} ({figures['sigma_pct']:.3f}% of the mean) |",
                  f"| without mismatch | {nominal} |",
                  f"| limit | {limit} {unit} |",
                  f"| verdict | {status} |"]
        summary.append(f"| {name} | {where} | {figures['min']:.6g} | {figures['max']:.6g} | "
                       f"{figures['sigma']:.4g} | {limit} {unit} | {status} |")
    lines += ["", "## Summary", "",
              "| row | where | least | greatest | sigma | limit | verdict |",
              "|---|---|---|---|---|---|---|"] + summary
    if changed := state_changes(state, circuit_files(config_path) if patterns is None else patterns):
        faults.append("the circuit changed during the sweep, so the record may mix two circuits: "
                      + ", ".join(changed))
    if faults:
        lines += ["", "FAILED: " + "; ".join(faults)]
    return "\n".join(lines) + "\n", len(faults)


# Command line

def main(argv):
    usage = ("usage: sweeps.py corners CONFIG\n"
             "       sweeps.py state CONFIG OUTPUT\n"
             "       sweeps.py crossings CONFIG FOLDER OUTPUT BENCH...\n"
             "       sweeps.py mismatch CONFIG FOLDER OUTPUT")
    try:
        if len(argv) == 3 and argv[1] == "corners":
            for corner in own_corners(argv[2]):
                print(corner["name"], corner["temp"])
            return 0
        if len(argv) == 4 and argv[1] == "state":
            state = circuit_state(argv[2])
            with open(argv[3], "w") as handle:
                json.dump(state, handle, indent=1)
            print("\n".join(line for line in state_lines(state) if line))
            return 0
        if len(argv) >= 6 and argv[1] == "crossings":
            text, failed = crossings_report(argv[2], argv[5:], argv[3])
            output = argv[4]
        elif len(argv) == 5 and argv[1] == "mismatch":
            text, failed = mismatch_report(argv[2], argv[3])
            output = argv[4]
        else:
            print(usage, file=sys.stderr)
            return 2
    except (SweepError, OSError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write(text)
    print(text[text.index("## Summary"):], end="")
    print(f"wrote {output}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
