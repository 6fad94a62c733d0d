# ------------------------------------------------------------------------------
# model.py    Model parameters from block runs, and model agreement
# ------------------------------------------------------------------------------

import argparse
import re
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from zebret.trim import (LIBNGSPICE, MeasurementError, Ngspice, SimulationError,
                         TrimError, count_unresolved, environment, read_values)

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Conditions and timeline
# ------------------------------------------------------------------------------
# The rails at each condition are operating points of the regulators with
# their bleed. Fit conditions set the model: the center (codes 8 and 8, the
# corner's supply), codes 0 and 15 crossed between the rails, and 1.70 V.
# Check conditions judge it and are never fitted: codes 3 and 11 crossed at
# 1.62 and 1.98 V, codes 11 and 11 with LOAD_A between the rails, and the
# center held by the written array in the transient below.
#
# The transient starts in sleep from the written array. Wake, ACTIVE with
# reg_en low, SETTLE and sleep entry follow once the rails have settled.

LOAD_A         = 20e-6
FIT_LINE_V     = 1.70
RIPPLE_HZ      = 1e5
RIPPLE_HIGH_HZ = 1e7
ARRAY_CHECK    = "array_center"

SLEEP_US       = 5.0
WAKE_US        = 0.3
ACTIVE_US      = 0.7
ENABLE_US      = 0.7
ENTRY_US       = 1.0
EDGE_US        = 0.005
AVERAGE_US     = 0.2
WAKE_BAND_V    = 0.020


@dataclass(frozen=True)
class Condition:
    name:    str
    code_sl: int
    code_vm: int
    vdd:     float    # None for the corner's supply
    load_a:  float
    fit:     bool


CONDITIONS = (
    Condition("center",      8,  8, None,       0.0,    True),
    Condition("codes_0_15",  0, 15, None,       0.0,    True),
    Condition("codes_15_0", 15,  0, None,       0.0,    True),
    Condition("line",        8,  8, FIT_LINE_V, 0.0,    True),
    Condition("low_3_11",    3, 11, 1.62,       0.0,    False),
    Condition("high_11_3",  11,  3, 1.98,       0.0,    False),
    Condition("load_11_11", 11, 11, None,       LOAD_A, False),
)


def timeline():
    """Marks of the state changes, in us."""
    wake = SLEEP_US
    active = wake + WAKE_US
    enable = active + ACTIVE_US
    entry = enable + ENABLE_US
    return dict(wake=wake, active=active, enable=enable, entry=entry, stop=entry + ENTRY_US)


def pwl(points):
    return "[ " + " ".join(f"{time * 1e-6:.9g} {value:.9g}" for time, value in points) + " ]"


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

def read_table(path, columns):
    """Columns of an ngspice wrdata file, one list each."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: garbled line {line.strip()!r}") from None
        if len(values) != 2 * len(columns):
            raise MeasurementError(f"{path}:{number}: {len(values)} fields, expected {2 * len(columns)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds {len(rows)} rows")

    # wrdata writes the scale before every vector
    table = {"time": [row[0] for row in rows]}
    for index, name in enumerate(columns):
        table[name] = [row[2 * index + 1] for row in rows]
    return table


def value_at(times, values, time):
    """Value at a time, interpolated between the nearest points."""
    if not times[0] <= time <= times[-1]:
        raise MeasurementError(f"time {time:g} is outside the record ({times[0]:g} to {times[-1]:g})")
    for index in range(1, len(times)):
        if times[index] >= time:
            t0, t1 = times[index - 1], times[index]
            if t1 == t0:
                return values[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)
    return values[-1]


def average(times, values, start, end):
    """Time average over a window, trapezoidal."""
    if not (times[0] <= start < end <= times[-1]):
        raise MeasurementError(f"window {start:g} to {end:g} is outside the record")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < end]
    points.append((end, value_at(times, values, end)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def settle_time(times, values, start, end, final, band):
    """Time after start at which values last enter final +- band before end."""
    last_out = None
    for time, value in zip(times, values):
        if start <= time <= end and abs(value - final) > band:
            last_out = time
    if last_out is None:
        return 0.0
    if last_out >= end or last_out >= times[-1]:
        raise MeasurementError(f"the rail never settles within {band * 1000:g} mV of {final:g} V")
    return last_out - start


def crossing_time(times, values, start, end, level):
    """Time after start of the first crossing of level before end."""
    previous = None
    for time, value in zip(times, values):
        if time < start:
            continue
        if time > end:
            break
        if previous is not None and (previous[1] - level) * (value - level) <= 0 and previous[1] != value:
            t0, v0 = previous
            return t0 + (time - t0) * (level - v0) / (value - v0) - start
        previous = (time, value)
    raise MeasurementError(f"no crossing of {level:g} V from {start:g} to {end:g}")


# ------------------------------------------------------------------------------
# Fitting
# ------------------------------------------------------------------------------

def fit_slope(points, center):
    """Least-squares slope through a fixed center; points are (x, y)."""
    x0, y0 = center
    denominator = sum((x - x0) ** 2 for x, _ in points)
    if denominator == 0:
        raise MeasurementError("the fit points do not spread")
    return sum((x - x0) * (y - y0) for x, y in points) / denominator


def fit_ripple(line, low, high, frequency):
    """Pole in Hz of H = (line + high*j*f/fp) / (1 + j*f/fp) where |H(frequency)| = low."""
    if not all(math.isfinite(value) for value in (line, low, high)):
        raise MeasurementError("ripple gains are not finite")
    low, line_mag, high_mag = abs(low), abs(line), abs(high)
    if high_mag <= low or low <= line_mag:
        # Outside the one-pole form: the pole is put where the gain at the
        # ripple frequency is still met, at the nearer limit.
        return frequency * 1e3 if low <= line_mag else frequency * 1e-3
    ratio = (low ** 2 - line_mag ** 2) / (high_mag ** 2 - low ** 2)
    return frequency / math.sqrt(ratio)


def one_pole_gain(line, high, pole, frequency):
    x = frequency / pole
    return abs(complex(line, high * x) / complex(1.0, x))


def rejection_db(times, supply, bias, frequency):
    """Supply ripple over bias ripple at one frequency, in dB, from a record."""
    if len(times) != len(supply) or len(times) != len(bias):
        raise MeasurementError("record columns differ in length")
    if len(times) < 16:
        raise MeasurementError("the record is too short")
    span = times[-1] - times[0]
    cycles = span * frequency
    if cycles < 1.0:
        raise MeasurementError(f"the record holds {cycles:.2f} cycles, fewer than one")

    # Whole cycles at the end of the record, projected on sine and cosine
    start = times[-1] - math.floor(cycles) / frequency

    def amplitude(values):
        sine = cosine = weight = 0.0
        for index in range(1, len(times)):
            t0, t1 = times[index - 1], times[index]
            if t1 <= start:
                continue
            dt = t1 - max(t0, start)
            middle = (max(t0, start) + t1) / 2
            value = (values[index - 1] + values[index]) / 2
            phase = 2 * math.pi * frequency * middle
            sine += value * math.sin(phase) * dt
            cosine += value * math.cos(phase) * dt
            weight += dt
        return 2 * math.hypot(sine, cosine) / weight

    supply_amplitude = amplitude(supply)
    bias_amplitude = amplitude(bias)
    if supply_amplitude < 1e-6:
        raise MeasurementError("the record holds no supply ripple")
    if bias_amplitude <= 0:
        return math.inf
    return 20 * math.log10(supply_amplitude / bias_amplitude)


def worst_error(model, transistor):
    """Largest |model - transistor| and its key; both are dicts of biases in V."""
    missing = sorted(set(transistor) - set(model))
    if missing:
        raise MeasurementError(f"the model gave no bias for {', '.join(missing)}")
    if not transistor:
        raise MeasurementError("no check conditions")
    name = max(transistor, key=lambda key: abs(model[key] - transistor[key]))
    return name, abs(model[name] - transistor[name])


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

@dataclass
class BlockRun:
    rails:            dict     # condition name: (vm, vsl) in V
    vdd:              dict     # condition name: supply in V
    ac:               dict     # frequency: (vm, vsl) complex gains from the supply
    wake_vm_ns:       float
    wake_vsl_ns:      float
    wake_vm_from:     float
    wake_vsl_from:    float
    entry_vm_half_ns:  float
    entry_vsl_half_ns: float
    loops_ready_ns:   float
    idd_retain_ua:    float
    idd_active_ua:    float
    idd_settle_ua:    float
    iref_on_ua:       float
    iref_off_ua:      float
    unresolved_cells: int


COLUMNS = ("vm", "vsl", "idd", "iref", "vbn", "pad")


def read_blocks(table, marks, vdd):
    """Rails, wake and entry times, and currents from the array's transient."""
    time_us = [t * 1e6 for t in table["time"]]

    # rails settled in sleep
    vm_sleep = value_at(time_us, table["vm"], marks["wake"])
    vsl_sleep = value_at(time_us, table["vsl"], marks["wake"])

    # wake to the full rails
    wake_vm = settle_time(time_us, table["vm"], marks["wake"], marks["active"], vdd, WAKE_BAND_V)
    wake_vsl = settle_time(time_us, table["vsl"], marks["wake"], marks["active"], 0.0, WAKE_BAND_V)

    # loops ready once vbn is within 5 % of its settled value
    vbn_final = value_at(time_us, table["vbn"], marks["entry"])
    if vbn_final <= 0.1:
        raise MeasurementError(f"the bias is not on after reg_en rises (vbn {vbn_final:.3f} V)")
    ready = settle_time(time_us, table["vbn"], marks["enable"], marks["entry"], vbn_final, 0.05 * vbn_final)

    # Sleep entry is fitted at the halfway crossing from the full rails. VM
    # falls at the bleed's slew at first, so the model's last millivolts come
    # sooner than the transistors' (within 10 mV after about 1.8 us at tt on
    # the model, about 5 us on transistors).
    entry_vm = crossing_time(time_us, table["vm"], marks["entry"], marks["stop"], (vdd + vm_sleep) / 2)
    entry_vsl = crossing_time(time_us, table["vsl"], marks["entry"], marks["stop"], vsl_sleep / 2)

    # The VM test pad charges through its 100 kohm for microseconds after
    # wake, so its current is taken out of the supply current.
    supply = [-idd - pad for idd, pad in zip(table["idd"], table["pad"])]

    def current_ua(values, end):
        return 1e6 * average(time_us, values, end - AVERAGE_US, end)

    return dict(
        sleep_rails=(vm_sleep, vsl_sleep),
        wake_vm_ns=1000 * wake_vm, wake_vsl_ns=1000 * wake_vsl,
        wake_vm_from=vm_sleep, wake_vsl_from=vsl_sleep,
        entry_vm_half_ns=1000 * entry_vm, entry_vsl_half_ns=1000 * entry_vsl,
        loops_ready_ns=1000 * ready,
        idd_retain_ua=current_ua(supply, marks["wake"]),
        idd_active_ua=current_ua(supply, marks["enable"]),
        idd_settle_ua=current_ua(supply, marks["entry"]),
        iref_on_ua=-current_ua(table["iref"], marks["wake"]),
        iref_off_ua=-current_ua(table["iref"], marks["enable"]),
    )


def read_complex(session, expression, name):
    session.command(f"let {name}_re = real({expression})")
    session.command(f"let {name}_im = imag({expression})")
    text = session.command(f"print {name}_re {name}_im")
    values = read_values(text, [f"{name}_re", f"{name}_im"])
    return complex(values[f"{name}_re"], values[f"{name}_im"])


def load(session, header, netlist, circuit):
    session.load([
        "* zebret model session",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {Path(circuit).resolve()}",
        ".end",
    ])


def operating_point(session, condition, vdd):
    session.command(f"alter vbench dc = {condition.vdd or vdd}")
    session.command(f"alter vtrim_sl dc = {condition.code_sl}")
    session.command(f"alter vtrim_vm dc = {condition.code_vm}")
    session.command(f"alter iload dc = {condition.load_a}")
    session.command("op")
    session.command("let zebret_vm = v(vm)")
    session.command("let zebret_vsl = v(vsl)")
    text = session.command("print zebret_vm zebret_vsl")
    values = read_values(text, ["zebret_vm", "zebret_vsl"])
    return values["zebret_vm"], values["zebret_vsl"]


def run_blocks(circuit, regulators, header, netlist, vdd, check, table_path,
               library=LIBNGSPICE, log=None):
    session = Ngspice(library, log)
    session.command("set ngbehavior=hsa")
    session.command("set num_threads=1")

    # rails at each condition, regulators and bleed
    load(session, header, netlist, regulators)
    rails, supplies = {}, {}
    for condition in CONDITIONS:
        rails[condition.name] = operating_point(session, condition, vdd)
        supplies[condition.name] = condition.vdd or vdd

    # supply gain of the rails at the center
    operating_point(session, CONDITIONS[0], vdd)
    session.command("alter @vbench[acmag] = 1")
    session.command(f"ac dec 1 {RIPPLE_HZ:g} {RIPPLE_HIGH_HZ:g}")
    gains = {}
    for index, frequency in enumerate((RIPPLE_HZ, 10 * RIPPLE_HZ, RIPPLE_HIGH_HZ)):
        gains[frequency] = (read_complex(session, f"v(vm)[{index}]", "gain_vm"),
                            read_complex(session, f"v(vsl)[{index}]", "gain_vsl"))

    # sleep, wake, ACTIVE, SETTLE and entry on the written array
    load(session, header, netlist, circuit)
    names = ["v(vm)", "v(vsl)", "i(vbench)", "i(vref)", "v(xreg.vbn)", "@cvmp[i]"]
    saved = names + sorted(set(re.findall(r"v\([^()]+\)", Path(check).read_text())))
    for start in range(0, len(saved), 32):
        session.command("save " + " ".join(saved[start:start + 32]))
    marks = timeline()
    stop = marks["stop"]
    sources = {
        "vswon":  [(0, 0), (marks["wake"], 0), (marks["wake"] + EDGE_US, 1),
                   (marks["entry"], 1), (marks["entry"] + EDGE_US, 0), (stop, 0)],
        "vregen": [(0, 1), (marks["active"], 1), (marks["active"] + EDGE_US, 0),
                   (marks["enable"], 0), (marks["enable"] + EDGE_US, 1), (stop, 1)],
    }
    for name, points in sources.items():
        session.command(f"alter @{name}[pwl] = {pwl(points)}")
    session.command("option method = gear")
    session.command(f"tran 0.1u {stop:g}u 0 0.5u uic")
    unresolved = count_unresolved(session, check)
    session.command(f"wrdata {table_path} " + " ".join(names))
    blocks = read_blocks(read_table(table_path, COLUMNS), marks, vdd)

    rails[ARRAY_CHECK] = blocks.pop("sleep_rails")
    supplies[ARRAY_CHECK] = vdd
    return BlockRun(rails=rails, vdd=supplies, ac=gains, unresolved_cells=unresolved, **blocks)


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

CODE_CENTER = 8
STEP_NS     = 1.0
FLOAT_NS    = 10000.0


def fit_parameters(run, vdd, temp):
    """Model parameters of one corner from its block runs."""
    rails = run.rails
    fit = [c for c in CONDITIONS if c.fit]
    center = next(c for c in fit if c.name == "center")
    vm_center, vsl_center = rails[center.name]

    # step per code, through the center
    codes = [c for c in fit if c.vdd is None and c.load_a == 0]
    vsl_step = fit_slope([(c.code_sl, rails[c.name][1]) for c in codes], (CODE_CENTER, vsl_center))
    vm_step = fit_slope([(c.code_vm, rails[c.name][0]) for c in codes], (CODE_CENTER, vm_center))

    # line slope, from the center to the line condition
    line = [c for c in fit if c.vdd is not None]
    vsl_line = fit_slope([(c.vdd, rails[c.name][1]) for c in line], (vdd, vsl_center))
    vm_line = fit_slope([(c.vdd, rails[c.name][0]) for c in line], (vdd, vm_center))

    # Ripple: one pole common to both rails, set by the bias gain at the
    # ripple frequency; each rail keeps its own gain above the pole.
    frequencies = sorted(run.ac)
    low, high = frequencies[0], frequencies[-1]
    vm_low, vsl_low = run.ac[low]
    vm_high, vsl_high = run.ac[high]
    vm_ripple = abs(vm_high) * (1 if vm_high.real >= 0 else -1)
    bias_high = abs(vm_high - vsl_high)
    vsl_ripple = vm_ripple - bias_high
    pole = fit_ripple(vm_line - vsl_line, abs(vm_low - vsl_low), bias_high, low)

    def tau(time_ns, start, final, band):
        # time to the band of a first-order step from start to final
        span = abs(start - final)
        if span <= band:
            return max(time_ns, STEP_NS)
        return max(time_ns / math.log(span / band), STEP_NS)

    return {
        "VDD_NOMINAL":       vdd,
        "TEMP_C":            temp,
        "STEP_NS":           STEP_NS,
        "VSL_CENTER":        vsl_center,
        "VM_CENTER":         vm_center,
        "VSL_STEP":          vsl_step,
        "VM_STEP":           vm_step,
        "VSL_LINE":          vsl_line,
        "VM_LINE":           vm_line,
        "VSL_RIPPLE":        vsl_ripple,
        "VM_RIPPLE":         vm_ripple,
        "RIPPLE_POLE_HZ":    pole,
        "VM_WAKE_NS":        tau(run.wake_vm_ns, run.wake_vm_from, vdd, WAKE_BAND_V),
        "VSL_WAKE_NS":       tau(run.wake_vsl_ns, run.wake_vsl_from, 0.0, WAKE_BAND_V),
        "VM_ENTRY_NS":       max(run.entry_vm_half_ns / math.log(2), STEP_NS),
        "VSL_ENTRY_NS":      max(run.entry_vsl_half_ns / math.log(2), STEP_NS),
        "FLOAT_NS":          FLOAT_NS,
        "LOOPS_READY_NS":    max(run.loops_ready_ns, STEP_NS),
        "IDD_ACTIVE_UA":     run.idd_active_ua,
        "IDD_SETTLE_UA":     run.idd_settle_ua,
        "IDD_RETAIN_UA":     run.idd_retain_ua,
        "IDD_UNISOLATED_UA": 0.0,
        "IREF_ON_UA":        run.iref_on_ua,
        "IREF_OFF_UA":       run.iref_off_ua,
    }


def write_parameters(path, parameters, origin):
    width = max(len(name) for name in parameters)
    lines = [f"// Generated by {origin}"]
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasurementError(f"parameter {name} is {value}")
        lines.append(f"parameter real {name:<{width}} = {value:.9g};")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Parameters of a generated include, by name."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*parameter real\s+(\w+)\s*=\s*(\S+);\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise MeasurementError(f"{path} holds no parameters")
    return values


# ------------------------------------------------------------------------------
# Model runs in Icarus
# ------------------------------------------------------------------------------

MODEL_SOURCE = ROOT / "model" / "zebret.sv"
POINTS_BENCH = ROOT / "model" / "points_bench.sv"
RIPPLE_BENCH = ROOT / "model" / "ripple_bench.sv"
POINT_HOLD_US = 20


class ModelError(TrimError):
    pass


def run_icarus(bench, include_dir, workdir, plusargs=()):
    workdir = Path(workdir)
    binary = workdir / (Path(bench).stem + ".vvp")
    compile_command = ["iverilog", "-g2012", "-I", str(include_dir), "-o", str(binary),
                       str(bench), str(MODEL_SOURCE)]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip() or result.stdout.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True,
                            text=True, cwd=workdir)
    if result.returncode != 0 or re.search(r"error|fatal", result.stdout + result.stderr, flags=re.I):
        raise ModelError(f"vvp failed: {(result.stdout + result.stderr).strip()[-500:]}")
    return result.stdout


def model_points(points, include_dir, workdir):
    """Model rails (vm, vsl) at each (code_sl, code_vm, vdd) point in sleep."""
    workdir = Path(workdir)
    points_file = workdir / "model_points.txt"
    points_file.write_text("".join(f"{sl} {vm} {vdd:.6f}\n" for sl, vm, vdd in points))
    text = run_icarus(POINTS_BENCH, include_dir, workdir,
                      [f"+points={points_file}", f"+hold_us={POINT_HOLD_US}"])
    rails = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["point"]:
            if len(words) != 6:
                raise ModelError(f"garbled model line {line!r}")
            rails.append((float(words[4]), float(words[5])))
    if len(rails) != len(points):
        raise ModelError(f"the model gave {len(rails)} points of {len(points)}")
    return rails


def model_ripple(include_dir, workdir, vdd, length_us, amplitude=0.05, sample_ns=20):
    """Record of the model under supply ripple: time in s, vdd, bias."""
    record = Path(workdir) / "model_ripple.txt"
    run_icarus(RIPPLE_BENCH, include_dir, workdir,
               [f"+record={record}", f"+vdd={vdd}", f"+amplitude={amplitude}",
                f"+frequency={RIPPLE_HZ}", f"+length_us={length_us}", f"+sample_ns={sample_ns}"])
    return read_record(record)


def read_record(path):
    times, supply, bias = [], [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        try:
            time_ns, vdd, vm, vsl = (float(field) for field in fields)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: garbled line {line.strip()!r}") from None
        times.append(time_ns * 1e-9)
        supply.append(vdd)
        bias.append(vm - vsl)
    if not times:
        raise MeasurementError(f"{path} is empty")
    return times, supply, bias


# ------------------------------------------------------------------------------
# Trim sweep on the model
# ------------------------------------------------------------------------------

@dataclass
class SweepSummary:
    bias_min_v:      float
    bias_max_v:      float
    worst_code:      tuple     # (code_sl, code_vm) farthest from the linear bias
    worst_linear_mv: float
    sl_step_mv:      tuple     # least and largest bias step for one footer code
    vm_step_mv:      tuple     # least and largest bias step for one header code
    reversals:       int       # steps against the code's direction


def sweep_summary(points):
    """Summary of a 16x16 sweep; points are (code_sl, code_vm, vm, vsl)."""
    bias = {}
    for code_sl, code_vm, vm, vsl in points:
        if (code_sl, code_vm) in bias:
            raise MeasurementError(f"code pair {code_sl}, {code_vm} appears twice")
        if not (math.isfinite(vm) and math.isfinite(vsl)):
            raise MeasurementError(f"rails at codes {code_sl}, {code_vm} are not finite")
        bias[(code_sl, code_vm)] = vm - vsl
    missing = [(sl, vm) for sl in range(16) for vm in range(16) if (sl, vm) not in bias]
    if missing:
        raise MeasurementError(f"{len(missing)} code pairs missing, first {missing[0]}")

    # A higher footer code raises VSL, so the bias falls; a higher header code raises it
    sl_steps = [bias[(sl, vm)] - bias[(sl + 1, vm)] for sl in range(15) for vm in range(16)]
    vm_steps = [bias[(sl, vm + 1)] - bias[(sl, vm)] for sl in range(16) for vm in range(15)]
    reversals = sum(1 for step in sl_steps + vm_steps if step <= 0)

    # distance from the plane through the corners of the sweep
    base = bias[(0, 0)]
    sl_slope = (bias[(15, 0)] - base) / 15
    vm_slope = (bias[(0, 15)] - base) / 15
    errors = {key: abs(value - (base + sl_slope * key[0] + vm_slope * key[1])) for key, value in bias.items()}
    worst = max(errors, key=errors.get)

    return SweepSummary(
        bias_min_v=min(bias.values()), bias_max_v=max(bias.values()),
        worst_code=worst, worst_linear_mv=1000 * errors[worst],
        sl_step_mv=(1000 * min(sl_steps), 1000 * max(sl_steps)),
        vm_step_mv=(1000 * min(vm_steps), 1000 * max(vm_steps)),
        reversals=reversals,
    )


def sweep(params, workdir):
    """Model sweep of every code pair at the corner's supply."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    include = workdir / "zebret_params.svh"
    include.write_text(Path(params).read_text())
    vdd = read_parameters(include)["VDD_NOMINAL"]
    pairs = [(sl, vm) for sl in range(16) for vm in range(16)]
    rails = model_points([(sl, vm, vdd) for sl, vm in pairs], workdir, workdir)
    return [(sl, vm, v_m, v_sl) for (sl, vm), (v_m, v_sl) in zip(pairs, rails)]


def records(argv):
    parser = argparse.ArgumentParser(prog="python3 -m zebret.model records",
                                     description="Trim sweep and ripple record on the model")
    parser.add_argument("kind", choices=("sweep", "ripple"))
    parser.add_argument("--params", required=True, help="parameter include written by the model bench")
    parser.add_argument("--out", required=True)
    parser.add_argument("--length-us", type=float, default=1000.0)
    parser.add_argument("--short-us", type=float, default=None)
    args = parser.parse_args(argv)

    try:
        workdir = Path(args.out).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        if args.kind == "sweep":
            points = sweep(args.params, workdir)
            summary = sweep_summary(points)
            for code_sl in range(16):
                row = [1000 * (vm - vsl) for sl, _code_vm, vm, vsl in points if sl == code_sl]
                print(f"bias_mv sl={code_sl:2d}: " + " ".join(f"{value:7.2f}" for value in row))
            print(f"bias range: {1000 * summary.bias_min_v:.2f} to {1000 * summary.bias_max_v:.2f} mV")
            print(f"bias step per footer code: {summary.sl_step_mv[0]:.3f} to {summary.sl_step_mv[1]:.3f} mV")
            print(f"bias step per header code: {summary.vm_step_mv[0]:.3f} to {summary.vm_step_mv[1]:.3f} mV")
            print(f"largest distance from the plane: {summary.worst_linear_mv:.3f} mV at codes {summary.worst_code}")
            print(f"steps against the code: {summary.reversals}")
            return 1 if summary.reversals else 0

        include = workdir / "zebret_params.svh"
        include.write_text(Path(args.params).read_text())
        vdd = read_parameters(include)["VDD_NOMINAL"]
        times, supply, bias = model_ripple(workdir, workdir, vdd, args.length_us)
        long_db = rejection_db(times, supply, bias, RIPPLE_HZ)
        print(f"record: {args.length_us:g} us of {RIPPLE_HZ / 1e3:g} kHz ripple, {len(times)} samples")
        print(f"rejection, whole record: {long_db:.3f} dB")
        if args.short_us:
            start = times[-1] - args.short_us * 1e-6
            short = [index for index, time in enumerate(times) if time >= start]
            short_db = rejection_db([times[i] for i in short], [supply[i] for i in short],
                                    [bias[i] for i in short], RIPPLE_HZ)
            print(f"rejection, last {args.short_us:g} us: {short_db:.3f} dB")
            print(f"difference: {long_db - short_db:+.3f} dB")
        return 0
    except (TrimError, OSError, ValueError) as error_text:
        print(f"model: {error_text}", file=sys.stderr)
        return 1


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

RIPPLE_RECORD_US = 60


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["records"]:
        return records(argv[1:])

    parser = argparse.ArgumentParser(prog="python3 -m zebret.model",
                                     description="Fit the model to block runs and check it against them")
    parser.add_argument("--circuit", required=True)
    parser.add_argument("--regulators", required=True)
    parser.add_argument("--check", required=True, help="control lines that count the array's unresolved cells")
    parser.add_argument("--library", default=LIBNGSPICE)
    args = parser.parse_args(argv)

    try:
        paths = [Path(p).resolve() for p in (args.circuit, args.regulators, args.check)]
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        for path in paths + [header, netlist, MODEL_SOURCE, POINTS_BENCH, RIPPLE_BENCH]:
            if not path.is_file():
                raise TrimError(f"{path} not found")
        vdd = float(environment("SIGNOFF_VDD"))
        temp = float(environment("SIGNOFF_TEMP"))
        workdir = Path(environment("SIGNOFF_DIR")).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        os.chdir(workdir)

        with open("model_session.log", "w") as log:
            run = run_blocks(paths[0], paths[1], header, netlist, vdd, paths[2],
                             workdir / "model_blocks.txt", library=args.library, log=log)

        parameters = fit_parameters(run, vdd, temp)
        write_parameters(workdir / "zebret_params.svh", parameters,
                         f"python3 -m zebret.model, {workdir.name}, vdd {vdd:g} V, {temp:g} C")

        # model against the transistor bias at the check conditions
        checks = [c for c in CONDITIONS if not c.fit] + [Condition(ARRAY_CHECK, 8, 8, None, 0.0, False)]
        rails = model_points([(c.code_sl, c.code_vm, run.vdd[c.name]) for c in checks], workdir, workdir)
        model_bias = {c.name: vm - vsl for c, (vm, vsl) in zip(checks, rails)}
        transistor_bias = {c.name: run.rails[c.name][0] - run.rails[c.name][1] for c in checks}
        worst, error = worst_error(model_bias, transistor_bias)

        times, supply, bias = model_ripple(workdir, workdir, vdd, RIPPLE_RECORD_US)
        rejection = rejection_db(times, supply, bias, RIPPLE_HZ)
    except (TrimError, OSError, ValueError) as error_text:
        print(f"model: {error_text}", file=sys.stderr)
        return 1

    for c in list(CONDITIONS) + [Condition(ARRAY_CHECK, 8, 8, None, 0.0, False)]:
        vm, vsl = run.rails[c.name]
        role = "fit" if c.fit else "check"
        line = f"transistor {c.name} ({role}): vm {vm:.6f} V, vsl {vsl:.6f} V, bias {vm - vsl:.6f} V"
        if not c.fit:
            line += f", model bias {model_bias[c.name]:.6f} V"
        print(line)
    print(f"worst condition: {worst}")
    print(f"bias_error_mv = {1000 * error:.4f}")
    print(f"bias_error_uv = {1e6 * error:.1f}")
    print(f"ripple_rejection_db = {rejection:.2f}")
    print(f"wake_ns = {max(run.wake_vm_ns, run.wake_vsl_ns):.2f}")
    print(f"idd_retain_ua = {run.idd_retain_ua:.4f}")
    print(f"unresolved_cells = {run.unresolved_cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
