"""Merged extraction of the charging mirror against signoff's device-a-unit extraction"""

import os
import re
import shutil
import subprocess
import tomllib
from collections import Counter, namedtuple

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
CONFIG = os.path.join(ROOT, "signoff", "jarro_mirror.toml")
CELL = "jarro_mirror"
MERGED = os.path.join(ROOT, "build", "layout", f"{CELL}.spice")

# Largest difference between two totals, as a fraction of the larger
TOLERANCE = 0.01

SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumk])?", re.IGNORECASE)

Device = namedtuple("Device", "name nodes model params")
Netlist = namedtuple("Netlist", "path ports capacitance devices nets")


class NetlistError(Exception):
    pass


# Netlist reading

def number(text):
    """Read a SPICE number. A unit after the scale (0.1fF) is refused, not ignored."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALES[(match.group(2) or "").lower()]


def net_name(name):
    """Name a net as signoff does. Its inner nets come back from the GDS in lower case,
    and SPICE names are case-insensitive anyway."""
    return name.replace("/", "_").lower()


def logical_lines(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s\$", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{line_number}: continuation with no line above it")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([line_number, line])
    return lines


def is_mos(device):
    return "fet" in device.model


def read_device(tokens, where):
    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            key = key.lower()
            if not key or key in params:
                raise NetlistError(f"{where}: cannot read parameter {token}")
            try:
                params[key] = number(value)
            except ValueError as error:
                raise NetlistError(f"{where}: {error}") from None
        elif params:
            raise NetlistError(f"{where}: node {token} after the parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise NetlistError(f"{where}: device {tokens[0]} has no nodes or no model")
    device = Device(tokens[0].lower(), [net_name(node) for node in positional[:-1]],
                    positional[-1].lower(), params)
    if is_mos(device) and len(device.nodes) != 4:
        raise NetlistError(f"{where}: transistor {tokens[0]} has {len(device.nodes)} terminals")
    for key in ("m", "mult"):
        value = params.get(key, 1.0)
        if value != int(value) or value < 1:
            raise NetlistError(f"{where}: {key}={value:g} is not a unit count")
    return device


def read_netlist(path):
    """Read one flat subcircuit of X devices and capacitors; anything else fails."""
    ports = None
    ended = False
    capacitance = Counter()
    devices = []
    nets = set()
    for line_number, line in logical_lines(path):
        where = f"{path}:{line_number}"
        tokens = line.split()
        head = tokens[0].lower()
        if ended:
            raise NetlistError(f"{where}: {tokens[0]} after .ends")
        if head == ".subckt":
            if ports is not None or len(tokens) < 2:
                raise NetlistError(f"{where}: cannot read .subckt line")
            ports = [net_name(port) for port in tokens[2:]]
            nets.update(ports)
        elif ports is None:
            raise NetlistError(f"{where}: {tokens[0]} before .subckt")
        elif head == ".ends":
            ended = True
        elif head.startswith("c") and len(tokens) == 4:
            try:
                value = number(tokens[3]) * 1e15
            except ValueError as error:
                raise NetlistError(f"{where}: {error}") from None
            for net in tokens[1:3]:
                capacitance[net_name(net)] += value
                nets.add(net_name(net))
        elif head.startswith("x"):
            device = read_device(tokens, where)
            devices.append(device)
            nets.update(device.nodes)
        else:
            raise NetlistError(f"{where}: cannot read line: {line}")
    if ports is None:
        raise NetlistError(f"{path}: no .subckt line")
    if not ended:
        raise NetlistError(f"{path}: no .ends line")
    return Netlist(path, ports, capacitance, devices, nets)


# Comparison

def difference(first, second):
    larger = max(abs(first), abs(second))
    return abs(first - second) / larger if larger else 0.0


def units(device):
    """Count a device's units. The kit's mult scales only its mismatch, so m alone counts."""
    return int(device.params.get("m", 1.0))


def junctions(netlist):
    """Sum the drain and source area and perimeter on each net, leaving out a junction
    on the device's own bulk net, which has no voltage across it."""
    area = Counter()
    perimeter = Counter()
    for device in netlist.devices:
        if not is_mos(device):
            continue
        drain, _, source, bulk = device.nodes
        for net, area_key, perimeter_key in ((drain, "ad", "pd"), (source, "as", "ps")):
            if net != bulk:
                area[net] += units(device) * device.params.get(area_key, 0.0)
                perimeter[net] += units(device) * device.params.get(perimeter_key, 0.0)
    return area, perimeter


def unit_groups(netlist):
    """Count units by kind (model, w, l) and terminal nets, drain and source unordered."""
    groups = Counter()
    for device in netlist.devices:
        kind = (device.model, device.params.get("w"), device.params.get("l"))
        if is_mos(device):
            drain, gate, source, bulk = device.nodes
            terminals = (f"gate {gate}", f"bulk {bulk}", "drain and source " + " ".join(sorted((drain, source))))
        else:
            terminals = tuple(device.nodes)
        groups[kind + terminals] += units(device)
    return groups


def describe(group):
    model, width, length, *terminals = group
    size = " ".join(f"{key}={value:g}" for key, value in (("w", width), ("l", length)) if value is not None)
    return " ".join(part for part in (model, size) if part) + f" ({', '.join(terminals)})"


def net_problems(first, second):
    problems = []
    for one, other in ((first, second), (second, first)):
        for net in sorted(one.nets - other.nets):
            problems.append(f"net {net} is in {one.path} but not in {other.path}")
    if first.ports != second.ports:
        problems.append(f"ports differ: {' '.join(first.ports)} against {' '.join(second.ports)}")
    return problems


def capacitance_problems(first, second, tolerance=TOLERANCE):
    """Compare each net's total of explicit capacitors. Junction capacitance is left out of
    both totals, since the transistor models make it from the drain and source areas, and
    junction_problems compares those areas instead."""
    problems = []
    for net in sorted(first.nets & second.nets):
        one, other = first.capacitance[net], second.capacitance[net]
        if difference(one, other) > tolerance:
            problems.append(f"net {net}: {one:.4f} fF against {other:.4f} fF, "
                            f"{100 * difference(one, other):.2f}% apart")
    return problems


def junction_problems(first, second, tolerance=TOLERANCE):
    problems = []
    for name, one, other in zip(("area", "perimeter"), junctions(first), junctions(second)):
        for net in sorted(set(one) | set(other)):
            if difference(one[net], other[net]) > tolerance:
                problems.append(f"net {net}: junction {name} {one[net]:.4f} against {other[net]:.4f}")
    return problems


def group_problems(merged, unit):
    problems = []
    merged_counts, unit_counts = unit_groups(merged), unit_groups(unit)
    for group in sorted(set(merged_counts) | set(unit_counts), key=str):
        if merged_counts[group] != unit_counts[group]:
            problems.append(f"{describe(group)}: {merged_counts[group]} units merged "
                            f"against {unit_counts[group]} units")
    return problems


def mult_problems(merged):
    problems = []
    for device in merged.devices:
        m, mult = device.params.get("m", 1.0), device.params.get("mult", 1.0)
        if mult != m:
            problems.append(f"{device.name} ({' '.join(device.nodes)}): mult {mult:g} differs from m {m:g}")
    return problems


def single_unit_problems(unit):
    return [f"{unit.path} is not device-a-unit: {device.name} has m {units(device)}"
            for device in unit.devices if units(device) > 1]


def compare(merged, unit):
    """List every way in which the merged netlist differs from the device-a-unit one."""
    return (net_problems(merged, unit) + capacitance_problems(merged, unit)
            + junction_problems(merged, unit) + group_problems(merged, unit)
            + mult_problems(merged) + single_unit_problems(unit))


def case(name):
    return read_netlist(os.path.join(CASES, name))


def edited(tmp_path, name, old, new):
    with open(os.path.join(CASES, name)) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return str(path)


# Comparison on short netlists

def test_known_pair_matches():
    problems = compare(case("extract_merged_known.spice"), case("extract_unit_known.spice"))
    assert problems == []


def test_known_pair_reads_its_values():
    merged = case("extract_merged_known.spice")
    assert merged.capacitance["bias"] == pytest.approx(0.5)
    assert merged.capacitance["x1_n"] == pytest.approx(0.1)
    assert merged.capacitance["vss"] == pytest.approx(10.35)
    assert sum(units(device) for device in case("extract_unit_known.spice").devices) == 7


@pytest.mark.parametrize("order", ["merged first", "unit first"])
def test_two_percent_on_one_net_fails_in_both_orders(order):
    high, known = case("extract_merged_cap_2pct.spice"), case("extract_unit_known.spice")
    first, second = (high, known) if order == "merged first" else (known, high)
    problems = capacitance_problems(first, second)
    print("\n".join(problems))
    assert len(problems) == 1
    assert problems[0].startswith("net out: ")
    assert "1.96% apart" in problems[0]


def test_two_percent_on_one_net_fails_the_whole_comparison():
    problems = compare(case("extract_merged_cap_2pct.spice"), case("extract_unit_known.spice"))
    assert [problem.split(":")[0] for problem in problems] == ["net out"]


def test_half_percent_on_one_net_passes():
    assert compare(case("extract_merged_cap_half_pct.spice"), case("extract_unit_known.spice")) == []


def test_dropped_mult_fails():
    problems = compare(case("extract_merged_mult_dropped.spice"), case("extract_unit_known.spice"))
    assert problems == ["x0 (vdd bias d vdd): mult 1 differs from m 3"]


def test_unit_count_difference_fails(tmp_path):
    path = edited(tmp_path, "extract_merged_known.spice", "l=20 mult=3 m=3", "l=20 mult=2 m=2")
    problems = compare(read_netlist(path), case("extract_unit_known.spice"))
    assert any(problem.endswith("2 units merged against 3 units") for problem in problems)


def test_changed_junction_fails(tmp_path):
    path = edited(tmp_path, "extract_merged_known.spice", "ad=0.6 pd=2.6", "ad=0.7 pd=2.6")
    problems = compare(read_netlist(path), case("extract_unit_known.spice"))
    assert problems == ["net out: junction area 0.7000 against 0.6000"]


def test_net_missing_from_either_netlist_fails(tmp_path):
    path = edited(tmp_path, "extract_unit_known.spice", "Cw6 CAS VSS 2e-16", "Cw6 CAS stray 2e-16")
    unit = read_netlist(path)
    merged = case("extract_merged_known.spice")
    assert any(problem.startswith("net stray is in") for problem in compare(merged, unit))
    assert any(problem.startswith("net stray is in") for problem in compare(unit, merged))


def test_merged_netlist_as_the_reference_fails():
    merged = case("extract_merged_known.spice")
    problems = compare(merged, merged)
    assert len(problems) == 2
    assert all("is not device-a-unit" in problem for problem in problems)


def test_garbled_line_fails():
    with pytest.raises(NetlistError, match=r"extract_merged_garbled.spice:10: .*0\.1fF"):
        case("extract_merged_garbled.spice")


@pytest.mark.parametrize("old, new, reason", [
    ("C5 CAS VSS 0.2f", "C5 CAS VSS 0.2f 0.1f", "cannot read line"),
    ("C5 CAS VSS 0.2f", "R5 CAS VSS 1k", "cannot read line"),
    ("w=2\n+ l=0.5", "w=2 l=abc", "not a number: abc"),
    ("w=2\n+ l=0.5", "w=2 l=0.5 VSS", "node VSS after the parameters"),
    ("w=2\n+ l=0.5", "w=2 l=0.5 w=2", "cannot read parameter w=2"),
    ("x1/n VSS sky130", "VSS sky130", "has 3 terminals"),
    ("mult=3 m=3\nX1", "mult=3 m=2.5\nX1", "m=2.5 is not a unit count"),
    (".ends\n", "", "no .ends line"),
    (".subckt cell", "X9 a b c d sky130_fd_pr__nfet_01v8\n.subckt cell", "before .subckt"),
])
def test_other_garbled_lines_fail(tmp_path, old, new, reason):
    with pytest.raises(NetlistError, match=re.escape(reason)):
        read_netlist(edited(tmp_path, "extract_merged_known.spice", old, new))


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        read_netlist(str(tmp_path / "missing.spice"))


# The drawn mirror

@pytest.fixture(scope="module")
def unit_netlist(tmp_path_factory):
    """Run signoff's own extraction of the drawn mirror in a folder of its own. The
    configuration leaves out `extracted`, because with it signoff extract writes the
    project's merged netlist instead of Magic's device-a-unit one."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    with open(CONFIG, "rb") as handle:
        library = tomllib.load(handle)["library"]
    folder = tmp_path_factory.mktemp("unit")
    config = folder / "unit.toml"
    config.write_text(
        'kind = "analog"\nkit = "sky130"\n\n[library]\n'
        f'cells = ["{CELL}"]\n'
        f'schematic = "{os.path.join(ROOT, library["schematic"])}"\n'
        f'layout = "{os.path.join(ROOT, library["layout"])}"\n'
        f'parasitics = "{library["parasitics"]}"\n')
    print(f"extracting {CELL} device by device in {folder}")
    run = subprocess.run(["signoff", "extract", str(config), CELL], cwd=folder,
                         capture_output=True, text=True, timeout=600)
    print(run.stdout + run.stderr)
    assert run.returncode == 0, f"signoff extract failed:\n{run.stdout}{run.stderr}"
    return str(folder / "build" / "extracted" / f"{CELL}.spice")


def test_merged_netlist_matches_the_device_a_unit_extraction(unit_netlist):
    merged = read_netlist(MERGED)
    unit = read_netlist(unit_netlist)
    for name, netlist in (("merged", merged), ("device-a-unit", unit)):
        print(f"{name}: {len(netlist.devices)} devices, "
              f"{sum(units(device) for device in netlist.devices)} units, "
              f"{sum(netlist.capacitance.values()) / 2:.1f} fF in capacitors on {len(netlist.nets)} nets")
    worst = max(merged.nets & unit.nets, key=lambda net: difference(merged.capacitance[net], unit.capacitance[net]))
    print(f"largest difference {100 * difference(merged.capacitance[worst], unit.capacitance[worst]):.3f}% on {worst}")
    problems = compare(merged, unit)
    assert not problems, "\n".join(problems)
