#!/usr/bin/env python3
"""JARRO period-jitter estimate"""

import math
import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from jarro_measure import (  # noqa: E402
    MeasureError, comparator_delays, crossings, mean, read_meta, read_wrdata)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "jitter_noise.sp")
BOLTZMANN = 1.380649e-23

# Noise runs of the deck: output, injection point
RUNS = ("vth_rl", "vth_ri", "vth_rb", "charge_rb", "comparator")
OPERATING_POINT = ("vth", "trip", "comparator_out", "i_th", "i_charge", "r_string", "r_segment", "vdd")
SEGMENTS_IN_STRING = 10

# Kit resistors whose own .noise output is replaced by 4kTR added by hand
RESISTORS = {
    "r_string": "xladder.xrl",
    "r_input": "xladder.xri",
    "r_bias": "xbias.xrb",
}

# Integration limits and the accumulation counts that the record gives
F_LOW = 1.0
PERIOD_COUNTS = (1, 10, 100)
RESISTOR_TOLERANCE = 0.05
SUM_TOLERANCE = 0.01


# ngspice ASCII raw files

def read_raw(path):
    """Return {name: [value, ...]} of a real ASCII raw file that ngspice wrote."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such raw file")
    with open(path) as handle:
        lines = handle.read().split("\n")
    header, names, index = {}, [], 0
    while index < len(lines) and lines[index].strip() != "Values:":
        line = lines[index]
        if line.startswith("\t") and header.get("Variables") is not None:
            fields = line.split()
            if len(fields) < 2 or fields[0] != str(len(names)):
                raise MeasureError(f"{path}:{index + 1}: bad variable line '{line.strip()[:60]}'")
            names.append(fields[1])
        else:
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise MeasureError(f"{path}: no 'Values:' section")
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: flags '{header.get('Flags')}', expected real")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header")
    if count != len(names) or count < 2 or points < 2:
        raise MeasureError(f"{path}: header gives {count} variables and {points} points, found {len(names)} names")

    # Read one block of values for each point
    fields = " ".join(lines[index + 1:]).split()
    if len(fields) != points * (count + 1):
        raise MeasureError(f"{path}: expected {points * (count + 1)} numbers, found {len(fields)}")
    vectors = {name: [] for name in names}
    for point in range(points):
        block = fields[point * (count + 1):(point + 1) * (count + 1)]
        if block[0] != str(point):
            raise MeasureError(f"{path}: point {point} is labelled '{block[0]}'")
        for name, text in zip(names, block[1:]):
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}: point {point}: '{text}' is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{path}: point {point}: {name} is not finite")
            vectors[name].append(value)
    return vectors


def device_spectra(vectors):
    """Split a noise plot into the frequency, the total and each device's own density (V/rtHz).

    A device's parts (1overf, id, thermal, ...) are dropped, and the devices must add up
    to the total in power."""
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise MeasureError(f"noise plot has no {name}")
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(names)
    devices = {}
    for name in names:
        parents = {name.rsplit(mark, 1)[0] for mark in "._" if mark in name}
        if parents & present:
            continue
        devices[name.split(".", 1)[1] if name.startswith("onoise.") else name[len("onoise_"):]] = vectors[name]
    total = vectors["onoise_spectrum"]
    for point in range(len(total)):
        power = sum(spectrum[point] ** 2 for spectrum in devices.values())
        if abs(power - total[point] ** 2) > SUM_TOLERANCE * total[point] ** 2 + 1e-40:
            raise MeasureError(f"device densities do not add up to the total at point {point}")
    return vectors["frequency"], total, devices


def group(device):
    """The part of the circuit that a noise source belongs to."""
    if ".rbody" in device or ".rhead" in device:
        for label, prefix in RESISTORS.items():
            if device.startswith(f"r.{prefix}"):
                return label
        return "other_resistor"
    for block in ("xmirror", "xbias", "xcomparator1", "xcomparator2"):
        if f".{block}." in device or device.startswith(f"{block}."):
            return block[1:]
    return "bench"


def grouped_power(devices):
    """Sum the devices' power densities (V^2/Hz) by group."""
    groups = {}
    for device, spectrum in devices.items():
        label = group(device)
        power = [value ** 2 for value in spectrum]
        if label in groups:
            groups[label] = [a + b for a, b in zip(groups[label], power)]
        else:
            groups[label] = power
    return groups


def transfer(vectors):
    """Magnitude from the run's injection point to its output, at each frequency."""
    return [out / inp if inp > 0 else 0.0 for out, inp in
            zip(vectors["onoise_spectrum"], vectors["inoise_spectrum"])]


# Integration against the sampling kernels

def interpolate_loglog(frequency, density, at):
    """Density at frequency `at` (log-log between points, flat beyond the ends)."""
    if at <= frequency[0]:
        return density[0]
    if at >= frequency[-1]:
        return density[-1]
    low, high = 0, len(frequency) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if frequency[middle] <= at:
            low = middle
        else:
            high = middle
    a, b = density[low], density[high]
    if a <= 0 or b <= 0:
        share = (at - frequency[low]) / (frequency[high] - frequency[low])
        return a + share * (b - a)
    share = math.log(at / frequency[low]) / math.log(frequency[high] / frequency[low])
    return math.exp(math.log(a) + share * math.log(b / a))


def dirichlet(f, spacing, count):
    """|sum of count samples at this spacing|^2 for a tone at f."""
    x = math.pi * f * spacing
    denominator = math.sin(x)
    if abs(denominator) < 1e-12:
        return float(count * count)
    return (math.sin(count * x) / denominator) ** 2


def window(f, length):
    """|integral over a window of this length|^2 for a tone at f."""
    if f * length < 1e-9:
        return length * length
    return (math.sin(math.pi * f * length) / (math.pi * f)) ** 2


def integrate(frequency, power, spacing, count, shape=None, average=None, finest=None, f_low=F_LOW):
    """Variance of the sum of `count` samples `spacing` apart of a noise with this one-sided
    power density, each sample first weighted by shape(f) (default 1). Above 16 / spacing
    shape is replaced by average(f), its mean over its own ripple, and the samples' kernel by
    its mean, count. finest is the shortest time scale of shape, for the grid."""
    f_high = frequency[-1]
    f_knee = max(f_low, min(0.05 / (count * spacing), f_high))
    f_smooth = max(f_knee, min(16.0 / spacing, f_high))
    shape = shape or (lambda f: 1.0)
    average = average or shape

    def kernel(f):
        return dirichlet(f, spacing, count) * shape(f)

    # Below the knee the kernel is smooth: use a log grid
    grid = log_grid(f_low, f_knee, 50)
    total = trapezoid(grid, [interpolate_loglog(frequency, power, f) * kernel(f) for f in grid])

    # Up to the smooth region the kernel ripples: use a linear grid
    if f_smooth > f_knee:
        step = 1.0 / (32 * count * spacing)
        if finest:
            step = min(step, 1.0 / (32 * finest))
        steps = max(int(math.ceil((f_smooth - f_knee) / step)), 1)
        grid = [f_knee + (f_smooth - f_knee) * n / steps for n in range(steps + 1)]
        total += trapezoid(grid, [interpolate_loglog(frequency, power, f) * kernel(f) for f in grid])

    # Above it the means are enough
    if f_high > f_smooth:
        grid = log_grid(f_smooth, f_high, 50)
        total += trapezoid(grid, [interpolate_loglog(frequency, power, f) * count * average(f) for f in grid])
    return total


def window_average(f):
    return 1.0 / (2 * (math.pi * f) ** 2)


def log_grid(start, stop, per_decade):
    if stop <= start:
        return [start]
    steps = max(int(math.ceil(per_decade * math.log10(stop / start))), 1)
    return [start * (stop / start) ** (n / steps) for n in range(steps + 1)]


def trapezoid(grid, values):
    return sum((grid[n + 1] - grid[n]) * (values[n] + values[n + 1]) / 2 for n in range(len(grid) - 1))


# Operating point, transfers and terms of one corner

BIAS_GROUPS = ("bias", "r_bias")


def ladder_response(folder, frequency):
    """VTH's response to a change of ITH, normalised to 1 at the lowest frequency."""
    points, (real, imaginary) = read_wrdata(os.path.join(folder, "ladder_ac.txt"), 2)
    if len(points) != len(frequency) or any(abs(a / b - 1) > 1e-6 for a, b in zip(points, frequency)):
        raise MeasureError(f"{folder}/ladder_ac.txt: frequencies differ from the noise runs")
    start = complex(real[0], imaginary[0])
    if abs(start) == 0:
        raise MeasureError(f"{folder}/ladder_ac.txt: no response at the lowest frequency")
    return [complex(a, b) / start for a, b in zip(real, imaginary)]


def interpolate_complex(frequency, values, at):
    if at <= frequency[0]:
        return values[0]
    if at >= frequency[-1]:
        return values[-1]
    low, high = 0, len(frequency) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if frequency[middle] <= at:
            low = middle
        else:
            high = middle
    share = math.log(at / frequency[low]) / math.log(frequency[high] / frequency[low])
    return values[low] + share * (values[high] - values[low])


def read_noise_folder(folder):
    """Spectra of one corner's noise run: VTH, comparator input, charging current and the
    reference's relative noise, with the hand-added 4kTR terms in their own groups."""
    point = read_meta(os.path.join(folder, "jitter_op.txt"))
    missing = [name for name in OPERATING_POINT if name not in point]
    if missing:
        raise MeasureError(f"{folder}/jitter_op.txt: no {', '.join(missing)}")
    runs = {run: read_raw(os.path.join(folder, f"noise_{run}.raw")) for run in RUNS}
    frequency = runs["vth_rl"]["frequency"]
    for run, vectors in runs.items():
        if vectors["frequency"] != frequency:
            raise MeasureError(f"noise_{run}.raw: frequency points differ from noise_vth_rl.raw")
    meta = read_meta(os.path.join(folder, "jitter.meta"))
    kelvin = meta["temp"] + 273.15

    # Resistances at this corner
    ratio = point["r_string"] / point["r_segment"]
    if abs(ratio - SEGMENTS_IN_STRING) > 0.01 * SEGMENTS_IN_STRING:
        raise MeasureError(f"ladder string is {ratio:.3f} segments, expected {SEGMENTS_IN_STRING}")
    resistance = {"r_string": point["r_string"], "r_input": point["r_segment"],
                  "r_bias": point["r_segment"] / 2}
    injection = {"r_string": "vth_rl", "r_input": "vth_ri", "r_bias": "vth_rb"}

    # Threshold: transistors from the simulator, each res_high_po by hand
    _, _, devices = device_spectra(runs["vth_rl"])
    simulated = grouped_power(devices)
    threshold = {label: power for label, power in simulated.items() if label not in RESISTORS}
    check = {}
    for label, run in injection.items():
        gain = transfer(runs[run])
        threshold[label] = [4 * BOLTZMANN * kelvin / resistance[label] * g * g for g in gain]
        by_hand = trapezoid(frequency, threshold[label])
        by_simulator = trapezoid(frequency, simulated.get(label, [0.0] * len(frequency)))
        check[label] = by_simulator / by_hand
        if abs(check[label] - 1) > RESISTOR_TOLERANCE:
            raise MeasureError(f"{label}: the simulator's own noise is {check[label]:.3f} of 4kTR by hand")

    # Charging current, in A^2/Hz
    _, _, devices = device_spectra(runs["charge_rb"])
    simulated = grouped_power(devices)
    charge = {label: power for label, power in simulated.items() if label not in RESISTORS}
    gain = transfer(runs["charge_rb"])
    charge["r_bias"] = [4 * BOLTZMANN * kelvin / resistance["r_bias"] * g * g for g in gain]

    # The reference moves every unit alike: keep it apart as a relative noise
    relative = [sum(values) / point["i_charge"] ** 2 for values in zip(*(charge.pop(label) for label in BIAS_GROUPS))]
    threshold_bias = [sum(values) for values in zip(*(threshold.pop(label) for label in BIAS_GROUPS))]
    ladder = ladder_response(folder, frequency)
    index = min(range(len(frequency)), key=lambda n: abs(math.log(frequency[n] / 1e3)))
    check["bias"] = threshold_bias[index] / (relative[index] * point["vth"] ** 2 * abs(ladder[index]) ** 2)

    # Comparator 1 alone, referred to its input by the gain at the lowest frequency
    _, _, devices = device_spectra(runs["comparator"])
    gain = transfer(runs["comparator"])[0]
    if gain < 10:
        raise MeasureError(f"comparator gain at its trip point is {gain:.3g}, not in its linear region")
    own = [0.0] * len(frequency)
    for device, spectrum in devices.items():
        if group(device) == "comparator1":
            own = [a + (value / gain) ** 2 for a, value in zip(own, spectrum)]

    return {
        "frequency": frequency, "point": point, "resistance": resistance, "check": check,
        "threshold": threshold, "charge": charge, "relative": relative, "ladder": ladder,
        "comparator": own, "comparator_gain": gain, "kelvin": kelvin,
    }


def ramp_timing(folder, code=64):
    """Ramp slope at the crossing, period and ramp time from the comparator bench's record."""
    meta = read_meta(os.path.join(folder, "comparator.meta"))
    path = os.path.join(folder, f"comparator_{code}.txt")
    time, (ramp1, _, threshold, _, _) = read_wrdata(path, 5)
    difference = [r - v for r, v in zip(ramp1, threshold)]
    passes = crossings(time, difference, 0.0, "rise")[2:]
    if len(passes) < 3:
        raise MeasureError(f"{path}: {len(passes)} crossings of RAMP1 after the first two, need 3")

    # Fit the slope over the last 40 mV before each crossing
    slopes = []
    for edge in passes:
        points = [(t, d) for t, d in zip(time, difference) if edge - 200e-9 <= t <= edge and d >= -0.04]
        if len(points) < 5:
            raise MeasureError(f"{path}: {len(points)} points in the fit before the crossing at {edge:.4g} s")
        t_mean = mean([t for t, _ in points])
        d_mean = mean([d for _, d in points])
        slope = (sum((t - t_mean) * (d - d_mean) for t, d in points)
                 / sum((t - t_mean) ** 2 for t, _ in points))
        slopes.append(slope)
    period = (passes[-1] - passes[0]) / (len(passes) - 1)
    delay = max(comparator_delays(path, meta["vdd"]))
    return {"slope": mean(slopes), "period": period, "ramp_time": period / 2 - delay, "delay": delay}


def terms(noise, timing, count, f_low=F_LOW):
    """Variance (s^2) of the sum of `count` periods, by term and by group inside each term.
    count = 0 gives one half period alone."""
    frequency = noise["frequency"]
    slope, period, ramp = timing["slope"], timing["period"], timing["ramp_time"]
    current, threshold = noise["point"]["i_charge"], noise["point"]["vth"]
    halves = max(2 * count, 1)
    result = {"threshold": {}, "comparator": {}, "ramp": {}, "bias": {}}

    for label, power in noise["threshold"].items():
        result["threshold"][label] = integrate(frequency, power, period / 2, halves, f_low=f_low) / slope ** 2

    # Each comparator decides once a period
    if count:
        result["comparator"]["comparators"] = 2 * integrate(
            frequency, noise["comparator"], period, count, f_low=f_low) / slope ** 2
    else:
        result["comparator"]["comparators"] = integrate(frequency, noise["comparator"], period, 1, f_low=f_low) / slope ** 2

    for label, power in noise["charge"].items():
        result["ramp"][label] = integrate(
            frequency, power, period / 2, halves, lambda f: window(f, ramp), window_average, ramp, f_low) / current ** 2

    # The reference raises VTH through the ladder and the ramp's slope at once
    def bias_shape(f):
        lag = complex(math.cos(math.pi * f * ramp), -math.sin(math.pi * f * ramp))
        average = ramp if f * ramp < 1e-9 else math.sin(math.pi * f * ramp) / (math.pi * f)
        return abs(threshold / slope * interpolate_complex(frequency, noise["ladder"], f) - lag * average) ** 2

    def bias_average(f):
        return (abs(threshold / slope * interpolate_complex(frequency, noise["ladder"], f)) ** 2
                + window_average(f))

    result["bias"]["reference"] = integrate(
        frequency, noise["relative"], period / 2, halves, bias_shape, bias_average, ramp, f_low)
    return result


def total(variances):
    return sum(sum(term.values()) for term in variances.values())


# Command bench: run the deck at this corner

def measure(folder):
    shutil.copy(DECK, os.path.join(folder, "jitter_noise.sp"))
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = os.environ.get(variable)
        if not source or not os.path.isfile(source):
            raise MeasureError(f"${variable} names no file")
        if os.path.abspath(source) != os.path.abspath(os.path.join(folder, name)):
            shutil.copy(source, os.path.join(folder, name))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    with open(os.path.join(folder, "jitter.meta"), "w") as handle:
        handle.write(f"temp = {float(os.environ.get('SIGNOFF_TEMP', '27'))}\n")

    # Run ngspice and refuse any error in its log
    print("jitter: running benches/jitter_noise.sp", file=sys.stderr)
    with open(os.path.join(folder, "jitter_noise.log"), "w") as log:
        status = subprocess.call(["ngspice", "-b", "jitter_noise.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "jitter_noise.log")) as log:
        errors = [line.strip() for line in log if line.lower().startswith("error") or "failed!" in line]
    if status or errors:
        raise MeasureError(f"ngspice exit {status}: {errors[:3]}")

    noise = read_noise_folder(folder)
    frequency = noise["frequency"]
    figures = {
        "vth_noise_uv": 1e6 * math.sqrt(sum(trapezoid(frequency, p) for p in noise["threshold"].values())),
        "comparator_noise_uv": 1e6 * math.sqrt(trapezoid(frequency, noise["comparator"])),
        "comparator_gain": noise["comparator_gain"],
        "bias_check": noise["check"]["bias"],
        "i_charge_ua": 1e6 * noise["point"]["i_charge"],
    }
    for label in RESISTORS:
        figures[f"{label}_sim_to_hand"] = noise["check"][label]
    return figures


# Report over corners

def report(pairs):
    lines = []
    add = lines.append
    add("# Generated by 'make jitter' (tools/jitter.py). An estimate from .noise, with each res_high_po's")
    add("# 4kTR added by hand, on the extracted core: ngspice has no periodic noise analysis.")
    add("")
    add("Each half period ends when a ramp crosses VTH, and the next ramp starts from reset, so a")
    add("half period's error is the noise voltage at the decision divided by the ramp's slope. The")
    add("terms below are added in power:")
    add("")
    add("- threshold: VTH noise from the N_L units and the comparators (.noise), and the 4kTR of")
    add("  R_L and of the series segment R_I, each through its own transfer to VTH (by hand).")
    add("- comparator: comparator 1's own devices, referred to RAMP1 by its gain at 1 Hz and")
    add("  integrated over its own bandwidth. There are two comparators, one decision each a period.")
    add("- ramp: the charging current's noise integrated over each ramp and divided by I_C.")
    add("- bias: the reference's noise (its transistors and the 4kTR of R_B by hand) moves every unit")
    add("  alike, so it raises VTH through the ladder and the slope at once. The two are subtracted")
    add("  tone by tone, and slow reference noise cancels.")
    add("")
    add("The kit's res_high_po is not silent in .noise on this ngspice: its rbody and rhead make")
    add("thermal noise. The simulator's own resistor noise is therefore dropped, 4kTR is added by hand")
    add("in its place, and the ratio of the two is printed for each resistor (1.000 means equal).")
    add("Consecutive halves see the same VTH and the same charging units, so they are not")
    add("independent. N periods are summed exactly from the spectra from 1 Hz to 10 GHz, so the")
    add("flicker noise of the unit array and the comparators makes the error grow faster than the")
    add("square root of N. Noise below 1 Hz (records longer than a second) is left out.")
    add("")
    for corner, noise_folder, comparator_folder in pairs:
        print(f"jitter: {corner}", file=sys.stderr)
        noise = read_noise_folder(noise_folder)
        timing = ramp_timing(comparator_folder)
        point, resistance, check = noise["point"], noise["resistance"], noise["check"]
        add(f"## {corner}")
        add("")
        add(f"noise run        {os.path.relpath(noise_folder, ROOT)}")
        add(f"ramp run         {os.path.relpath(comparator_folder, ROOT)} (code 64)")
        add(f"VTH              {point['vth']:.4f} V (comparator 1 trips at {point['trip']:.4f} V, "
            f"gain {noise['comparator_gain']:.0f} to its second stage)")
        add(f"charging         {1e6 * point['i_charge']:.4f} uA, slope {1e-6 * timing['slope']:.4f} V/us at the crossing")
        add(f"period           {1e6 * timing['period']:.4f} us, ramp time {1e6 * timing['ramp_time']:.4f} us, "
            f"comparator delay {1e9 * timing['delay']:.1f} ns")
        add(f"resistors        R_L {resistance['r_string'] / 1e3:.1f} kOhm, R_I {resistance['r_input'] / 1e3:.2f} kOhm, "
            f"R_B {resistance['r_bias'] / 1e3:.2f} kOhm at {noise['kelvin']:.2f} K")
        add(f"simulator/hand   R_L {check['r_string']:.3f}, R_I {check['r_input']:.3f}, R_B {check['r_bias']:.3f} "
            "(each resistor's own thermal noise at VTH)")
        add(f"reference check  {check['bias']:.3f} (its noise at VTH against its relative noise on I_C "
            "through the ladder, 1 kHz)")
        add("")

        counts = (0,) + PERIOD_COUNTS
        table = {count: terms(noise, timing, count) for count in counts}
        names = ["half period"] + [f"N = {count}" for count in PERIOD_COUNTS]
        add(f"{'term / source (rms ps)':32s}" + "".join(f"{name:>12s}" for name in names))
        for term in ("threshold", "comparator", "ramp", "bias"):
            for label in sorted(table[1][term]):
                if all(table[count][term][label] < 0.05e-12 ** 2 for count in counts):
                    continue
                row = "".join(f"{1e12 * math.sqrt(table[count][term][label]):12.1f}" for count in counts)
                add(f"{term + ' / ' + label:32s}{row}")
        add(f"{'total':32s}" + "".join(f"{1e12 * math.sqrt(total(table[count])):12.1f}" for count in counts))
        add(f"{'total in ppm of the span':32s}{'':12s}" + "".join(
            f"{1e6 * math.sqrt(total(table[count])) / (count * timing['period']):12.1f}" for count in PERIOD_COUNTS))
        add("")
        add(f"period jitter    {1e12 * math.sqrt(total(table[1])):.1f} ps rms, against "
            f"{1e12 * math.sqrt(2 * total(table[0])):.1f} ps if the two halves were independent")
        add("")
    return "\n".join(lines)


def main(argv):
    try:
        if len(argv) == 2 and argv[1] == "measure":
            figures = measure(os.environ.get("SIGNOFF_DIR", "."))
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            return 0
        if len(argv) >= 3 and argv[1] == "report":
            pairs = []
            for argument in argv[2:]:
                corner, equals, folders = argument.partition("=")
                noise_folder, comma, comparator_folder = folders.partition(",")
                if not equals or not comma:
                    raise MeasureError(f"expected CORNER=NOISE_FOLDER,COMPARATOR_FOLDER, got '{argument}'")
                pairs.append((corner, noise_folder, comparator_folder))
            print(report(pairs))
            return 0
    except MeasureError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    print("usage: jitter.py measure | report CORNER=NOISE_FOLDER,COMPARATOR_FOLDER ...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
