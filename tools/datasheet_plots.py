#!/usr/bin/env python3
"""JARRO datasheet curves"""

import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from jarro_measure import (  # noqa: E402
    MeasureError, clock_edges, frequency_mhz, mean, periods, read_meta, read_wrdata, settled_periods,
    start_time)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")
MARKERS = {"tt": "o", "ss_cold": "s", "ff_hot": "^"}
SUPPLIES = (("162", 1.62), ("180", 1.80), ("198", 1.98))
TEMPERATURES = (("m40", -40), ("27", 27), ("85", 85))
SIZE = (4.8, 3.2)
DPI = 100


def run_name(folder):
    return os.path.relpath(folder, ROOT)


def settled_frequency(path, vdd):
    _, _, rises, _, first = settled_periods(path, vdd)
    return frequency_mhz(rises, first, 10)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_plots: wrote {os.path.relpath(path, ROOT)} ({os.path.getsize(path) // 1024} kB)")


def plot_supply(line_root, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = os.path.join(line_root, corner)
        supplies = [vdd for _, vdd in SUPPLIES]
        values = [settled_frequency(os.path.join(folder, f"line_{label}.txt"), vdd) for label, vdd in SUPPLIES]
        print(f"datasheet_plots: line {corner}: " + ", ".join(f"{value:.4f}" for value in values) + " MHz")
        axes.plot(supplies, values, marker=MARKERS[corner], label=corner)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_xticks([vdd for _, vdd in SUPPLIES])
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Frequency against supply, code 64, extracted core\nrun {run_name(line_root)}", fontsize=8)
    save(figure, path)


def plot_temperature(drift_root, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = os.path.join(drift_root, corner)
        vdd = read_meta(os.path.join(folder, "drift.meta"))["vdd"]
        values = [settled_frequency(os.path.join(folder, f"drift_{label}.txt"), vdd) for label, _ in TEMPERATURES]
        print(f"datasheet_plots: drift {corner}: " + ", ".join(f"{value:.4f}" for value in values) + " MHz")
        axes.plot([temp for _, temp in TEMPERATURES], values, marker=MARKERS[corner], label=f"{corner}, {vdd:.2f} V")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_xticks([temp for _, temp in TEMPERATURES])
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Frequency against temperature, code 64, extracted core\nrun {run_name(drift_root)}", fontsize=8)
    save(figure, path)


def plot_startup(folder, path):
    meta = read_meta(os.path.join(folder, "startup_wave.meta"))
    vdd, ramp = meta["vdd"], meta["tramp"]
    time, (clock, threshold, supply) = read_wrdata(os.path.join(folder, "startup_wave.txt"), 3)

    # Mark the start as the startup bench measures it
    _, _, rises, _ = clock_edges(os.path.join(folder, "startup_wave.txt"), vdd, traces=3)
    flat = [edge for edge in rises if edge >= ramp]
    if len(flat) < 11:
        raise MeasureError(f"{folder}: {max(len(flat) - 1, 0)} periods on the flat supply, need 10")
    t_ref = ramp * 1.62 / vdd
    start = t_ref + start_time(rises, t_ref, mean(periods(flat)[-10:]))
    print(f"datasheet_plots: start-up {1e6 * (start - t_ref):.2f} us after VDD reaches 1.62 V")

    figure, axes = plt.subplots(figsize=SIZE)
    micro = [1e6 * t for t in time]
    axes.plot(micro, clock, linewidth=0.6, color="tab:gray", label="CLK")
    axes.plot(micro, supply, linewidth=1.2, color="tab:blue", label="VDD")
    axes.plot(micro, threshold, linewidth=1.2, color="tab:red", label="VTH")
    axes.axvline(1e6 * t_ref, color="black", linestyle=":", linewidth=0.8)
    axes.axvline(1e6 * start, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_ylim(-0.1, vdd + 0.25)
    axes.legend(fontsize=7, loc="center right")
    axes.set_title(f"Start-up at tt, 1 us ramp, extracted core (dotted: VDD at 1.62 V, dashed: start)\n"
                   f"run {run_name(folder)}", fontsize=7)
    save(figure, path)


def model_sweep(folder):
    """Frequency of every code from the model with one corner's parameter file."""
    params = os.path.join(folder, "jarro_params.txt")
    if not os.path.isfile(params):
        raise MeasureError(f"{params}: no such parameter file")
    binary = os.path.join(folder, "model_sweep.vvp")
    sources = [os.path.join(ROOT, "benches", "model_sweep_tb.sv"), os.path.join(ROOT, "model", "jarro_model.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, check=True)
    run = subprocess.run(["vvp", "-n", binary, f"+jarro_params={params}"], capture_output=True, text=True)
    found = dict(re.findall(r"^f_mhz_(\d+) = (\S+)$", run.stdout, re.M))
    if run.returncode != 0 or len(found) != 128:
        raise MeasureError(f"{folder}: model sweep failed: {run.stdout[-200:]} {run.stderr[-200:]}")
    return [float(found[str(code)]) for code in range(128)]


def circuit_points(folder):
    """Frequencies of the whole circuit at codes 0, 64 and 127 from the model bench's record."""
    with open(os.path.join(folder, "command.log")) as handle:
        text = handle.read()
    points = {}
    for code in (0, 64, 127):
        match = re.search(rf"^circuit_period_ns_{code} = (\S+)$", text, re.M)
        if not match:
            raise MeasureError(f"{folder}: no circuit period at code {code}")
        points[code] = 1e3 / float(match.group(1))
    return points


def plot_code(model_root, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = os.path.join(model_root, corner)
        values = model_sweep(folder)
        points = circuit_points(folder)
        print(f"datasheet_plots: model {corner}: f(0) {values[0]:.4f}, f(64) {values[64]:.4f}, "
              f"f(127) {values[127]:.4f} MHz")
        line, = axes.plot(range(128), values, linewidth=1.2, label=f"{corner} model")
        axes.plot(list(points), list(points.values()), linestyle="none", marker=MARKERS[corner],
                  color=line.get_color(), label=f"{corner} extracted core")
    axes.axhline(1.0, color="black", linewidth=0.6, linestyle=":")
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_xticks([0, 32, 64, 96, 127])
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    axes.set_title(f"Frequency against code: model (lines), extracted core (marks)\nrun {run_name(model_root)}",
                   fontsize=8)
    save(figure, path)


def main(argv):
    if len(argv) != 6:
        print("usage: datasheet_plots.py LINE_SPEC DRIFT_SPEC STARTUP_RUN MODEL_SPEC OUTPUT_FOLDER", file=sys.stderr)
        return 2
    line_root, drift_root, startup_folder, model_root, output = argv[1:]
    try:
        plot_code(model_root, os.path.join(output, "frequency_code.png"))
        plot_supply(line_root, os.path.join(output, "frequency_supply.png"))
        plot_temperature(drift_root, os.path.join(output, "frequency_temperature.png"))
        plot_startup(startup_folder, os.path.join(output, "startup.png"))
    except MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
