# ------------------------------------------------------------------------------
# test_model.py    Model fitting, run readers and sweep summary
# ------------------------------------------------------------------------------

import math

import pytest

from zebret.model import (
    CONDITIONS,
    MeasurementError,
    average,
    crossing_time,
    fit_ripple,
    fit_slope,
    one_pole_gain,
    read_parameters,
    read_record,
    read_table,
    rejection_db,
    settle_time,
    sweep_summary,
    value_at,
    worst_error,
)

# ------------------------------------------------------------------------------
# Fitting
# ------------------------------------------------------------------------------

def test_slope_through_center():
    points = [(0, 0.300 - 8 * 0.005), (15, 0.300 + 7 * 0.005)]
    assert fit_slope(points, (8, 0.300)) == pytest.approx(0.005, rel=1e-9)


def test_slope_sign():
    points = [(1.70, 0.301), (1.90, 0.299)]
    assert fit_slope(points, (1.80, 0.300)) == pytest.approx(-0.01, rel=1e-9)


def test_slope_without_spread_fails():
    with pytest.raises(MeasurementError):
        fit_slope([(8, 0.3)], (8, 0.3))


def test_ripple_pole_recovers_gain():
    line, high, pole = 0.001, 0.5, 2e6
    low = one_pole_gain(line, high, pole, 1e5)
    fitted = fit_ripple(line, low, high, 1e5)
    assert fitted == pytest.approx(pole, rel=1e-6)
    assert one_pole_gain(line, high, fitted, 1e5) == pytest.approx(low, rel=1e-9)


def test_ripple_pole_not_finite_fails():
    with pytest.raises(MeasurementError):
        fit_ripple(0.001, math.nan, 0.5, 1e5)


# ------------------------------------------------------------------------------
# Rejection from a record
# ------------------------------------------------------------------------------

def ripple_record(bias_amplitude, cycles=6, supply_amplitude=0.05, frequency=1e5, phase=0.7):
    count = 2000
    span = cycles / frequency
    times = [span * index / count for index in range(count + 1)]
    supply = [1.8 + supply_amplitude * math.sin(2 * math.pi * frequency * t) for t in times]
    bias = [0.8 + bias_amplitude * math.sin(2 * math.pi * frequency * t + phase) for t in times]
    return times, supply, bias


def test_rejection_known():
    # 50 mV in, 1.58 mV out is 30.0 dB
    times, supply, bias = ripple_record(0.05 / 10 ** 1.5)
    assert rejection_db(times, supply, bias, 1e5) == pytest.approx(30.0, abs=0.05)


def test_rejection_factor_of_two():
    times, supply, bias = ripple_record(0.05 / 10 ** 1.5 * 2)
    assert rejection_db(times, supply, bias, 1e5) == pytest.approx(30.0 - 6.02, abs=0.05)


def test_rejection_ignores_other_frequency():
    times, supply, bias = ripple_record(0.0005)
    bias = [value + 0.01 * math.sin(2 * math.pi * 1e6 * t) for value, t in zip(bias, times)]
    assert rejection_db(times, supply, bias, 1e5) == pytest.approx(40.0, abs=0.2)


def test_rejection_short_record_fails():
    times, supply, bias = ripple_record(0.001, cycles=0.5)
    with pytest.raises(MeasurementError):
        rejection_db(times, supply, bias, 1e5)


def test_rejection_without_supply_ripple_fails():
    times, _supply, bias = ripple_record(0.001)
    with pytest.raises(MeasurementError):
        rejection_db(times, [1.8] * len(times), bias, 1e5)


# ------------------------------------------------------------------------------
# Worst error
# ------------------------------------------------------------------------------

def test_worst_error_both_orders():
    transistor = {"a": 0.800, "b": 0.800}
    assert worst_error({"a": 0.803, "b": 0.799}, transistor) == ("a", pytest.approx(0.003))
    assert worst_error({"a": 0.799, "b": 0.803}, transistor) == ("b", pytest.approx(0.003))


def test_worst_error_negative_side():
    transistor = {"a": 0.800, "b": 0.800}
    assert worst_error({"a": 0.801, "b": 0.795}, transistor) == ("b", pytest.approx(0.005))


def test_worst_error_missing_fails():
    with pytest.raises(MeasurementError):
        worst_error({"a": 0.8}, {"a": 0.8, "b": 0.8})


def test_fit_and_check_conditions_apart():
    fit = {c.name for c in CONDITIONS if c.fit}
    check = [c for c in CONDITIONS if not c.fit]
    fit_codes = {(c.code_sl, c.code_vm) for c in CONDITIONS if c.fit}
    assert check and fit
    assert all((c.code_sl, c.code_vm) not in fit_codes for c in check)
    assert {1.62, 1.98} <= {c.vdd for c in check}
    assert any(c.load_a > 0 for c in check)


# ------------------------------------------------------------------------------
# Run readers
# ------------------------------------------------------------------------------

def test_table_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 0 1.1 0 0.3\n 1e-6 1.2 1e-6 0.4\n")
    table = read_table(path, ("vm", "vsl"))
    assert table["time"] == [0.0, 1e-6]
    assert table["vm"] == [1.1, 1.2]
    assert table["vsl"] == [0.3, 0.4]


@pytest.mark.parametrize("text", [
    " 0 1.1 0 0.3\n 1e-6 garbled 1e-6 0.4\n",
    " 0 1.1 0 0.3\n 1e-6 1.2 1e-6\n",
    " 0 1.1 0 nan\n 1e-6 1.2 1e-6 0.4\n",
    "",
])
def test_table_garbled_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_table(path, ("vm", "vsl"))


def test_table_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt", ("vm",))


def test_interpolation_and_average():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 2.0, 2.0]
    assert value_at(times, values, 0.25) == pytest.approx(0.5)
    assert average(times, values, 0.0, 2.0) == pytest.approx(1.5)
    with pytest.raises(MeasurementError):
        value_at(times, values, 3.0)


def test_settle_time_known():
    # exponential from 0 to 1 with tau 1: within 0.1 after ln(10)
    times = [index * 0.001 for index in range(10001)]
    values = [1 - math.exp(-t) for t in times]
    assert settle_time(times, values, 0.0, 10.0, 1.0, 0.1) == pytest.approx(math.log(10), abs=0.002)


def test_settle_time_never_fails():
    times = [0.0, 1.0, 2.0]
    with pytest.raises(MeasurementError):
        settle_time(times, [0.0, 0.0, 0.0], 0.0, 2.0, 1.0, 0.1)


def test_crossing_both_edges():
    times = [0.0, 1.0, 2.0, 3.0]
    assert crossing_time(times, [0.0, 1.0, 1.0, 1.0], 0.0, 3.0, 0.25) == pytest.approx(0.25)
    assert crossing_time(times, [1.0, 1.0, 0.0, 0.0], 0.5, 3.0, 0.25) == pytest.approx(1.25)


def test_record_garbled_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 1.8 1.1 0.3\n20 1.8 x 0.3\n")
    with pytest.raises(MeasurementError):
        read_record(path)


def test_parameters_read(tmp_path):
    path = tmp_path / "zebret_params.svh"
    path.write_text("// Generated\nparameter real VM_STEP = 0.005;\nparameter real VSL_LINE = -1e-3;\n")
    assert read_parameters(path) == {"VM_STEP": 0.005, "VSL_LINE": -1e-3}
    path.write_text("// nothing\n")
    with pytest.raises(MeasurementError):
        read_parameters(path)


# ------------------------------------------------------------------------------
# Sweep summary
# ------------------------------------------------------------------------------

def plane(sl_step=0.005, vm_step=0.005):
    return [(sl, vm, 1.1 + vm_step * (vm - 8), 0.3 + sl_step * (sl - 8))
            for sl in range(16) for vm in range(16)]


def test_sweep_plane():
    summary = sweep_summary(plane())
    assert summary.reversals == 0
    assert summary.sl_step_mv == pytest.approx((5.0, 5.0))
    assert summary.vm_step_mv == pytest.approx((5.0, 5.0))
    assert summary.bias_min_v == pytest.approx(0.8 - 0.040 - 0.035)
    assert summary.worst_linear_mv == pytest.approx(0.0, abs=1e-9)


def test_sweep_crossed_bits():
    # bits 0 and 2 of the header code swapped at the ladder
    def swapped(code):
        return (code & 0b1010) | ((code & 1) << 2) | ((code >> 2) & 1)
    points = [(sl, vm, 1.1 + 0.005 * (swapped(vm) - 8), vsl) for sl, vm, _v, vsl in plane()]
    summary = sweep_summary(points)
    assert summary.reversals > 0
    assert summary.worst_linear_mv == pytest.approx(15.0, abs=1e-6)
    assert summary.worst_code[1] in (1, 3, 4, 6, 9, 11, 12, 14)


def test_sweep_worst_in_both_orders():
    for index in (3, 200):
        points = plane()
        sl, vm, v_m, vsl = points[index]
        points[index] = (sl, vm, v_m + 0.002, vsl)
        assert sweep_summary(points).worst_code == (sl, vm)


def test_sweep_missing_pair_fails():
    with pytest.raises(MeasurementError):
        sweep_summary(plane()[:-1])


def test_sweep_duplicate_pair_fails():
    points = plane()
    points[1] = points[0]
    with pytest.raises(MeasurementError):
        sweep_summary(points)


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

def test_model_follows_codes(tmp_path):
    from zebret.model import ROOT, model_points
    (tmp_path / "zebret_params.svh").write_text((ROOT / "model" / "zebret_params_tt.svh").read_text())
    values = read_parameters(tmp_path / "zebret_params.svh")
    rails = model_points([(3, 11, values["VDD_NOMINAL"]), (11, 3, values["VDD_NOMINAL"])], tmp_path, tmp_path)
    (vm_a, vsl_a), (vm_b, vsl_b) = rails
    assert vm_a - vm_b == pytest.approx(8 * values["VM_STEP"], abs=1e-6)
    assert vsl_b - vsl_a == pytest.approx(8 * values["VSL_STEP"], abs=1e-6)
