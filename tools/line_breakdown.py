#!/usr/bin/env python3
"""JARRO line breakdown"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from jarro_measure import (  # noqa: E402
    MeasureError, check_settled, crossings, interpolate, mean, periods, read_wrdata)

SUPPLIES = (("162", 1.62), ("180", 1.80), ("198", 1.98))
COUNT = 10
SKIP = 2
FIT_WINDOW = (0.3, 0.8)

CONTRIBUTORS = (
    ("delay", "comparator, latch and switch delay"),
    ("offset", "comparator trip point against VTH"),
    ("comparator_cap", "comparator input capacitance on the ramp"),
    ("other_cap", "rest of the ramp capacitance (SUM, junctions)"),
    ("mirror", "mirror ratio I_C / I_TH"),
    ("ladder", "ladder at DC, VTH / I_TH"),
    ("kick", "VTH at the crossing against its DC value"),
    ("step", "starting step (SUM sharing, injection)"),
    ("curvature", "ramp curvature"),
)


# Oscillator record

def phases(time, ramp, threshold, phase, output, vdd, start, stop):
    """One entry for each charging phase of one ramp that begins in [start, stop)."""
    level = vdd / 2
    begins = [edge for edge in crossings(time, phase, level, "rise") if start <= edge < stop]
    ends = crossings(time, phase, level, "fall")
    outputs = crossings(time, output, level, "rise")
    difference = [r - v for r, v in zip(ramp, threshold)]
    passes = crossings(time, difference, 0.0, "rise")
    found = []
    for begin in begins:
        end = next((edge for edge in ends if edge > begin), None)
        if end is None:
            raise MeasureError(f"phase starting at {begin:.4g} s does not end in the record")
        cross = [edge for edge in passes if begin < edge < end]
        if len(cross) != 1:
            raise MeasureError(f"phase starting at {begin:.4g} s crosses the threshold {len(cross)} times")
        cross = cross[0]
        trip = next((edge for edge in outputs if cross <= edge <= end), None)
        if trip is None:
            raise MeasureError(f"comparator output does not rise between {cross:.4g} and {end:.4g} s")

        # Fit the middle of the ramp and extrapolate it back to the phase change
        ramp_time = cross - begin
        low, high = (begin + share * ramp_time for share in FIT_WINDOW)
        points = [(t, v) for t, v in zip(time, ramp) if low <= t <= high]
        if len(points) < 5:
            raise MeasureError(f"ramp starting at {begin:.4g} s has {len(points)} points in its fit window")
        slope, intercept = line_fit([t - begin for t, _ in points], [v for _, v in points])
        if slope <= 0:
            raise MeasureError(f"ramp starting at {begin:.4g} s does not rise")
        vth_cross = interpolate(time, threshold, cross)
        found.append({
            "half": end - begin,
            "delay": end - cross,
            "comparator_delay": trip - cross,
            "ramp_time": ramp_time,
            "vth_cross": vth_cross,
            "start_step": intercept,
            "slope": slope,
            "fit_low": intercept + slope * (low - begin),
            "fit_high": intercept + slope * (high - begin),
            "curvature": ramp_time - (vth_cross - intercept) / slope,
        })
    return found


def line_fit(x, y):
    count = len(x)
    x_mean, y_mean = sum(x) / count, sum(y) / count
    spread = sum((a - x_mean) ** 2 for a in x)
    if spread == 0:
        raise MeasureError("line fit over a single time")
    slope = sum((a - x_mean) * (b - y_mean) for a, b in zip(x, y)) / spread
    return slope, y_mean - slope * x_mean


def oscillator(path, vdd):
    time, (clock, ramp1, ramp2, threshold, phase1, phase2, set_out, reset_out) = read_wrdata(path, 8)
    rises = crossings(time, clock, vdd / 2, "rise")
    record = periods(rises)[SKIP:]
    if len(record) < COUNT:
        raise MeasureError(f"{path}: {len(record)} periods after the first {SKIP}, need {COUNT}")
    check_settled(record)
    first = len(rises) - 1 - COUNT
    start, stop = rises[first], rises[first + COUNT]

    # Average both ramps over the same whole periods. The phase edges lead or lag the
    # clock by a gate delay, so the window is shifted back by a quarter period.
    quarter = (stop - start) / COUNT / 4
    entries = []
    for ramp, phase, output in ((ramp1, phase1, set_out), (ramp2, phase2, reset_out)):
        found = phases(time, ramp, threshold, phase, output, vdd, start - quarter, stop - quarter)
        if len(found) != COUNT:
            raise MeasureError(f"{path}: {len(found)} charging phases of one ramp in {COUNT} periods")
        entries += found
    result = {name: mean([entry[name] for entry in entries]) for name in entries[0]}
    result["freq_mhz"] = COUNT / (stop - start) / 1e6
    return result


# Probe record

def steady(time, value, name, tolerance=1e-4):
    """Mean of the record's second half, which must be flat within tolerance."""
    tail = [v for t, v in zip(time, value) if t >= 0.5 * time[-1]]
    if len(tail) < 3:
        raise MeasureError(f"{name}: too few points in the second half of the probe record")
    level = mean(tail)
    if level == 0 or (max(tail) - min(tail)) > tolerance * abs(level):
        raise MeasureError(f"{name} is not steady in the second half of the probe record")
    return level


def charge_curve(time, drive, current):
    """Charge drawn by the input against the drive level, up to the drive's peak."""
    charge, curve = 0.0, [(drive[0], 0.0)]
    peak = max(range(len(drive)), key=lambda index: drive[index])
    for index in range(1, peak + 1):
        charge += 0.5 * (current[index] + current[index - 1]) * (time[index] - time[index - 1])
        curve.append((drive[index], charge))
    return curve


def charge_at(curve, level):
    for (v0, q0), (v1, q1) in zip(curve, curve[1:]):
        if v0 < level <= v1:
            return q0 + (q1 - q0) * (level - v0) / (v1 - v0)
    raise MeasureError(f"input drive never reaches {level:.4g} V")


def probes(path, vdd):
    time, (charge_current, threshold_current, threshold, drive, drive_current, sweep, trip_out) = \
        read_wrdata(path, 7)
    result = {
        "i_c": steady(time, charge_current, "I_C"),
        "i_th": steady(time, threshold_current, "I_TH"),
        "vth_dc": steady(time, threshold, "VTH"),
    }
    if result["i_c"] <= 0 or result["i_th"] <= 0:
        raise MeasureError(f"{path}: probe currents must be positive")
    result["curve"] = charge_curve(time, drive, drive_current)

    # Take the trip point as the mean of the rising and falling sweeps, so the delay cancels
    rises = crossings(time, trip_out, vdd / 2, "rise")
    falls = crossings(time, trip_out, vdd / 2, "fall")
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise MeasureError(f"{path}: trip sweep needs one rising then one falling output, "
                           f"found {len(rises)} and {len(falls)}")
    result["offset"] = 0.5 * (interpolate(time, sweep, rises[0]) + interpolate(time, sweep, falls[0]))
    return result


# Breakdown

def supply_figures(folder, label, vdd):
    figures = oscillator(os.path.join(folder, f"breakdown_{label}.txt"), vdd)
    probe = probes(os.path.join(folder, f"probe_{label}.txt"), vdd)
    curve = probe.pop("curve")
    figures.update(probe)
    figures["ratio"] = figures["i_c"] / figures["i_th"]
    figures["c_ramp"] = figures["i_c"] / figures["slope"]
    figures["c_comparator"] = ((charge_at(curve, figures["fit_high"]) - charge_at(curve, figures["fit_low"]))
                               / (figures["fit_high"] - figures["fit_low"]))
    figures["q_comparator"] = charge_at(curve, figures["vth_cross"])
    return figures


def contributions(low, centre, high):
    """Share of the frequency change from the low to the high supply, in percent of the
    centre frequency, that each contributor makes. Positive raises f with the supply."""
    half, slope = centre["half"], centre["slope"]
    ramp = centre["vth_cross"] / slope

    def change(name):
        return high[name] - low[name]

    def log_change(value):
        return math.log(value(high) / value(low))

    parts = {
        "delay": -(change("delay") - change("offset") / slope) / half,
        "offset": -change("offset") / slope / half,
        "comparator_cap": -ramp * change("c_comparator") / centre["c_ramp"] / half,
        "other_cap": -ramp * (log_change(lambda f: f["c_ramp"]) - change("c_comparator") / centre["c_ramp"]) / half,
        "mirror": ramp * log_change(lambda f: f["ratio"]) / half,
        "ladder": -ramp * log_change(lambda f: f["vth_dc"] / f["i_th"]) / half,
        "kick": -ramp * log_change(lambda f: f["vth_cross"] / f["vth_dc"]) / half,
        "step": (high["start_step"] / high["slope"] - low["start_step"] / low["slope"]) / half,
        "curvature": -change("curvature") / half,
    }
    parts = {name: 100.0 * value for name, value in parts.items()}
    parts["sum"] = sum(parts.values())
    parts["measured"] = 100.0 * (high["freq_mhz"] - low["freq_mhz"]) / centre["freq_mhz"]
    parts["residual"] = parts["measured"] - parts["sum"]
    frequencies = [low["freq_mhz"], centre["freq_mhz"], high["freq_mhz"]]
    parts["line"] = 100.0 * (max(frequencies) - min(frequencies)) / centre["freq_mhz"]
    return parts


def breakdown(folder):
    per_supply = {label: supply_figures(folder, label, vdd) for label, vdd in SUPPLIES}
    return per_supply, contributions(per_supply["162"], per_supply["180"], per_supply["198"])


def largest(parts):
    """Name of the contributor with the largest magnitude."""
    return max((name for name, _ in CONTRIBUTORS), key=lambda name: abs(parts[name]))


# Output

QUANTITIES = (
    ("freq_mhz", "frequency", "MHz", 1.0, 5),
    ("half", "half period", "ns", 1e9, 3),
    ("delay", "delay, crossing to phase change", "ns", 1e9, 3),
    ("comparator_delay", "comparator delay, crossing to output", "ns", 1e9, 3),
    ("offset", "comparator trip point above VTH", "mV", 1e3, 3),
    ("vth_dc", "VTH at DC", "mV", 1e3, 2),
    ("vth_cross", "VTH at the crossing", "mV", 1e3, 2),
    ("i_th", "I_TH", "nA", 1e9, 2),
    ("ratio", "I_C / I_TH, ramp at VTH / 2", "", 1.0, 5),
    ("slope", "ramp slope", "V/us", 1e-6, 5),
    ("c_ramp", "ramp capacitance, I_C / slope", "fF", 1e15, 1),
    ("c_comparator", "comparator input capacitance", "fF", 1e15, 2),
    ("q_comparator", "comparator input charge, 0 V to VTH", "fC", 1e15, 2),
    ("start_step", "starting step", "mV", 1e3, 2),
    ("curvature", "ramp curvature", "ns", 1e9, 3),
)


def figure_lines(per_supply, parts):
    lines = []
    for label, _ in SUPPLIES:
        for name, _, _, scale, _ in QUANTITIES:
            lines.append((f"{name}{label}", per_supply[label][name] * scale))
    for name, _ in CONTRIBUTORS:
        lines.append((f"{name}_pct", parts[name]))
    for name in ("sum", "measured", "residual", "line"):
        lines.append((f"{name}_pct", parts[name]))
    return lines


def views(folder):
    """Which cells the run simulated as an extraction, from the header of its cells.spice."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        return "not recorded in the run folder"
    extracted = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("* ") and ", extracted" in line:
                extracted.append(line[2:].split(",")[0].strip())
    if not extracted:
        return "every cell from its schematic"
    return f"{', '.join(extracted)} from the extracted layout, every other cell from its schematic"


def report(folders):
    results = [(corner, folder) + breakdown(folder) for corner, folder in folders]
    corners = [corner for corner, *_ in results]
    worst = max(abs(parts["residual"]) for *_, parts in results)
    out = [
        "# Line breakdown",
        "",
        "Generated by `make line-breakdown` (tools/line_breakdown.py on the runs of benches/line_breakdown.sp).",
        "Do not edit it by hand.",
        "",
        "The deck runs the oscillator at mid code at 1.62, 1.80 and 1.98 V at the process and temperature",
        "of each corner, beside probe copies of the bias, mirror, ladder and comparator that hold the",
        "ramp, the threshold and the comparator input with ideal sources. "
        f"View: {views(results[0][1])}.",
        "",
        "Each half period is split as T/2 = (VTH_x - V_0) / slope + t_d, where VTH_x is VTH at the",
        "crossing, V_0 the starting step found by a line fit to the middle of the ramp, and t_d the",
        "time from the crossing to the next phase change. The slope is I_C / C_ramp, with I_C and I_TH",
        "taken from the probe at DC. A share is the change of one factor from 1.62 to 1.98 V, in",
        "percent of f(1.80 V), and is positive where it raises f with the supply. The comparator's",
        "part of C_ramp comes from the probe comparator driven by an ideal ramp, and its trip point",
        "from a slow triangle, taken as the mean of the rising and falling trips.",
        "",
        f"The shares add up to the measured change within {worst:.3f}% at every corner. Note that T/2",
        "is split exactly, so the residual shows only the error of the first-order split. What the",
        "probes do not explain lands in the rest of the ramp capacitance and in the starting step.",
        "Read those two together: SUM hands its charge to the fresh ramp, so its own capacitance",
        "shows in both with opposite signs and drops out of the period.",
        "",
        "## Shares of the frequency change",
        "",
        "| contributor | " + " | ".join(f"{corner} (%)" for corner in corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for name, text in CONTRIBUTORS:
        out.append(f"| {text} | " + " | ".join(f"{parts[name]:+.3f}" for *_, parts in results) + " |")
    for name, text in (("sum", "sum of the shares"), ("measured", "measured, f(1.98) - f(1.62)"),
                       ("residual", "residual")):
        out.append(f"| {text} | " + " | ".join(f"{parts[name]:+.3f}" for *_, parts in results) + " |")
    out.append("| line figure, (max - min) / f(1.80) | "
               + " | ".join(f"{parts['line']:.3f}" for *_, parts in results) + " |")
    out.append("")
    for corner, _, _, parts in results:
        out.append(f"The largest share at {corner} is the {dict(CONTRIBUTORS)[largest(parts)]}.")
    out.append("")

    for corner, _, per_supply, _ in results:
        out.append(f"## Quantities at {corner}")
        out.append("")
        out.append("| quantity | unit | 1.62 V | 1.80 V | 1.98 V |")
        out.append("|---|---|---|---|---|")
        for name, text, unit, scale, digits in QUANTITIES:
            values = " | ".join(f"{per_supply[label][name] * scale:.{digits}f}" for label, _ in SUPPLIES)
            out.append(f"| {text} | {unit} | {values} |")
        out.append("")
    return "\n".join(out)


def main(argv):
    if len(argv) >= 2 and argv[1] == "measure" and len(argv) <= 3:
        folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
        try:
            per_supply, parts = breakdown(folder)
        except MeasureError as error:
            print(f"line_breakdown: {error}", file=sys.stderr)
            return 1
        for name, value in figure_lines(per_supply, parts):
            print(f"{name} = {value:.6g}")
        return 0
    if len(argv) >= 3 and argv[1] == "report":
        folders = []
        for argument in argv[2:]:
            corner, equals, folder = argument.partition("=")
            if not equals:
                print(f"line_breakdown: expected CORNER=FOLDER, got '{argument}'", file=sys.stderr)
                return 2
            folders.append((corner, folder))
        try:
            print(report(folders))
        except MeasureError as error:
            print(f"line_breakdown: {error}", file=sys.stderr)
            return 1
        return 0
    print("usage: line_breakdown.py measure [run folder] | report CORNER=FOLDER ...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
