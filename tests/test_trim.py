# ------------------------------------------------------------------------------
# test_trim.py    Trim code choice, measurement reader and runner
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from zebret.trim import (
    CodeRangeError,
    MeasurementError,
    pick_code,
    read_values,
    read_rails,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

# Rail offset from nominal in mV and the code that cancels it
KNOWN_CODES = [
    (0.0,   8),
    (5.0,   7),
    (-5.0,  9),
    (12.0,  6),
    (-12.0, 10),
    (35.0,  1),
    (-35.0, 15),
    (40.0,  0),
    (-2.4,  8),
    (2.6,   7),
]


@pytest.mark.parametrize("nominal", [0.300, 1.100])
@pytest.mark.parametrize("offset_mv, code", KNOWN_CODES)
def test_known_offset_gives_known_code(nominal, offset_mv, code):
    assert pick_code(nominal + offset_mv / 1000, nominal) == code


def test_code_zero_and_fifteen_are_reached():
    assert pick_code(0.300 + 0.040, 0.300) == 0
    assert pick_code(1.100 - 0.035, 1.100) == 15


@pytest.mark.parametrize("offset_mv", [-40.0, -45.0, 45.0, 80.0, -200.0])
def test_offset_beyond_range_is_refused(offset_mv):
    with pytest.raises(CodeRangeError, match="outside 0 to 15"):
        pick_code(0.300 + offset_mv / 1000, 0.300)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "0.3"])
def test_code_needs_a_finite_voltage(value):
    with pytest.raises(MeasurementError):
        pick_code(value, 0.300)


# ------------------------------------------------------------------------------
# Measurement reader
# ------------------------------------------------------------------------------

GOOD_LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
vm = 1.103000e+00
vsl = 2.985000e-01
"""


def test_reader_returns_both_rails_in_volts():
    assert read_rails(GOOD_LOG, "vm", "vsl") == (1.103, 0.2985)


def test_reader_and_code_choice_together():
    vm, vsl = read_rails(GOOD_LOG, "vm", "vsl")
    assert pick_code(vm, 1.100) == 7
    assert pick_code(vsl, 0.300) == 8


def test_reader_takes_meas_layout():
    log = "vm                  =  1.100000e+00\nvsl=0.3\n"
    assert read_rails(log, "vm", "vsl") == (1.1, 0.3)


BAD_LOGS = {
    "empty": "",
    "blank": "\n  \n",
    "missing_vsl": "vm = 1.1\n",
    "nan": "vm = 1.1\nvsl = nan\n",
    "minus_inf": "vm = -inf\nvsl = 0.3\n",
    "millivolts": "vm = 1100\nvsl = 300\n",
    "unit_suffix": "vm = 1.1\nvsl = 300mV\n",
    "volt_suffix": "vm = 1.1 V\nvsl = 0.3\n",
    "no_value": "vm = 1.1\nvsl =\n",
    "no_equals": "vm 1.1\nvsl = 0.3\n",
    "two_numbers": "vm = 1.1.0\nvsl = 0.3\n",
    "text": "vm = 1.1\nvsl = failed\n",
    "twice": "vm = 1.1\nvsl = 0.3\nvsl = 0.31\n",
    "negative": "vm = 1.1\nvsl = -0.3\n",
}


@pytest.mark.parametrize("log", BAD_LOGS.values(), ids=BAD_LOGS.keys())
def test_unreadable_measurement_fails(log):
    with pytest.raises(MeasurementError):
        read_rails(log, "vm", "vsl")


# ------------------------------------------------------------------------------
# Runner on libngspice
# ------------------------------------------------------------------------------

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# The same model files as the kit's tt section, which loads much faster
# than the .lib call of sky130.lib.spice.
TT_MODELS = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]


def write_header(folder, temp, vdd):
    lines = [f"* tt, {vdd} V, {temp} C"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    for model in TT_MODELS:
        path = COMBINED / model
        assert path.is_file(), f"kit model file {path} is missing"
        lines.append(f".include {path}")
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}", ".param vref=1.2"]
    header = folder / f"header_{temp}.spice"
    header.write_text("\n".join(lines) + "\n")
    return header


def run_trim(tmp_path, circuit, temp, vdd, vm="vm", vsl="vsl", check=None):
    cells = tmp_path / "cells.spice"
    cells.write_text("* no cells\n")
    env = dict(os.environ,
               SIGNOFF_HEADER=str(write_header(tmp_path, temp, vdd)),
               SIGNOFF_NETLIST=str(cells),
               SIGNOFF_DIR=str(tmp_path / f"run_{temp}"),
               SIGNOFF_VDD=str(vdd),
               SIGNOFF_TEMP=str(temp))
    command = [sys.executable, "-m", "zebret.trim", "--circuit", str(circuit), "--vm", vm, "--vsl", vsl]
    if check:
        command += ["--check", str(check)]
    process = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    figures = {}
    for line in process.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return process, figures


def test_runner_picks_known_codes(tmp_path):
    process, figures = run_trim(tmp_path, CASES / "trim_divider.sp", temp=125, vdd=1.62)
    assert process.returncode == 0, process.stderr

    # VSL reads 17 mV high and VM 23 mV low at code 8 and 1.8 V
    assert figures["vsl_trim_v"] == pytest.approx(0.317, abs=1e-5)
    assert figures["vm_trim_v"] == pytest.approx(1.077, abs=1e-5)
    assert figures["code_sl"] == 5
    assert figures["code_vm"] == 13

    # At 1.62 V VSL falls 1.8 mV and VM 3.6 mV
    assert figures["bias_error_before_mv"] == pytest.approx(41.8, abs=0.05)
    assert figures["bias_error_mv"] == pytest.approx(1.8, abs=0.05)


def test_runner_measures_at_27c_whatever_the_corner(tmp_path):
    results = {}
    for temp in (-40, 27, 125):
        process, figures = run_trim(tmp_path, CASES / "trim_tempco.sp", temp=temp, vdd=1.8)
        assert process.returncode == 0, process.stderr
        results[temp] = figures

    # The trim measurement does not follow the header's .temp
    for temp in (-40, 125):
        assert results[temp]["vm_trim_v"] == pytest.approx(results[27]["vm_trim_v"], abs=2e-6)
        assert results[temp]["code_vm"] == results[27]["code_vm"]
    assert results[27]["code_vm"] == 5

    # At 27 C and 1.8 V the check repeats the trim measurement
    at_27 = results[27]
    expected = 1000 * abs(at_27["vm_trim_v"] - at_27["vsl_trim_v"] - 0.800)
    assert at_27["bias_error_before_mv"] == pytest.approx(expected, abs=0.01)

    # The check does follow the corner's temperature, through the res_high_po
    assert abs(results[-40]["bias_error_before_mv"] - at_27["bias_error_before_mv"]) > 5
    assert abs(results[125]["bias_error_before_mv"] - at_27["bias_error_before_mv"]) > 5


def test_runner_fails_on_a_missing_node(tmp_path):
    process, figures = run_trim(tmp_path, CASES / "trim_divider.sp", temp=27, vdd=1.8, vsl="nonode")
    assert process.returncode != 0
    assert "code_sl" not in figures and "code_vm" not in figures


def test_runner_fails_on_a_broken_circuit(tmp_path):
    circuit = tmp_path / "broken.sp"
    circuit.write_text((CASES / "trim_divider.sp").read_text().replace("bsl_drive", "bsl_drive sl_top"))
    process, figures = run_trim(tmp_path, circuit, temp=27, vdd=1.8)
    assert process.returncode != 0
    assert "code_sl" not in figures


def test_runner_fails_without_the_header(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    process = subprocess.run(
        [sys.executable, "-m", "zebret.trim", "--circuit", str(CASES / "trim_divider.sp"),
         "--vm", "vm", "--vsl", "vsl"],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert process.returncode != 0
    assert "SIGNOFF_HEADER" in process.stderr


def resistance(tmp_path, temp):
    """Kit res_high_po of the tempco case at one temperature, from its own run."""
    deck = tmp_path / f"resistor_{temp}.sp"
    deck.write_text("\n".join([
        "* res_high_po alone",
        f".include {write_header(tmp_path, temp, 1.8)}",
        "vprobe top 0 1",
        "xres top 0 0 sky130_fd_pr__res_high_po_0p35 l=10",
        ".control",
        "op",
        "let ohms = -1/i(vprobe)",
        "print ohms",
        ".endc",
        ".end",
    ]) + "\n")
    process = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    assert process.returncode == 0, process.stderr
    return read_values(process.stdout, ["ohms"])["ohms"]


@pytest.mark.parametrize("temp", [-40, 125])
def test_runner_error_after_trim_follows_the_corner(tmp_path, temp):
    process, figures = run_trim(tmp_path, CASES / "trim_tempco.sp", temp=temp, vdd=1.8)
    assert process.returncode == 0, process.stderr

    # VM is its drive over the res_high_po and 30 kohm, VSL half its drive
    vm_drive = 1.52 + 0.0068 * (figures["code_vm"] - 8)
    vm = vm_drive * 30e3 / (resistance(tmp_path, temp) + 30e3)
    vsl = 0.300 + 0.005 * (figures["code_sl"] - 8)
    assert figures["bias_error_mv"] == pytest.approx(1000 * abs(vm - vsl - 0.800), abs=0.05)


def test_unresolved_cells_of_a_coarse_run_are_measured_again(tmp_path):
    process, figures = run_trim(tmp_path, CASES / "trim_divider.sp", temp=27, vdd=1.8,
                                check=CASES / "trim_check_coarse.inc")
    assert process.returncode == 0, process.stderr

    # Both measurements leave a cell after the coarse run, and neither after
    # the fine one, whose rails give the same codes
    assert figures["fine_reruns"] == 2
    assert figures["unresolved_cells"] == 0
    assert figures["code_sl"] == 5
    assert figures["code_vm"] == 13


def test_unresolved_cells_that_stay_are_reported(tmp_path):
    process, figures = run_trim(tmp_path, CASES / "trim_divider.sp", temp=27, vdd=1.8,
                                check=CASES / "trim_check_stuck.inc")
    assert process.returncode == 0, process.stderr
    assert figures["fine_reruns"] == 2
    assert figures["unresolved_cells"] == 3
