#!/usr/bin/env python3
"""JARRO model and calibration benches"""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from jarro_measure import (MeasureError, crossings, frequency_mhz, interpolate, mean,
                           read_meta, read_wrdata, settled_periods)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = (0, 64, 127)
BIT_CODES = (1, 2, 4, 8, 16, 32, 64)
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PARAMETER_NAMES = (["c1", "c2", "cs_0", "cs_64", "cs_127", "vth_0", "vth_64", "vth_127", "i_fixed"]
                   + [f"i_bit{index}" for index in range(7)] + ["td_a", "td_b"])

# Each range's key suffix, time scale (the harness's), first guess of the ramp capacitance, and
# whole-circuit record in model periods with the periods skipped before the ten measured. Every
# time in a block deck is its 1 MHz value times the range's time scale. The 32 kHz record is
# kept short because its first period is already within 0.02% of the settled one.
RANGES = {
    0: {"label": "1 MHz", "suffix": "", "time_scale": 1.0, "cap_guess": 1.65e-12,
        "record": 14, "skip": 2},
    1: {"label": "32 kHz", "suffix": "_32k", "time_scale": 30.5, "cap_guess": 6.4e-12,
        "record": 12.2, "skip": 1},
}

# First guesses that only place the bench's edges. A forced ramp is held rising for
# HOLD_PAST_CROSSING after it crosses, well past the slowest comparator and latch, because a
# ramp reset before the phase changes would take the comparator's overdrive away.
DELAY_GUESS = 20e-9
HOLD_PAST_CROSSING = 100e-9

DELAY_STEP = 2e-9
MEASURED_PERIODS = 10

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


# Straight lines and fits

def fit_line(time, value, start, stop):
    """Least-squares slope and intercept of value over start <= time <= stop."""
    points = [(t, v) for t, v in zip(time, value) if start <= t <= stop]
    if len(points) < 5:
        raise MeasureError(f"line fit over {start:.4g} to {stop:.4g} s has {len(points)} points")
    count = len(points)
    t_mean = sum(t for t, _ in points) / count
    v_mean = sum(v for _, v in points) / count
    spread = sum((t - t_mean) ** 2 for t, _ in points)
    slope = sum((t - t_mean) * (v - v_mean) for t, v in points) / spread
    return slope, v_mean - slope * t_mean


def fit_delay(slopes, delays):
    """td_a and td_b of t_d = td_a + td_b / sqrt(slope), least squares."""
    if len(slopes) != len(delays) or len(slopes) < 2:
        raise MeasureError("delay fit needs at least two slopes with a delay each")
    if min(slopes) <= 0:
        raise MeasureError("delay fit needs positive slopes")
    x = [1 / math.sqrt(slope) for slope in slopes]
    x_mean, y_mean = mean(x), mean(delays)
    spread = sum((value - x_mean) ** 2 for value in x)
    if spread == 0:
        raise MeasureError("delay fit needs different slopes")
    b = sum((xi - x_mean) * (yi - y_mean) for xi, yi in zip(x, delays)) / spread
    return y_mean - b * x_mean, b


# Block measurements

def phase_starts(time, phase1, phase2, vdd):
    """Sorted (time, side) of each phase change: side 1 starts as PH1 rises, side 2 as PH2 rises."""
    starts = [(t, 1) for t in crossings(time, phase1, vdd / 2, "rise")]
    starts += [(t, 2) for t in crossings(time, phase2, vdd / 2, "rise")]
    return sorted(starts)


def charge_phases(time, ramps, phase1, phase2, vdd, skip=1):
    """Slope, starting step and SUM's voltage of each whole phase after the first `skip`.

    Each ramp is fitted over the middle of its phase. The starting step is the fitted line at the
    phase change, and SUM's voltage is the other ramp's line at the same moment.
    """
    starts = phase_starts(time, phase1, phase2, vdd)
    if any(a[1] == b[1] for a, b in zip(starts, starts[1:])):
        raise MeasureError("phases do not alternate")
    lines = []
    for (start, side), (stop, _) in zip(starts, starts[1:]):
        length = stop - start
        lines.append((start, stop, side, fit_line(time, ramps[side - 1], start + 0.15 * length,
                                                  stop - 0.1 * length)))
    phases = []
    for previous, current in zip(lines, lines[1:]):
        start, _, side, (slope, offset) = current
        previous_slope, previous_offset = previous[3]
        sum_voltage = previous_slope * start + previous_offset
        step = slope * start + offset
        if slope <= 0 or sum_voltage <= 0:
            raise MeasureError(f"ramp {side} at {start:.4g} s does not rise")
        phases.append({"side": side, "slope": slope, "step": step, "sum": sum_voltage})
    phases = phases[skip:]
    if not {1, 2} <= {phase["side"] for phase in phases}:
        raise MeasureError(f"need whole phases of both ramps after the first {skip}, found {len(phases)}")
    return phases


def ramp_capacitances(phases, current):
    """Ramp capacitance of each side and SUM's capacitance, from the slopes and starting steps."""
    cs_values, ramp = [], {1: [], 2: []}
    for phase in phases:
        total = current / phase["slope"]
        shared = total * phase["step"] / phase["sum"]
        cs_values.append(shared)
        ramp[phase["side"]].append(total - shared)
    return mean(ramp[1]), mean(ramp[2]), mean(cs_values)


def ramp_crossings(time, ramp, threshold, after):
    """Times after `after` at which the ramp rises through the moving threshold, with the threshold there."""
    difference = [r - v for r, v in zip(ramp, threshold)]
    found = []
    for t in crossings(time, difference, 0.0, "rise"):
        if t > after:
            found.append((t, interpolate(time, threshold, t)))
    return found


def phase_delays(time, ramps, threshold, phase1, phase2, vdd, after, longest=None):
    """Delay from each ramp's crossing to the phase change it causes, and the threshold there.

    Side 1 charges from a PH1 rise, and its ramp's first crossing after that ends it as PH2
    rises; side 2 likewise with PH2 and PH1. Later crossings of the same phase (the ramp dips as
    its reset switch opens on the bench's source) are left out. A delay of `longest` or more
    fails, because the forced ramp was reset before the phase changed.
    """
    edges = {1: crossings(time, phase1, vdd / 2, "rise"), 2: crossings(time, phase2, vdd / 2, "rise")}
    results = []
    for side in (1, 2):
        found = ramp_crossings(time, ramps[side - 1], threshold, after)
        for start in edges[side]:
            first = [(t, level) for t, level in found if t > start]
            if not first:
                continue
            t_cross, level = first[0]
            ends = [edge for edge in edges[3 - side] if edge > t_cross]
            if not ends:
                raise MeasureError(f"ramp {side} crosses at {t_cross:.4g} s and no phase change follows")
            delay = ends[0] - t_cross
            if longest is not None and delay >= longest:
                raise MeasureError(f"ramp {side} crosses at {t_cross:.4g} s and the phase changes "
                                   f"{1e9 * delay:.4g} ns later, past the forced ramp's {1e9 * longest:.4g} ns")
            results.append({"side": side, "delay": delay, "vth": level})
    if not {1, 2} <= {result["side"] for result in results}:
        raise MeasureError("need a crossing of each ramp after a phase change")
    return results


def ramp_pwl(side, slope, step, threshold, halves, hold=HOLD_PAST_CROSSING):
    """PWL points of both forced ramps over `halves` half periods, starting with side 2 charging."""
    rise = (threshold - step) / slope + hold
    points = {1: [(0.0, 0.0)], 2: [(0.0, step)]}
    t = 5e-9
    points[2].append((t, step))
    points[1].append((t, 0.0))
    charging = 2
    for _ in range(halves):
        top = step + slope * rise
        points[charging].append((t + rise, top))
        points[charging].append((t + rise + 2e-9, 0.0))
        other = 3 - charging
        points[other].append((t + rise, 0.0))
        points[other].append((t + rise + 2e-9, step))
        t += rise + 2e-9
        charging = other
    points[charging].append((t + rise, step + slope * rise))
    return points[side]


# Runs

class Bench:
    def __init__(self):
        try:
            self.folder = os.environ["SIGNOFF_DIR"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "?")
            self.temp = os.environ.get("SIGNOFF_TEMP", "?")
        except (KeyError, ValueError) as error:
            raise MeasureError(f"signoff environment incomplete or garbled: {error}")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise MeasureError(f"{path}: no such file")
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT.format(root=ROOT))
        self.kit_cells = self.write_kit_cells(["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__inv_1"])

    def say(self, text):
        print(f"[{self.corner} {self.temp} C] {text}", flush=True)

    def write_kit_cells(self, names):
        """Copy the kit's cells that the benches use and the netlist lacks into the run folder."""
        with open(self.netlist) as handle:
            defined = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.M | re.I))
        wanted = [name for name in names if name not in defined]
        library = os.path.join(os.environ.get("PDK_ROOT", ""), KIT_CELLS)
        if not os.path.isfile(library):
            raise MeasureError(f"{library}: kit cell netlist missing")
        found, keep = {}, None
        with open(library) as handle:
            for line in handle:
                match = re.match(r"\.subckt\s+(\S+)", line, re.I)
                if match and match.group(1) in wanted:
                    keep = match.group(1)
                    found[keep] = []
                if keep:
                    found[keep].append(line)
                    if re.match(r"\.ends", line, re.I):
                        keep = None
        missing = set(wanted) - set(found)
        if missing:
            raise MeasureError(f"kit cells not found: {', '.join(sorted(missing))}")
        path = os.path.join(self.folder, "kit_cells.spice")
        with open(path, "w") as handle:
            handle.write("* kit cells copied by tools/jarro_model_bench.py\n")
            for name in wanted:
                handle.writelines(found[name])
        return path

    def spice(self, name, lines, outputs):
        """Write a deck of the given body lines, run it in the run folder, check its outputs."""
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(f"JARRO model bench: {name}\n")
            for path in (self.header, self.netlist, self.kit_cells):
                handle.write(f".include {path}\n")
            handle.write("\n".join(lines) + "\n.end\n")
        for output in outputs:
            path = os.path.join(self.folder, output)
            if os.path.exists(path):
                os.remove(path)
        self.say(f"ngspice {name}")
        with open(os.path.join(self.folder, f"{name}.log"), "w") as log:
            status = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=log,
                                    stderr=subprocess.STDOUT,
                                    env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
        with open(os.path.join(self.folder, f"{name}.log")) as log:
            errors = [line.strip() for line in log if re.match(r"\s*(error|fatal)", line, re.I)]
        if status != 0 or errors:
            raise MeasureError(f"{name}: ngspice exit {status}, {errors[:3]}")
        for output in outputs:
            if not os.path.isfile(os.path.join(self.folder, output)):
                raise MeasureError(f"{name}: ngspice wrote no {output}")

    def block_parameters(self):
        """Both ranges' model parameters from block simulations at this corner, written to
        jarro_params.txt; the 32 kHz keys end in _32k."""
        params = {}
        for range_index, setting in RANGES.items():
            found = self.range_parameters(range_index)
            params.update({name + setting["suffix"]: value for name, value in found.items()})
        self.write_parameters(params)
        return params

    def range_parameters(self, range_index):
        """One range's model parameters, under the 1 MHz names."""
        setting = RANGES[range_index]
        suffix, scale, label = setting["suffix"], setting["time_scale"], setting["label"]
        range_line = f".param range={range_index}"

        # Measure the fixed units and each bit at DC
        self.spice(f"current{suffix}", [".include benches/model/current.spi", range_line], ["current.meta"])
        meta_path = os.path.join(self.folder, f"current{suffix}.meta")
        os.replace(os.path.join(self.folder, "current.meta"), meta_path)
        meta = read_meta(meta_path)
        try:
            vth_dc = meta["vth_dc"]
            current = {code: meta[f"current_{code}"] for code in (0,) + BIT_CODES + (127,)}
        except KeyError as error:
            raise MeasureError(f"current{suffix}.meta lacks {error}")
        params = {"i_fixed": current[0]}
        for index, code in enumerate(BIT_CODES):
            params[f"i_bit{index}"] = current[code] - current[0]
        total = params["i_fixed"] + sum(params[f"i_bit{index}"] for index in range(7))
        self.say(f"{label}: vth_dc {vth_dc:.4f} V, i(0) {current[0]:.4e} A, i(127) {current[127]:.4e} A, "
                 f"bits add to {100 * (total / current[127] - 1):+.3f}% of i(127)")

        # Charge each ramp with the latch driven from the bench
        ramps, cs, caps = {}, {}, {1: [], 2: []}
        for code in CODES:
            name = f"charge_{code}{suffix}"
            code_current = self.code_current(params, code)
            half = setting["cap_guess"] * vth_dc / code_current + DELAY_GUESS * scale
            self.spice(name, [
                f".param code={code} half={half:.6g}",
                ".include benches/model/charge.spi",
                range_line,
                ".control",
                "save v(ramp1) v(ramp2) v(ph1) v(ph2)",
                f"tran {half / 100:.4g} {5.5 * half:.6g}",
                f"wrdata {name}.txt v(ramp1) v(ramp2) v(ph1) v(ph2)",
                ".endc"], [f"{name}.txt"])
            time, (ramp1, ramp2, phase1, phase2) = read_wrdata(os.path.join(self.folder, f"{name}.txt"), 4)
            phases = charge_phases(time, (ramp1, ramp2), phase1, phase2, self.vdd)
            c1, c2, cs[code] = ramp_capacitances(phases, code_current)
            caps[1].append(c1)
            caps[2].append(c2)
            ramps[code] = (mean([p["slope"] for p in phases]), mean([p["step"] for p in phases]))
        params["c1"], params["c2"] = mean(caps[1]), mean(caps[2])
        for code in CODES:
            params[f"cs_{code}"] = cs[code]

        # Force each code's slope on the ramps and time the phase changes
        slopes, delays = [], []
        hold = HOLD_PAST_CROSSING * scale
        for code in CODES:
            name = f"delay_{code}{suffix}"
            slope, step = ramps[code]
            sources, length = [], 0.0
            for side in (1, 2):
                points = ramp_pwl(side, slope, step, vth_dc, 2, hold)
                length = max(length, points[-1][0])
                text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
                sources.append(f"vramp{side} ramp{side}_source 0 PWL({text})")
            self.spice(name, [
                f".param code={code}",
                ".include benches/model/delay.spi",
                range_line,
                *sources,
                ".control",
                "save v(ramp1) v(ramp2) v(vth) v(ph1) v(ph2)",
                f"tran {DELAY_STEP * scale:.4g} {length:.6g}",
                f"wrdata {name}.txt v(ramp1) v(ramp2) v(vth) v(ph1) v(ph2)",
                ".endc"], [f"{name}.txt"])
            time, (ramp1, ramp2, threshold, phase1, phase2) = read_wrdata(
                os.path.join(self.folder, f"{name}.txt"), 5)

            # Skip the first crossing, which follows the operating point and not a phase change
            first = ramp_crossings(time, ramp2, threshold, 0.0)
            if not first:
                raise MeasureError(f"{name}: ramp 2 never crosses the threshold")
            results = phase_delays(time, (ramp1, ramp2), threshold, phase1, phase2, self.vdd,
                                   first[0][0] + 1e-9, hold)
            delay = mean([result["delay"] for result in results])
            params[f"vth_{code}"] = mean([result["vth"] for result in results])
            slopes.append(slope)
            delays.append(delay)
            self.say(f"{label} code {code}: slope {slope:.4e} V/s, step {1e3 * step:.2f} mV, "
                     f"cs {1e15 * cs[code]:.1f} fF, delay {1e9 * delay:.2f} ns, "
                     f"vth at crossing {params[f'vth_{code}']:.4f} V")
        params["td_a"], params["td_b"] = fit_delay(slopes, delays)
        self.say(f"{label}: td_a {1e9 * params['td_a']:.3f} ns, td_b {params['td_b']:.4e} s sqrt(V/s)")
        return params

    @staticmethod
    def code_current(params, code):
        return params["i_fixed"] + sum(params[f"i_bit{index}"] for index in range(7) if code >> index & 1)

    def write_parameters(self, params):
        """Write both ranges' sets, 1 MHz first, to jarro_params.txt in the run folder."""
        lines = []
        for setting in RANGES.values():
            for name in PARAMETER_NAMES:
                key = name + setting["suffix"]
                if key not in params:
                    raise MeasureError(f"model parameter {key} was not measured")
                lines.append(f"{key} {params[key]:.9g}\n")
        with open(os.path.join(self.folder, "jarro_params.txt"), "w") as handle:
            handle.write(f"# JARRO model parameters from block runs at {self.corner}, {self.temp} C\n")
            handle.write("# written by tools/jarro_model_bench.py\n")
            handle.writelines(lines)

    def icarus(self, name, sources, plusargs):
        """Compile and run a testbench in the run folder; return its 'name = number' lines."""
        binary = os.path.join(self.folder, f"{name}.vvp")
        compile_log = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, cwd=ROOT,
                                     capture_output=True, text=True)
        if compile_log.returncode != 0:
            raise MeasureError(f"iverilog {name}: {compile_log.stderr.strip()[:400]}")
        self.say(f"vvp {name} {' '.join(plusargs)}")
        run = subprocess.run(["vvp", "-n", binary] + plusargs, cwd=self.folder,
                             capture_output=True, text=True)
        with open(os.path.join(self.folder, f"{name}.log"), "a") as log:
            log.write(run.stdout + run.stderr)
        figures = {}
        for line in run.stdout.splitlines():
            match = re.match(r"^\s*(\w+) = (\S+)\s*$", line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MeasureError(f"{name}: garbled figure '{line.strip()}'")
        return run.returncode, figures, run.stdout + run.stderr


def model_periods(bench, codes, range_index=0):
    """Period of the model at each code in one range, s."""
    suffix = RANGES[range_index]["suffix"]
    result = {}
    for code in codes:
        status, figures, text = bench.icarus(
            f"model_{code}{suffix}", ["benches/model_tb.sv", "model/jarro_model.sv"],
            ["+jarro_params=jarro_params.txt", f"+code={code}", f"+range={range_index}"])
        if status != 0 or "period_ns" not in figures:
            raise MeasureError(f"model run at code {code}{suffix} failed: {text.strip()[-300:]}")
        result[code] = figures["period_ns"] * 1e-9
    return result


def circuit_periods(bench, guesses, range_index=0):
    """Period of the whole circuit (extracted core) at each code in one range, s."""
    setting = RANGES[range_index]
    suffix = setting["suffix"]
    result = {}
    for code, guess in guesses.items():
        name = f"circuit_{code}{suffix}"
        bench.spice(name, [
            f".param code={code}",
            ".include spice/jarro.spice",
            ".include benches/harness.spi",
            f".param range={range_index}",
            f".csparam supply = {{vdd}}",
            "vsup vsup 0 {vdd}",
            ".ic v(xdut.ramp1)=0 v(xdut.ramp2)=0 v(xdut.xlatch.q)=0",
            ".control",
            "save v(clk)",
            f"tran $&step {setting['record'] * guess:.6g}",
            f"wrdata {name}.txt v(clk)",
            ".endc"], [f"{name}.txt"])
        _, _, rises, _, first = settled_periods(os.path.join(bench.folder, f"{name}.txt"), bench.vdd,
                                                skip=setting["skip"], count=MEASURED_PERIODS)
        result[code] = 1e-6 / frequency_mhz(rises, first, MEASURED_PERIODS)
    return result


def parameter_set(params, suffix):
    """One range's parameters from both ranges' keys, under the 1 MHz names."""
    missing = [name + suffix for name in PARAMETER_NAMES if name + suffix not in params]
    if missing:
        raise MeasureError(f"model parameters missing: {', '.join(missing)}")
    return {name: params[name + suffix] for name in PARAMETER_NAMES}


def half_terms(params, code):
    """Each term of T/2 = C VTH / I_C + t_d C / (C + C_S), averaged over both sides."""
    between = (lambda a, b, c: a + (b - a) * code / 64 if code <= 64 else b + (c - b) * (code - 64) / 63)
    cs = between(params["cs_0"], params["cs_64"], params["cs_127"])
    vth = between(params["vth_0"], params["vth_64"], params["vth_127"])
    current = Bench.code_current(params, code)
    ramp_terms, delay_terms = [], []
    for cap in (params["c1"], params["c2"]):
        slope = current / (cap + cs)
        ramp_terms.append(cap * vth / current)
        delay_terms.append((params["td_a"] + params["td_b"] / math.sqrt(slope)) * cap / (cap + cs))
    return mean(ramp_terms), mean(delay_terms)


def period_errors(model, circuit):
    """Error of the model's period against the circuit's at each code, percent, and the worst."""
    if set(model) != set(circuit) or not model:
        raise MeasureError("model and circuit periods must cover the same codes")
    errors = {}
    for code in model:
        if circuit[code] <= 0 or model[code] <= 0:
            raise MeasureError(f"period at code {code} is not positive")
        errors[code] = 100 * abs(model[code] - circuit[code]) / circuit[code]
    return errors, max(errors.values())


def run_model(bench):
    params = bench.block_parameters()

    # Compare each range at the three codes, 1 MHz first
    for range_index, setting in RANGES.items():
        suffix = setting["suffix"]
        model = model_periods(bench, CODES, range_index)
        circuit = circuit_periods(bench, model, range_index)
        errors, worst = period_errors(model, circuit)
        terms = parameter_set(params, suffix)
        for code in CODES:
            ramp_term, delay_term = half_terms(terms, code)
            print(f"ramp_term{suffix}_ns_{code} = {1e9 * ramp_term:.4f}")
            print(f"delay_term{suffix}_ns_{code} = {1e9 * delay_term:.4f}")
            print(f"model_period{suffix}_ns_{code} = {1e9 * model[code]:.4f}")
            print(f"circuit_period{suffix}_ns_{code} = {1e9 * circuit[code]:.4f}")
            print(f"period_error{suffix}_pct_{code} = {errors[code]:.4f}")
        print(f"period_error{suffix}_pct = {worst:.4f}", flush=True)


def calibration_figures(status, figures, text, range_index):
    """The calibrate testbench's figures in the range's unit. A search that ends without done,
    or with range_error, calibrated nothing, so its error reads 100% and the row fails."""
    units = {0: ("freq_mhz", 1.0), 1: ("freq_khz", 32.768)}
    if range_index not in units:
        raise MeasureError(f"range {range_index} is neither 0 nor 1")
    unit, target = units[range_index]
    names = (unit, "error_pct", "final_code", "step_pct", "done", "range_error")
    for name in names:
        if name not in figures:
            raise MeasureError(f"calibrate testbench printed no {name}: {text.strip()[-300:]}")
    result = {name: figures[name] for name in names}

    # Check the error against the frequency, which catches a testbench with another target
    error = 100 * abs(figures[unit] - target) / target
    if abs(error - figures["error_pct"]) > 0.001:
        raise MeasureError(f"error_pct {figures['error_pct']} does not match {unit} {figures[unit]} "
                           f"against {target}")
    if figures["done"] != 1 or figures["range_error"] != 0:
        result["error_pct"] = 100.0
    elif status != 0:
        raise MeasureError(f"calibrate testbench failed: {text.strip()[-300:]}")
    return result


def run_calibrate(bench):
    # Make both sets once, then search in each range; the 32 kHz figures end in _32k
    bench.block_parameters()
    for range_index, suffix in ((0, ""), (1, "_32k")):
        bench.say(f"calibrate in range {range_index} ({('1 MHz', '32 kHz')[range_index]})")
        status, figures, text = bench.icarus(
            f"calibrate{suffix}", ["benches/calibrate_tb.sv", "rtl/jarro_cal.sv", "model/jarro_model.sv"],
            ["+jarro_params=jarro_params.txt", f"+range={range_index}"])
        for name, value in calibration_figures(status, figures, text, range_index).items():
            if suffix and name.endswith("_pct"):
                name = name[:-len("_pct")] + suffix + "_pct"
            elif suffix:
                name += suffix
            print(f"{name} = {value:.6g}")


def main(argv):
    runs = {"model": run_model, "calibrate": run_calibrate}
    if len(argv) != 2 or argv[1] not in runs:
        print(f"usage: jarro_model_bench.py {{{'|'.join(runs)}}}", file=sys.stderr)
        return 2
    try:
        runs[argv[1]](Bench())
    except MeasureError as error:
        print(f"jarro_model_bench {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
