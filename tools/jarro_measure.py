#!/usr/bin/env python3
"""JARRO waveform measurements"""

import math
import os
import sys


class MeasureError(Exception):
    pass


# Waveform files

def read_wrdata(path, count=None):
    """Return (time, [trace, ...]) from an ngspice wrdata file."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")
    time, traces = [], None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            try:
                fields = [float(field) for field in line.split()]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in '{line[:60]}'")
            if len(fields) < 2 or len(fields) % 2:
                raise MeasureError(f"{path}:{number}: expected time/value pairs, got {len(fields)} columns")
            if traces is None:
                traces = [[] for _ in range(len(fields) // 2)]
            if len(fields) // 2 != len(traces):
                raise MeasureError(f"{path}:{number}: column count changed")
            if any(not math.isfinite(value) for value in fields):
                raise MeasureError(f"{path}:{number}: value is not finite")
            if time and fields[0] < time[-1]:
                raise MeasureError(f"{path}:{number}: time runs backwards")
            time.append(fields[0])
            for index, trace in enumerate(traces):
                trace.append(fields[2 * index + 1])
    if traces is None or len(time) < 2:
        raise MeasureError(f"{path}: no data")
    if count is not None and len(traces) != count:
        raise MeasureError(f"{path}: expected {count} traces, found {len(traces)}")
    return time, traces


def read_meta(path):
    """Return the 'name = number' lines of a file that a deck wrote as a dict."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("#"):
                continue
            name, equals, text = line.partition("=")
            try:
                if not equals:
                    raise ValueError
                values[name.strip()] = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: expected 'name = number', got '{line.strip()[:60]}'")
    return values


# Edges and periods

def crossings(time, value, level, edge):
    """Times at which value crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge '{edge}'")
    found = []
    for index in range(1, len(time)):
        before, after = value[index - 1], value[index]
        if edge == "rise" and not (before < level <= after):
            continue
        if edge == "fall" and not (before > level >= after):
            continue
        share = (level - before) / (after - before)
        found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def periods(edges):
    return [later - earlier for earlier, later in zip(edges, edges[1:])]


def mean(values):
    if not values:
        raise MeasureError("mean of no values")
    return sum(values) / len(values)


def spread_pct(values, reference=None):
    """Peak-to-peak of values in percent of reference (default: their mean)."""
    if not values:
        raise MeasureError("spread of no values")
    reference = mean(values) if reference is None else reference
    if reference == 0:
        raise MeasureError("spread against a zero reference")
    return 100.0 * (max(values) - min(values)) / abs(reference)


def check_settled(period_list, count=5, tolerance_pct=0.05):
    """Raise unless the first and last `count` periods agree in mean within tolerance_pct."""
    if len(period_list) < 2 * count:
        raise MeasureError(f"settling check needs {2 * count} periods, found {len(period_list)}")
    first, last = mean(period_list[:count]), mean(period_list[-count:])
    change = 100.0 * abs(last - first) / last
    if change > tolerance_pct:
        raise MeasureError(f"not settled: first and last {count} periods differ by {change:.3f}%")
    return change


def duty_pct(rises, falls, first_rise, count):
    """High share of `count` whole periods starting at rises[first_rise]."""
    if first_rise + count >= len(rises):
        raise MeasureError(f"duty cycle needs {count} whole periods after edge {first_rise}")
    start, stop = rises[first_rise], rises[first_rise + count]
    high = 0.0
    for index in range(first_rise, first_rise + count):
        fall = [edge for edge in falls if rises[index] < edge < rises[index + 1]]
        if len(fall) != 1:
            raise MeasureError(f"period starting at {rises[index]:.4g} s has {len(fall)} falling edges")
        high += fall[0] - rises[index]
    return 100.0 * high / (stop - start)


def average(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"averaging window {start:.4g} to {stop:.4g} s outside the record")
    points = [(start, interpolate(time, value, start))]
    points += [(t, v) for t, v in zip(time, value) if start < t < stop]
    points.append((stop, interpolate(time, value, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def interpolate(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.4g} s outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return value[high]
    share = (at - time[low]) / (time[high] - time[low])
    return value[low] + share * (value[high] - value[low])


# Start-up figures

def start_time(rises, t_ref, settled_period, tolerance=0.02):
    """End of the first period beginning at or after t_ref after which every period
    stays within tolerance of settled_period, less t_ref."""
    if settled_period <= 0:
        raise MeasureError("settled period must be positive")
    for index in range(len(rises) - 1):
        if rises[index] < t_ref:
            continue
        rest = periods(rises[index:])
        if all(abs(period - settled_period) <= tolerance * settled_period for period in rest):
            return rises[index + 1] - t_ref
    raise MeasureError("no period after the reference time settles within tolerance")


def settle_time(time, value, t_ref, floor, tolerance=0.02):
    """Time from t_ref after which value stays within tolerance of its final value
    (the mean of the record's last 2%), 0 if settled before t_ref."""
    if t_ref >= time[-1]:
        raise MeasureError(f"reference time {t_ref:.4g} s is past the end of the record")
    tail = [v for t, v in zip(time, value) if t >= time[-1] - 0.02 * (time[-1] - time[0])]
    final = mean(tail)

    # A reference still off at the end has not started within the record, so the
    # record's length after t_ref is the least that the true figure can be.
    if final < floor:
        print(f"final value {final:.4g} is under the floor {floor:.4g}: never started, "
              f"figure is the record length after t_ref", file=sys.stderr)
        return time[-1] - t_ref
    band = tolerance * final
    last_out = None
    for index in range(len(time) - 1, -1, -1):
        if abs(value[index] - final) > band:
            last_out = index
            break
    if last_out is None:
        return 0.0
    if last_out == len(time) - 1:
        raise MeasureError("record ends outside the settling band")

    # Interpolate the entry into the band
    level = final - band if value[last_out] < final else final + band
    t0, t1 = time[last_out], time[last_out + 1]
    v0, v1 = value[last_out], value[last_out + 1]
    entered = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    return max(0.0, entered - t_ref)


# Bench figures

def clock_edges(path, vdd, traces=1):
    time, values = read_wrdata(path, traces)
    level = vdd / 2
    rises = crossings(time, values[0], level, "rise")
    falls = crossings(time, values[0], level, "fall")
    return time, values, rises, falls


def settled_periods(path, vdd, skip=2, count=10, traces=1):
    """Edges of a free-running record, checked for settling; the measured window is its last `count` periods."""
    time, values, rises, falls = clock_edges(path, vdd, traces)
    record = periods(rises)[skip:]
    if len(record) < count:
        raise MeasureError(f"{path}: {len(record)} periods after the first {skip}, need {count}")
    check_settled(record)
    first = len(rises) - 1 - count
    return time, values, rises, falls, first


def frequency_mhz(rises, first, count):
    return count / (rises[first + count] - rises[first]) / 1e6


def bench_osc(folder):
    meta = read_meta(os.path.join(folder, "osc.meta"))
    vdd, count = meta["vdd"], 10

    # A clock that stopped gets the highest frequency its record allows
    path = os.path.join(folder, "osc.txt")
    time, (clock, supply, threshold), rises, _ = clock_edges(path, vdd, traces=3)
    if len(rises) < 3:
        span = time[-1] - time[0]
        print(f"{path}: the clock stopped ({len(rises)} rising edges in {1e6 * span:.6g} us), so the figure "
              f"is the frequency of one period as long as the record", file=sys.stderr)
        return {
            "freq_mhz": 1 / span / 1e6,
            "freq_khz": 1 / span / 1e3,
            "idd_ua": -1e6 * average(time, supply, time[0], time[-1]),
            "vth_v": average(time, threshold, time[0], time[-1]),
        }

    time, (clock, supply, threshold), rises, falls, first = settled_periods(
        os.path.join(folder, "osc.txt"), vdd, count=count, traces=3)
    start, stop = rises[first], rises[first + count]
    return {
        "freq_mhz": frequency_mhz(rises, first, count),
        "freq_khz": 1e3 * frequency_mhz(rises, first, count),
        "duty_pct": duty_pct(rises, falls, first, count),
        "idd_ua": -1e6 * average(time, supply, start, stop),
        "vth_v": average(time, threshold, start, stop),
    }


def bench_line(folder):
    result = {}
    for label, vdd in (("162", 1.62), ("180", 1.80), ("198", 1.98)):
        _, _, rises, _, first = settled_periods(os.path.join(folder, f"line_{label}.txt"), vdd)
        result[f"f{label}_mhz"] = frequency_mhz(rises, first, 10)
    values = list(result.values())
    result["change_pct"] = spread_pct(values, result["f180_mhz"])
    return result


def bench_trim(folder):
    meta = read_meta(os.path.join(folder, "trim.meta"))
    result = {}
    for code, name in ((0, "fmin_mhz"), (127, "fmax_mhz")):
        _, _, rises, _, first = settled_periods(os.path.join(folder, f"trim_{code}.txt"), meta["vdd"])
        result[name] = frequency_mhz(rises, first, 10)
        result[name.replace("_mhz", "_khz")] = 1e3 * result[name]
    return result


def bench_drift(folder):
    meta = read_meta(os.path.join(folder, "drift.meta"))
    result = {}
    for label in ("m40", "27", "85"):
        _, _, rises, _, first = settled_periods(os.path.join(folder, f"drift_{label}.txt"), meta["vdd"])
        result[f"f{label}_mhz"] = frequency_mhz(rises, first, 10)
    result["change_pct"] = spread_pct(list(result.values()), result["f27_mhz"])
    return result


def ripple_clean(path, vdd, skip=2):
    """The clean run that every phase repeats up to its ripple: check that it has settled
    after `skip` periods, and return that number of rising edges."""
    _, _, rises, _ = clock_edges(path, vdd)
    check_settled(periods(rises)[skip:])
    return skip


def ripple_record(path, vdd, t_on, settled_edges, count=40):
    """Periods of one ripple run: `count` periods from the one in progress when the
    ripple starts, which must come after the clean run's settled edges."""
    _, _, rises, _ = clock_edges(path, vdd)
    before = [index for index, edge in enumerate(rises) if edge <= t_on]
    if len(before) <= settled_edges:
        raise MeasureError(f"{path}: the ripple starts after {len(before)} rising edges, "
                           f"before the clean run has settled ({settled_edges + 1} needed)")
    record = periods(rises[before[-1]:])[:count]
    if len(record) < count:
        raise MeasureError(f"{path}: {len(record)} periods after the ripple starts, need {count}")
    return record


def bench_ripple(folder):
    meta = read_meta(os.path.join(folder, "ripple.meta"))
    phases = int(meta["phases"])
    if phases < 1:
        raise MeasureError("ripple.meta: no phases")
    settled_edges = ripple_clean(os.path.join(folder, "ripple_clean.txt"), meta["vdd"])
    pooled, result = [], {}
    for phase in range(phases):
        if f"t_on{phase}" not in meta:
            raise MeasureError(f"ripple.meta: no start time for phase {phase}")
        record = ripple_record(os.path.join(folder, f"ripple_{phase}.txt"), meta["vdd"],
                               meta[f"t_on{phase}"], settled_edges)
        result[f"phase{phase}_pp_pct"] = spread_pct(record)
        pooled += record
    result["period_pp_pct"] = spread_pct(pooled)
    return result


def bench_startup(folder):
    meta = read_meta(os.path.join(folder, "startup.meta"))
    vdd, tramp = meta["vdd"], meta["tramp"]
    _, _, rises, _ = clock_edges(os.path.join(folder, "startup.txt"), vdd)
    flat = [edge for edge in rises if edge >= tramp]
    if len(flat) < 11:
        raise MeasureError(f"startup.txt: {max(len(flat) - 1, 0)} periods on the flat supply, need 10")
    settled = mean(periods(flat)[-10:])
    t_ref = tramp * 1.62 / vdd
    return {"start_us": 1e6 * start_time(rises, t_ref, settled)}


def bench_bias(folder):
    meta = read_meta(os.path.join(folder, "bias.meta"))
    vdd, floor = meta["vdd"], meta["floor"]
    cases = {
        "ramp1u": meta["tramp_fast"] * 1.62 / vdd,
        "ramp100u": meta["tramp_slow"] * 1.62 / vdd,
        "release": meta["t_release"],
    }
    result = {}
    lowest = {"pa": math.inf, "pb": math.inf, "tail": math.inf}
    for case, t_ref in cases.items():
        time, (current, pa, pb, tail1, tail2) = read_wrdata(os.path.join(folder, f"bias_{case}.txt"), 5)
        result[f"{case}_us"] = 1e6 * settle_time(time, [abs(value) for value in current], t_ref, floor)
        lowest["pa"] = min(lowest["pa"], min(pa))
        lowest["pb"] = min(lowest["pb"], min(pb))
        lowest["tail"] = min(lowest["tail"], min(tail1), min(tail2))
    result["start_us"] = max(result.values())

    # Report the node minima over all three runs
    for node, value in lowest.items():
        result[f"{node}_min_v"] = value
    return result


def bench_mirror(folder):
    result = {}
    for label in ("m40", "85"):
        sweep, (current,) = read_wrdata(os.path.join(folder, f"mirror_{label}.txt"), 1)
        if sweep[0] > 1e-3:
            raise MeasureError(f"mirror_{label}.txt: sweep starts at {sweep[0]:.3g} V, not 0 V")
        result[f"error_{label}_pct"] = spread_pct(current, current[0])
    result["sum_error_pct"] = max(result.values())
    return result


def comparator_delays(path, vdd, skip=2):
    """Delays from each ramp crossing the threshold to its comparator output at vdd/2."""
    time, (ramp1, ramp2, threshold, set_out, reset_out) = read_wrdata(path, 5)
    delays = []
    for ramp, output in ((ramp1, set_out), (ramp2, reset_out)):
        difference = [r - v for r, v in zip(ramp, threshold)]
        inputs = crossings(time, difference, 0.0, "rise")[skip:]
        outputs = crossings(time, output, vdd / 2, "rise")
        if len(inputs) < 3:
            raise MeasureError(f"{path}: {len(inputs)} threshold crossings after the first {skip}")
        pairs = []
        for edge in inputs:
            later = [out for out in outputs if out >= edge]
            if not later:
                continue
            pairs.append(later[0] - edge)
        if len(pairs) < 3:
            raise MeasureError(f"{path}: comparator output follows only {len(pairs)} crossings")
        delays.append(mean(pairs))
    return delays


def bench_comparator(folder):
    meta = read_meta(os.path.join(folder, "comparator.meta"))
    result = {}
    for code in (0, 64, 127):
        delays = comparator_delays(os.path.join(folder, f"comparator_{code}.txt"), meta["vdd"])
        result[f"delay{code}_ns"] = 1e9 * max(delays)
    result["delay_ns"] = max(result.values())
    return result


# Recovery after an event

def meta_values(meta, path, *names):
    missing = [name for name in names if name not in meta]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return [meta[name] for name in names]


def edges_between(rises, start, stop):
    return [edge for edge in rises if start <= edge <= stop]


def steady_period(edges, count, label):
    """Mean of the last `count` periods of edges, which must agree within 0.5%."""
    record = periods(edges)
    if len(record) < count:
        raise MeasureError(f"{label}: {len(record)} periods, need {count}")
    last = record[-count:]
    spread = spread_pct(last)
    if spread > 0.5:
        raise MeasureError(f"{label} has not settled: its last {count} periods spread {spread:.3g}%")
    return mean(last)


def window_length(label, t_ref, t_end, why):
    print(f"{label}: {why}, so the figure is the window's length, "
          f"{1e6 * (t_end - t_ref):.6g} us", file=sys.stderr)
    return t_end - t_ref


def stopped(edges):
    """Why the clock of a window counts as stopped (fewer than 4 periods), or ''."""
    return f"the clock runs {max(len(edges) - 1, 0)} periods" if len(edges) < 5 else ""


def recovery_time(rises, t_ref, t_end, settled, label):
    """Time from t_ref to the end of the first good period in the window up to t_end,
    and whether one was found."""
    inside = edges_between(rises, t_ref, t_end)
    if stopped(inside):
        return window_length(label, t_ref, t_end, stopped(inside)), False
    try:
        return start_time(inside, t_ref, settled), True
    except MeasureError:
        return window_length(label, t_ref, t_end, "no period settles within 2%"), False


def longest_half(time, rises, falls, after):
    """Longest time between successive crossings that ends after `after`, and its end.
    A half period still running at the end of the record counts up to that end."""
    edges = sorted(rises + falls) + [time[-1]]
    found = (0.0, after)
    for earlier, later in zip(edges, edges[1:]):
        if later > after and later - earlier > found[0]:
            found = (later - earlier, later)
    return found


def bench_range_switch(folder):
    path = os.path.join(folder, "range_switch.meta")
    vdd, edge_up, edge_down = meta_values(read_meta(path), path, "vdd", "edge_up", "edge_down")
    if edge_down <= edge_up:
        raise MeasureError(f"{path}: edge_down ({edge_down:.6g} s) must come after edge_up ({edge_up:.6g} s)")
    time, _, rises, falls = clock_edges(os.path.join(folder, "range_switch.txt"), vdd)
    if not time[0] < edge_up or edge_down >= time[-1]:
        raise MeasureError(f"range_switch.txt: the RANGE edges lie outside the record "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")

    # Settle and recover in each new range
    result, settled = {}, {}
    for name, start, stop, words in (("up", edge_up, edge_down, "32 kHz"),
                                     ("down", edge_down, time[-1], "1 MHz")):
        label = f"the {words} window after edge_{name}"
        inside = edges_between(rises, start, stop)
        if stopped(inside):
            result[f"{name}_us"] = 1e6 * window_length(label, start, stop, stopped(inside))
            continue
        count = 5 if words == "1 MHz" and len(inside) - 1 >= 12 else 3
        settled[name] = steady_period(inside, count, label)
        result[f"{name}_us"] = 1e6 * recovery_time(rises, start, stop, settled[name], label)[0]
    result["switch_us"] = max(result["up_us"], result["down_us"])
    figures = ", ".join(f"{name} {value:.6g}" for name, value in result.items())

    # Judge stalls against the settled 32 kHz period, twice its half period
    if "up" not in settled:
        raise MeasureError(f"stall: the clock stopped after edge_up ({figures})")
    if "down" in settled and settled["down"] >= settled["up"]:
        raise MeasureError(f"the clock after edge_up ({1e6 * settled['up']:.6g} us) is no slower than after "
                           f"edge_down ({1e6 * settled['down']:.6g} us): RANGE edges swapped")
    half, end = longest_half(time, rises, falls, edge_up)
    result["longest_half_us"] = 1e6 * half
    if half > settled["up"]:
        raise MeasureError(f"stall: a half period of {1e6 * half:.6g} us ending at {1e6 * end:.6g} us is longer "
                           f"than the settled 32 kHz period, {1e6 * settled['up']:.6g} us ({figures})")
    return result


def bench_brownout(folder):
    path = os.path.join(folder, "brownout.meta")
    meta = read_meta(path)
    vdd, dips = meta_values(meta, path, "vdd", "dips")
    if dips != int(dips) or dips < 1:
        raise MeasureError(f"{path}: dips must be a whole number of at least 1, not {dips:g}")
    names = [(f"dip{k}_level", f"dip{k}_start", f"dip{k}_return") for k in range(int(dips))]
    table = [meta_values(meta, path, *keys) for keys in names]
    time, _, rises, _ = clock_edges(os.path.join(folder, "brownout.txt"), vdd)

    # Check the order of the dips
    ends = [start for _, start, _ in table[1:]] + [time[-1]]
    previous = time[0]
    for k, ((_, start, back), end) in enumerate(zip(table, ends)):
        if not previous < start < back < end:
            raise MeasureError(f"{path}: dip {k} does not fall between the previous window and the next dip "
                               f"(start {start:.6g} s, return {back:.6g} s)")
        previous = back

    # Measure each dip against the clock just before it
    result, recovered = {}, True
    for k, ((level, start, back), end) in enumerate(zip(table, ends)):
        name = f"dip{round(100 * level):03d}_us"
        if name in result or not 0 <= level < 10:
            raise MeasureError(f"{path}: dip {k} level {level:g} V repeats or lies outside 0 to 9.99 V")
        if not recovered:
            raise MeasureError(f"dip {k} has no settled reference, because the clock never recovered from "
                               f"dip {k - 1} ({', '.join(f'{key} {value:.6g}' for key, value in result.items())})")
        settled = steady_period(edges_between(rises, time[0], start), 5, f"the clock before dip {k}")
        seconds, recovered = recovery_time(rises, back, end, settled, f"dip {k} ({level:g} V)")
        result[name] = 1e6 * seconds
    result["recover_us"] = max(result.values())
    return result


BENCHES = {
    "osc": bench_osc,
    "line": bench_line,
    "ripple": bench_ripple,
    "startup": bench_startup,
    "trim": bench_trim,
    "drift": bench_drift,
    "comparator": bench_comparator,
    "bias": bench_bias,
    "mirror": bench_mirror,
    "range_switch": bench_range_switch,
    "brownout": bench_brownout,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: jarro_measure.py {{{'|'.join(BENCHES)}}} [run folder]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"jarro_measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
