#!/usr/bin/env python3
"""JARRO sweep records"""

import datetime
import glob
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib


class SweepError(Exception):
    pass


# Configuration

def load_toml(path):
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no such configuration")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SweepError(f"{path}: {error}")


def named_corners(path, corners):
    for corner in corners:
        if "name" not in corner or "temp" not in corner:
            raise SweepError(f"{path}: a [[corner]] lacks its name or temp")
    return corners


def own_corners(path):
    """Corners that the file at path adds itself, not those of its includes."""
    corners = load_toml(path).get("corner", [])
    if not corners:
        raise SweepError(f"{path}: adds no [[corner]]")
    return named_corners(path, corners)


def every_corner(path):
    """Corners of the file at path and of its includes, the innermost include first."""
    corners = [corner for name in reversed(config_files(path)) for corner in load_toml(name).get("corner", [])]
    if not corners:
        raise SweepError(f"{path}: holds no [[corner]], nor do its includes")
    return named_corners(path, corners)


def config_files(path, seen=()):
    """The configuration at path and every file that it includes."""
    if path in seen:
        raise SweepError(f"{path}: included twice")
    included = load_toml(path).get("include", [])
    found = [path]
    for name in [included] if isinstance(included, str) else included:
        found += config_files(name, seen + (path,))
    return found


# Circuit state

def circuit_files(config_path):
    """Files whose change during a sweep would mix two circuits in one record."""
    patterns = config_files(config_path)
    for path in list(patterns):
        config = load_toml(path)
        for bench in config.get("bench", []):
            patterns += [bench["deck"]] if bench.get("deck") else []
            patterns += [word for word in (bench.get("post", "") + " " + bench.get("command", "")).split()
                         if word.endswith((".py", ".sh", ".tcl"))]
        for cell in config.get("cell", []):
            patterns += [cell[key] for key in ("layout", "extracted") if cell.get(key)]
    return patterns + ["spice/*", "benches/*.spi", "build/spice/*.spice"]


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


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def circuit_state(config_path, patterns=None):
    """What the sweep starts from: commit, uncommitted circuit files, time and fingerprints."""
    commit = git_words("rev-parse", "--short", "HEAD")
    status = git_words("status", "--porcelain", "--", "xschem", "spice", "benches", "layout", "signoff")
    return {"commit": commit.strip() if commit else "unknown",
            "changed": [line[3:] for line in (status or "").splitlines() if line.strip()],
            "started": now(),
            "files": fingerprints(circuit_files(config_path) if patterns is None else patterns)}


def read_state(path):
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no record of the circuit at the start of the sweep")
    try:
        with open(path) as handle:
            state = json.load(handle)
    except json.JSONDecodeError as error:
        raise SweepError(f"{path}: {error}")
    if not isinstance(state, dict) or not {"commit", "changed", "started", "files"} <= set(state):
        raise SweepError(f"{path}: incomplete record of the circuit")
    return state


def state_changes(state, patterns):
    """Files that were added, removed or changed since the state was taken."""
    now_files = fingerprints(patterns)
    return sorted(path for path in set(now_files) | set(state["files"])
                  if now_files.get(path) != state["files"].get(path))


def state_lines(state, changed):
    commit = f"commit {state['commit']}"
    if state["changed"]:
        commit += " with uncommitted changes to " + ", ".join(state["changed"])
    lines = [f"The sweep started at {state['started']} on {commit} and ended at {now()}."]
    if changed:
        lines.append("FAILED: the circuit's files changed during the sweep, so the record may mix two circuits: "
                     + ", ".join(changed))
    else:
        lines.append("The circuit's files did not change during the sweep.")
    return lines


# Merged devices under mismatch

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
            lines += ["", f"In {os.path.basename(path)}, {len(found)} kit devices carry m=N with no mult "
                      f"(up to m={largest}). The kit then scales the draw to one unit's area and applies it to "
                      f"the whole group, so the spread of those groups is too wide by up to sqrt(N) "
                      f"({math.sqrt(largest):.1f} for m={largest})."]
    return lines


# One run of signoff sim

def read_text(path):
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        return handle.read()


def table_rows(text):
    """Body rows of a markdown table, as lists of cells."""
    rows = [line.strip().strip("|").split("|") for line in text.splitlines() if line.strip().startswith("|")]
    return [[cell.strip() for cell in row] for row in rows[2:]]


def run_section(folder):
    """Return (lines, faults) for the run of signoff sim saved in folder."""
    title = (read_text(os.path.join(folder, "title")) or os.path.basename(folder)).strip()
    command = read_text(os.path.join(folder, "command"))
    status = read_text(os.path.join(folder, "rc"))
    log = read_text(os.path.join(folder, "log")) or ""
    spec = os.path.join(folder, "out", "spec")
    table = read_text(os.path.join(spec, "table.md"))
    lines, faults = [f"## {title}", ""], []

    # Name the command and how it ended
    if command is None:
        faults.append("the run never started")
    else:
        lines += ["    " + command.strip(), ""]
    returncode = int(status) if status and re.fullmatch(r"-?\d+", status.strip()) else None
    if command is not None and returncode is None:
        faults.append("no exit status: the run did not finish")
    elif returncode is not None:
        lines.append(f"signoff sim exited with {returncode}, and its values are in "
                     f"{os.path.join(spec, 'values.csv')}.")
    if returncode not in (None, 0, 1):
        said = [line for line in log.splitlines() if line.strip()]
        faults.append(f"signoff sim exited with {returncode}" + (f": {said[-1][:200]}" if said else ""))
    lines += [""] + [line for line in log.splitlines() if line.startswith("Not a sign-off.")]

    # Copy the table as signoff wrote it
    if table is None:
        faults.append("signoff sim wrote no spec/table.md")
    else:
        rows = table_rows(table)
        lines += [""] + table.rstrip("\n").splitlines()
        if not rows:
            faults.append("the table holds no row")
        unmeasured = [row[0] for row in rows if row[-1].startswith("not measured")]
        if unmeasured:
            faults.append("not measured: " + "; ".join(unmeasured))
            lines += [""] + [line for line in log.splitlines() if re.match(r"row \S+, not measured:", line)]
    if faults:
        lines += ["", "FAILED: " + "; ".join(faults)]
    return lines, faults


# Records

CROSSINGS_NOTE = [
    "Each crossing runs at its own temperature (`--at temp=T`) with `--samples 0`. The rows of the",
    "32 kHz range set RANGE = 1 in their own `at` key, so each run covers both ranges. The mirror",
    "bench sweeps -40 and 85 C and the line bench 1.62 to 1.98 V inside the deck. Note that",
    "`--corner` places every row at the crossing, including the rows stated for tt only.",
]

MISMATCH_NOTE = [
    "Every sampled row runs over the same fixed seeds (sample N has seed N), and the rows of the",
    "32 kHz range set RANGE = 1 in their own `at` key. Each group of mirror units is one kit device",
    "with mult=N, so the units inside a group match exactly and the trim's step errors are not yet",
    "those of a device-a-unit array.",
]


BROWNOUT_NOTE = [
    "Each run holds one dip of the brownout deck (`dips = 1`) with 1 us edges, to the depth of its",
    "row (`level0`) and for the length of its section (`--at tdip=...`). The figure runs from the",
    "supply's return to 1.62 V to the first good period, and the rows keep the bars of the brownout",
    "rows (20 us at 1 MHz, 200 us at 32 kHz). A figure at the length of the window after the dip",
    "(about 40 us at 1 MHz, 600 us at 32 kHz) means that the clock had not recovered when the run",
    "ended, and the reason is in the run's post.log. Each section is one corner, range and dip",
    "length, and the crossings run fewer of them than the sign-off corners.",
]

KINDS = {
    "crossings": {"title": "Crossings", "target": "crossings", "script": "tools/crossings.sh"},
    "mismatch": {"title": "Mismatch", "target": "mismatch", "script": "tools/mismatch.sh"},
    "brownout": {"title": "Brownout sweep", "target": "brownout-sweep", "script": "tools/brownout_sweep.sh"},
}


def corner_lines(corners):
    lines = ["", "| corner | process | vdd | temp | resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner.get('process', '')} | {corner.get('vdd', '')} V "
                     f"| {corner['temp']} C | {corner.get('res', 'typical')} |")
    return lines


def record(kind, config_path, state_path, folders, patterns=None):
    """Return (text of the record, faults) for the runs saved in folders."""
    state = read_state(state_path)
    if not folders:
        raise SweepError("no run to record")
    changed = state_changes(state, circuit_files(config_path) if patterns is None else patterns)
    title, target, script = (KINDS[kind][key] for key in ("title", "target", "script"))
    lines = [f"# {title}", "",
             f"Generated by `make {target}` ({script} and tools/sweeps.py) from {config_path}. Do not edit.",
             "Each section holds the table that signoff sim wrote (spec/table.md) for the command above it.",
             "", *state_lines(state, changed), ""]
    if kind == "crossings":
        lines += CROSSINGS_NOTE + corner_lines(own_corners(config_path))
    elif kind == "brownout":
        lines += BROWNOUT_NOTE + corner_lines(every_corner(config_path))
    else:
        lines += MISMATCH_NOTE
        for folder in folders:
            lines += unit_spread_lines(os.path.join(folder, "out", "netlists"))
    faults = ["the circuit's files changed during the sweep"] if changed else []
    for folder in folders:
        section, found = run_section(folder)
        lines += [""] + section
        faults += found
    return "\n".join(lines) + "\n", faults


# Command line

def main(argv):
    usage = ("usage: sweeps.py corners CONFIG\n"
             "       sweeps.py state CONFIG OUTPUT\n"
             f"       sweeps.py {{{'|'.join(KINDS)}}} CONFIG STATE OUTPUT RUN...")
    try:
        if len(argv) == 3 and argv[1] == "corners":
            for corner in own_corners(argv[2]):
                print(corner["name"], corner["temp"])
            return 0
        if len(argv) == 4 and argv[1] == "state":
            state = circuit_state(argv[2])
            with open(argv[3], "w") as handle:
                json.dump(state, handle, indent=1)
            print(f"circuit at commit {state['commit']}, {len(state['files'])} files noted")
            return 0
        if len(argv) >= 6 and argv[1] in KINDS:
            text, faults = record(argv[1], argv[2], argv[3], argv[5:])
            output = argv[4]
        else:
            print(usage, file=sys.stderr)
            return 2
    except (SweepError, OSError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write(text)
    for fault in faults:
        print(f"FAILED: {fault}")
    print(f"wrote {output}, {len(faults)} faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
