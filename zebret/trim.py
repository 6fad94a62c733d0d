# ------------------------------------------------------------------------------
# trim.py    Rail trim code search in one ngspice session
# ------------------------------------------------------------------------------

import argparse
import ctypes
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# ------------------------------------------------------------------------------
# Trim ladder
# ------------------------------------------------------------------------------

STEP_V       = 0.005
CODE_NOMINAL = 8
CODE_MIN     = 0
CODE_MAX     = 15
VSL_NOMINAL  = 0.300
VM_NOMINAL   = 1.100
BIAS_NOMINAL = 0.800
TRIM_TEMP    = 27.0
TRIM_VDD     = 1.8

# Anything above this cannot be a rail in volts (a value in mV, for example)
RAIL_MAX_V = 2.5

LIBNGSPICE = "/usr/local/lib/libngspice.so"


class TrimError(Exception):
    pass


class CodeRangeError(TrimError):
    pass


class MeasurementError(TrimError):
    pass


class SimulationError(TrimError):
    pass


def pick_code(measured, nominal, step=STEP_V, code_nominal=CODE_NOMINAL,
              code_min=CODE_MIN, code_max=CODE_MAX):
    """Code that brings a rail nearest its nominal; measured and nominal in volts."""
    if not (isinstance(measured, (int, float)) and math.isfinite(measured)):
        raise MeasurementError(f"rail voltage {measured!r} is not a finite number")
    if not step > 0:
        raise ValueError(f"step {step!r} must be positive")

    # The rail follows its reference, which rises by one step a code, so a
    # rail that reads high needs a lower code. Halves round away from nominal.
    steps = (measured - nominal) / step
    correction = math.floor(abs(steps) + 0.5) * (1 if steps >= 0 else -1)
    code = code_nominal - correction
    if not code_min <= code <= code_max:
        raise CodeRangeError(
            f"rail at {measured:.4f} V is {1000 * (measured - nominal):+.1f} mV from {nominal:.3f} V "
            f"and needs code {code}, outside {code_min} to {code_max}")
    return code


# ------------------------------------------------------------------------------
# Measurement reader
# ------------------------------------------------------------------------------

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def read_values(text, names):
    """Values of the named lines ("name = number") of an ngspice log."""
    if not text or not text.strip():
        raise MeasurementError("the measurement log is empty")

    values = {}
    for line in text.splitlines():
        words = line.strip().split(None, 1)
        if not words:
            continue
        head = words[0].split("=", 1)[0]
        name = next((n for n in names if head.lower() == n.lower()), None)
        if name is None:
            continue

        match = re.fullmatch(r"\s*(\S+?)\s*=\s*(.*?)\s*", line)
        if not match:
            raise MeasurementError(f"garbled line for {name}: {line.strip()!r}")
        field = match.group(2)
        if re.fullmatch(r"[-+]?(nan|inf|infinity)", field, flags=re.I):
            raise MeasurementError(f"{name} is {field}")
        if not NUMBER.fullmatch(field):
            if NUMBER.match(field):
                raise MeasurementError(f"{name} has a unit or trailing text: {field!r}")
            raise MeasurementError(f"garbled value for {name}: {field!r}")
        if name in values:
            raise MeasurementError(f"{name} is printed more than once")
        values[name] = float(field)

    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    return values


def read_rails(text, vm_name, vsl_name):
    """VM and VSL in volts from an ngspice log."""
    values = read_values(text, [vm_name, vsl_name])
    for name, value in values.items():
        if not 0.0 < value < RAIL_MAX_V:
            raise MeasurementError(f"{name} = {value} is not a rail voltage in volts")
    return values[vm_name], values[vsl_name]


# ------------------------------------------------------------------------------
# libngspice session
# ------------------------------------------------------------------------------

SEND_CHAR  = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT  = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT       = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                              ctypes.c_int, ctypes.c_void_p)
SEND_DATA  = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int,
                              ctypes.c_void_p)
SEND_INIT  = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """One ngspice session; the mismatch draw holds across alter and temperature sweeps."""

    def __init__(self, library=LIBNGSPICE, log=None):
        self.lines = []
        self.errors = []
        self.exited = False
        self.log = log
        self.lib = ctypes.CDLL(library)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]

        # Keep the callbacks referenced, or ctypes frees them under ngspice
        self.callbacks = (SEND_CHAR(self._on_text), SEND_STAT(lambda *_: 0),
                          EXIT(self._on_exit), SEND_DATA(lambda *_: 0),
                          SEND_INIT(lambda *_: 0), BG_RUNNING(lambda *_: 0))
        if self.lib.ngSpice_Init(*self.callbacks, None) != 0:
            raise SimulationError("ngSpice_Init failed")

    def _on_text(self, text, _ident, _user):
        line = text.decode(errors="replace")
        stream, _, message = line.partition(" ")
        if self.log:
            self.log.write(line + "\n")
        if stream == "stderr" and re.search(r"error|fatal|abort|can.t|cannot", message, flags=re.I):
            self.errors.append(message)
        self.lines.append(message)
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        """Runs one command and returns what it printed."""
        start = len(self.lines)
        if self.log:
            self.log.write(f"> {text}\n")
        status = self.lib.ngSpice_Command(text.encode())
        self._raise_on_error(text, status)
        return "\n".join(self.lines[start:])

    def load(self, deck_lines):
        array = (ctypes.c_char_p * (len(deck_lines) + 1))()
        array[:-1] = [line.encode() for line in deck_lines]
        array[-1] = None
        status = self.lib.ngSpice_Circ(array)
        self._raise_on_error("loading the deck", status)

    def _raise_on_error(self, what, status):
        if status != 0 or self.errors or self.exited:
            detail = "; ".join(self.errors[-5:]) or f"status {status}"
            raise SimulationError(f"ngspice failed in {what}: {detail}")


# ------------------------------------------------------------------------------
# Trim procedure
# ------------------------------------------------------------------------------

@dataclass
class TrimResult:
    vm_trim: float
    vsl_trim: float
    code_sl: int
    code_vm: int
    bias_error_before_mv: float
    bias_error_mv: float
    unresolved_cells: int = None
    fine_reruns: int = None


# From the written state the rails settle in 5 us, and in a further 3 us after
# a code step, to within 0.4 mV of a 15 us settle (tt, -40 to 125 C, 1.62 and
# 1.98 V). The rails themselves are read, because their pins sit behind
# 100 kohm and a 20 pF pad.
SETTLE_US      = 5
STEP_US        = 3
RAMP_US        = 0.05
SETTLE_STEP_US = 0.1
MAX_STEP_US    = 0.5
FINE_STEP_US   = 0.02


def set_codes(session, source, before, after):
    # Each code source is a PWL, so that one transient holds the code in
    # force before trim and then steps to the picked one.
    switch = SETTLE_US * 1e-6
    ramp = RAMP_US * 1e-6
    session.command(f"alter @{source}[pwl] = [ 0 {before} {switch:g} {before} "
                    f"{switch + ramp:g} {after} 1 {after} ]")


def set_point(session, temp, vdd, codes_before, codes_after):
    # The supply is a DC source of the circuit, altered in place, and the
    # temperature is an option, so the deck is parsed once and the mismatch
    # draw holds for the whole session.
    set_codes(session, "vtrim_sl", codes_before[0], codes_after[0])
    set_codes(session, "vtrim_vm", codes_before[1], codes_after[1])
    session.command(f"alter vbench dc = {vdd}")
    session.command(f"option temp = {temp}")


def settle(session, length_us, max_step_us=MAX_STEP_US):
    # Each transient starts from the circuit's initial conditions (the written
    # array and the rail targets), because an operating point of the array can
    # settle its cells at q = qb. Gear integration, because the trapezoidal
    # rule rings from step to step on the rails at this step size.
    session.command("option method = gear")
    session.command(f"tran {SETTLE_STEP_US}u {length_us}u 0 {max_step_us}u uic")


def read_last(session, vm_node, vsl_node):
    session.command(f"let zebret_vm = v({vm_node})[length(v({vm_node})) - 1]")
    session.command(f"let zebret_vsl = v({vsl_node})[length(v({vsl_node})) - 1]")
    text = session.command("print zebret_vm zebret_vsl")
    return read_rails(text, "zebret_vm", "zebret_vsl")


def read_at(session, vm_node, vsl_node, time_us):
    # The PWL corner of the code step is a breakpoint, so a time point lies
    # exactly at the switch.
    session.command(f"meas tran zebret_vm_at find v({vm_node}) at={time_us}u")
    session.command(f"meas tran zebret_vsl_at find v({vsl_node}) at={time_us}u")
    text = session.command("print zebret_vm_at zebret_vsl_at")
    return read_rails(text, "zebret_vm_at", "zebret_vsl_at")


def measure_trim_point(session, vm_node, vsl_node, max_step_us=MAX_STEP_US):
    """Rails in volts at 27 C, 1.8 V and the nominal codes."""
    nominal = (CODE_NOMINAL, CODE_NOMINAL)
    set_point(session, TRIM_TEMP, TRIM_VDD, nominal, nominal)
    settle(session, SETTLE_US, max_step_us)
    return read_last(session, vm_node, vsl_node)


def measure_check(session, vm_node, vsl_node, temp, vdd, codes, max_step_us=MAX_STEP_US):
    """Rails before trim (nominal codes) and after it (picked codes)."""
    set_point(session, temp, vdd, (CODE_NOMINAL, CODE_NOMINAL), codes)
    settle(session, SETTLE_US + STEP_US, max_step_us)
    before = read_at(session, vm_node, vsl_node, SETTLE_US)
    after = read_last(session, vm_node, vsl_node)
    return before, after


def save_nodes(session, nodes, check):
    """Keeps only the rails and the nodes that the array check reads."""
    names = [f"v({node})" for node in nodes]
    if check:
        names += sorted(set(re.findall(r"v\([^()]+\)", Path(check).read_text())))
    # ngspice truncates long command lines, and each save adds to the list
    for start in range(0, len(names), 32):
        session.command("save " + " ".join(names[start:start + 32]))


def count_unresolved(session, check):
    """Cells that lost their written state, from the array's check lines."""
    for line in Path(check).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        if line.startswith("echo"):
            continue
        session.command(line)
    text = session.command("print unresolved_cells")
    values = read_values(text, ["unresolved_cells"])
    return int(values["unresolved_cells"])


def run_trim(circuit, vm_node, vsl_node, header, netlist, vdd, temp,
             library=LIBNGSPICE, log=None, check=None):
    session = Ngspice(library, log)
    session.command("set ngbehavior=hsa")
    session.command("set num_threads=1")
    session.load([
        "* zebret trim session",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {Path(circuit).resolve()}",
        ".end",
    ])

    save_nodes(session, (vm_node, vsl_node), check)

    # Gear steps of 0.12 us and more can leave a cell at its metastable point
    # (seen in 7 of 600 trim runs, at ss and fs and 125 C), so a measurement that
    # leaves any cell unresolved is run again with steps of at most 20 ns, and
    # that run's rails and count are the ones reported.
    unresolved = 0
    reruns = 0

    def checked(measurement):
        nonlocal unresolved, reruns
        result = measurement(MAX_STEP_US)
        if not check:
            return result
        cells = count_unresolved(session, check)
        if cells:
            reruns += 1
            result = measurement(FINE_STEP_US)
            cells = count_unresolved(session, check)
        unresolved = max(unresolved, cells)
        return result

    vm_trim, vsl_trim = checked(
        lambda step: measure_trim_point(session, vm_node, vsl_node, step))
    code_sl = pick_code(vsl_trim, VSL_NOMINAL)
    code_vm = pick_code(vm_trim, VM_NOMINAL)

    (vm_before, vsl_before), (vm_after, vsl_after) = checked(
        lambda step: measure_check(session, vm_node, vsl_node, temp, vdd, (code_sl, code_vm), step))

    return TrimResult(
        vm_trim=vm_trim,
        vsl_trim=vsl_trim,
        code_sl=code_sl,
        code_vm=code_vm,
        bias_error_before_mv=1000 * abs(vm_before - vsl_before - BIAS_NOMINAL),
        bias_error_mv=1000 * abs(vm_after - vsl_after - BIAS_NOMINAL),
        unresolved_cells=unresolved if check else None,
        fine_reruns=reruns if check else None,
    )


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zebret.trim",
                                     description="Trim VSL and VM, then check the cell bias at the corner")
    parser.add_argument("--circuit", required=True, help="bench circuit with the DC sources vtrim_sl, vtrim_vm and vbench")
    parser.add_argument("--vm", required=True, help="VM node")
    parser.add_argument("--vsl", required=True, help="VSL node")
    parser.add_argument("--check", help="control lines that count the array's unresolved cells")
    parser.add_argument("--library", default=LIBNGSPICE)
    args = parser.parse_args(argv)

    try:
        circuit = Path(args.circuit).resolve()
        if not circuit.is_file():
            raise TrimError(f"circuit {args.circuit} not found")
        check = Path(args.check).resolve() if args.check else None
        if check and not check.is_file():
            raise TrimError(f"check {args.check} not found")
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise TrimError(f"{path} not found")
        vdd = float(environment("SIGNOFF_VDD"))
        temp = float(environment("SIGNOFF_TEMP"))
        workdir = Path(environment("SIGNOFF_DIR"))
        workdir.mkdir(parents=True, exist_ok=True)
        os.chdir(workdir)

        with open("trim_session.log", "w") as log:
            result = run_trim(circuit, args.vm, args.vsl, header, netlist, vdd, temp,
                              library=args.library, log=log, check=check)
    except (TrimError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"vm_trim_v = {result.vm_trim:.6f}")
    print(f"vsl_trim_v = {result.vsl_trim:.6f}")
    print(f"code_sl = {result.code_sl}")
    print(f"code_vm = {result.code_vm}")
    print(f"bias_error_before_mv = {result.bias_error_before_mv:.3f}")
    print(f"bias_error_mv = {result.bias_error_mv:.3f}")
    print(f"bias_error_uv = {1000 * result.bias_error_mv:.0f}")
    if result.unresolved_cells is not None:
        print(f"unresolved_cells = {result.unresolved_cells}")
        print(f"fine_reruns = {result.fine_reruns}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
