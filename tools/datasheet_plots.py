#!/usr/bin/env python3
"""JARRO datasheet curves"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from jarro_measure import (  # noqa: E402
    MeasureError, bench_range_switch, clock_edges, frequency_mhz, mean, periods, read_meta, read_wrdata,
    settled_periods, start_time)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")
MARKERS = {"tt": "o", "ss_cold": "s", "ff_hot": "^"}
SUPPLIES = (("162", 1.62), ("180", 1.80), ("198", 1.98))
TEMPERATURES = (("m40", -40), ("27", 27), ("85", 85))
CODES = (0, 64, 127)

# Each range's RANGE value, figure suffix in the model bench, frequency unit and scale
# from MHz, and target frequency
RANGES = (
    {"title": "1 MHz range", "range": 0, "figure": "", "unit": "MHz", "scale": 1.0, "target": 1.0},
    {"title": "32 kHz range", "range": 1, "figure": "_32k", "unit": "kHz", "scale": 1e3, "target": 32.768},
)
SIZE = (8.0, 3.2)
DPI = 100


def pyplot():
    """matplotlib's pyplot on a file-only backend, imported only when a curve is drawn."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def run_name(folder):
    return os.path.relpath(folder, ROOT)


def settled_frequency(path, vdd):
    _, _, rises, _, first = settled_periods(path, vdd)
    return frequency_mhz(rises, first, 10)


def corner_folder(root, corner, setting):
    """The run folder of one corner and range, which signoff names CORNER_range_VALUE."""
    if not os.path.isdir(root):
        raise MeasureError(f"{root}: no such folder")
    found = []
    for name in os.listdir(root):
        head, _, value = name.partition("_range_")
        try:
            if head == corner and float(value) == setting["range"]:
                found.append(os.path.join(root, name))
        except ValueError:
            continue
    if len(found) != 1:
        raise MeasureError(f"{root}: {len(found)} run folders of {corner} at range={setting['range']}, need one")
    return found[0]


def save(figure, path):
    plt = pyplot()
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_plots: wrote {os.path.relpath(path, ROOT)} ({os.path.getsize(path) // 1024} kB)")


def label_axes(axes, setting, xlabel):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(f"frequency ({setting['unit']})")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)


def plot_supply(line_root, path):
    """Frequency change from its value at 1.80 V, because the change is too small to see on a
    frequency axis."""
    plt = pyplot()
    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axes, setting in zip(panels, RANGES):
        for corner in CORNERS:
            folder = corner_folder(line_root, corner, setting)
            values = [setting["scale"] * settled_frequency(os.path.join(folder, f"line_{label}.txt"), vdd)
                      for label, vdd in SUPPLIES]
            print(f"datasheet_plots: line, {setting['title']}, {corner}: "
                  + ", ".join(f"{value:.5g}" for value in values) + f" {setting['unit']}")
            middle = values[[label for label, _ in SUPPLIES].index("180")]
            axes.plot([vdd for _, vdd in SUPPLIES], [100 * (value / middle - 1) for value in values],
                      marker=MARKERS[corner], label=f"{corner}, {middle:.4g} {setting['unit']} at 1.80 V")
        axes.set_xticks([vdd for _, vdd in SUPPLIES])
        axes.set_title(setting["title"], fontsize=8)
        axes.set_xlabel("VDD (V)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    panels[0].set_ylabel("frequency change from 1.80 V (%)")
    figure.suptitle(f"Frequency against supply, code 64, extracted core, run {run_name(line_root)}", fontsize=8)
    save(figure, path)


def plot_temperature(drift_root, path):
    plt = pyplot()
    figure, panels = plt.subplots(1, 2, figsize=SIZE)
    for axes, setting in zip(panels, RANGES):
        for corner in CORNERS:
            folder = corner_folder(drift_root, corner, setting)
            vdd = read_meta(os.path.join(folder, "drift.meta"))["vdd"]
            values = [setting["scale"] * settled_frequency(os.path.join(folder, f"drift_{label}.txt"), vdd)
                      for label, _ in TEMPERATURES]
            print(f"datasheet_plots: drift, {setting['title']}, {corner}: "
                  + ", ".join(f"{value:.5g}" for value in values) + f" {setting['unit']}")
            axes.plot([temp for _, temp in TEMPERATURES], values, marker=MARKERS[corner],
                      label=f"{corner}, {vdd:.2f} V")
        axes.set_xticks([temp for _, temp in TEMPERATURES])
        axes.set_title(setting["title"], fontsize=8)
        label_axes(axes, setting, "temperature (C)")
    figure.suptitle(f"Frequency against temperature, code 64, extracted core, run {run_name(drift_root)}",
                    fontsize=8)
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

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(4.8, 3.2))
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


def cycle_frequencies(rises, start, stop):
    """(end of each whole period that ends in [start, stop], its frequency in kHz)."""
    found = []
    for earlier, later in zip(rises, rises[1:]):
        if start <= later <= stop:
            found.append((later, 1e-3 / (later - earlier)))
    return found


def plot_range_change(folder, path):
    plt = pyplot()
    meta = read_meta(os.path.join(folder, "range_switch.meta"))
    up, down = meta["edge_up"], meta["edge_down"]
    time, _, rises, _ = clock_edges(os.path.join(folder, "range_switch.txt"), meta["vdd"])

    # Take the first good period after each edge as the range_switch bench measures it
    figures = bench_range_switch(folder)
    print(f"datasheet_plots: range change, first good period {figures['up_us']:.2f} us after RANGE rises "
          f"and {figures['down_us']:.2f} us after it falls")

    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    windows = ((panels[0], up, up - 10e-6, down, figures["up_us"], "RANGE rises (1 MHz to 32 kHz)"),
               (panels[1], down, down - 100e-6, time[-1], figures["down_us"], "RANGE falls (32 kHz to 1 MHz)"))
    for axes, edge, start, stop, recovery, title in windows:
        cycles = cycle_frequencies(rises, start, stop)
        if len(cycles) < 4:
            raise MeasureError(f"{folder}: {len(cycles)} periods end between {1e6 * start:.1f} and {1e6 * stop:.1f} us")
        axes.plot([1e6 * (t - edge) for t, _ in cycles], [value for _, value in cycles], marker=".",
                  markersize=3, linewidth=0.8)
        axes.axvline(0, color="black", linestyle=":", linewidth=0.8)
        axes.axvline(recovery, color="black", linestyle="--", linewidth=0.8)
        axes.set_yscale("log")
        axes.set_xlabel("time from the RANGE edge (us)")
        axes.set_title(f"{title}, first good period {recovery:.1f} us", fontsize=8)
        axes.grid(True, which="both", alpha=0.3)
    panels[0].set_ylabel("frequency of each period (kHz)")
    figure.suptitle(f"RANGE change at tt, code 64, extracted core (dotted: edge, dashed: first good period), "
                    f"run {run_name(folder)}", fontsize=8)
    save(figure, path)


def model_sweep(folder):
    """Frequency of every code in each range from the model with one corner's parameter file."""
    params = os.path.join(folder, "jarro_params.txt")
    if not os.path.isfile(params):
        raise MeasureError(f"{params}: no such parameter file")
    binary = os.path.join(folder, "model_sweep.vvp")
    sources = [os.path.join(ROOT, "benches", "model_sweep_tb.sv"), os.path.join(ROOT, "model", "jarro_model.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, check=True)
    run = subprocess.run(["vvp", "-n", binary, f"+jarro_params={params}"], capture_output=True, text=True)
    sweeps = []
    for name, scale in (("f_mhz", 1.0), ("f_khz_32k", 1e-3)):
        found = dict(re.findall(rf"^{name}_(\d+) = (\S+)$", run.stdout, re.M))
        if run.returncode != 0 or len(found) != 128:
            raise MeasureError(f"{folder}: model sweep failed: {run.stdout[-200:]} {run.stderr[-200:]}")
        sweeps.append([scale * float(found[str(code)]) for code in range(128)])
    return sweeps


def circuit_points(folder, setting):
    """Frequencies in MHz of the whole circuit at codes 0, 64 and 127 from the model bench's record."""
    with open(os.path.join(folder, "command.log")) as handle:
        text = handle.read()
    points = {}
    for code in CODES:
        match = re.search(rf"^circuit_period{setting['figure']}_ns_{code} = (\S+)$", text, re.M)
        if not match:
            raise MeasureError(f"{folder}: no circuit period at code {code} in the {setting['title']}")
        points[code] = 1e3 / float(match.group(1))
    return points


def plot_code(model_root, path):
    plt = pyplot()
    figure, panels = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        folder = os.path.join(model_root, corner)
        sweeps = model_sweep(folder)
        for axes, setting, values in zip(panels, RANGES, sweeps):
            points = circuit_points(folder, setting)
            scaled = [setting["scale"] * value for value in values]
            print(f"datasheet_plots: model, {setting['title']}, {corner}: "
                  + ", ".join(f"f({code}) {scaled[code]:.5g}" for code in CODES)
                  + "; circuit: " + ", ".join(f"f({code}) {setting['scale'] * value:.5g}"
                                              for code, value in points.items()) + f" {setting['unit']}")
            line, = axes.plot(range(128), scaled, linewidth=1.2, label=f"{corner} model")
            axes.plot(list(points), [setting["scale"] * value for value in points.values()], linestyle="none",
                      marker=MARKERS[corner], color=line.get_color(), label=f"{corner} extracted core")
    for axes, setting in zip(panels, RANGES):
        axes.axhline(setting["target"], color="black", linewidth=0.6, linestyle=":")
        axes.set_xticks([0, 32, 64, 96, 127])
        axes.set_title(setting["title"], fontsize=8)
        label_axes(axes, setting, "TRIM code")
        axes.legend(fontsize=6, ncol=2)
    figure.suptitle(f"Frequency against code: model (lines), extracted core (marks), run {run_name(model_root)}",
                    fontsize=8)
    save(figure, path)


def main(argv):
    if len(argv) != 7:
        print("usage: datasheet_plots.py MODEL_SPEC LINE_SPEC DRIFT_SPEC RANGE_RUN STARTUP_RUN OUTPUT_FOLDER",
              file=sys.stderr)
        return 2
    model_root, line_root, drift_root, range_folder, startup_folder, output = argv[1:]
    try:
        plot_code(model_root, os.path.join(output, "frequency_code.png"))
        plot_supply(line_root, os.path.join(output, "frequency_supply.png"))
        plot_temperature(drift_root, os.path.join(output, "frequency_temperature.png"))
        plot_range_change(range_folder, os.path.join(output, "range_change.png"))
        plot_startup(startup_folder, os.path.join(output, "startup.png"))
    except MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
