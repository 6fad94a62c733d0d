# ------------------------------------------------------------------------------
# test_curves.py    Readers of the datasheet curves
# ------------------------------------------------------------------------------

import pytest

from zebret.curves import CurveError, read_columns, read_standby, read_sweep, worst_run


def write_run(folder, name, snm):
    run = folder / name
    run.mkdir()
    (run / "run.log").write_text(f"lobe_upper = 0.2\nhold_snm_mv = {snm}\n")
    return run


def test_columns_known_answer(tmp_path):
    data = tmp_path / "bias.txt"
    data.write_text(" time v(VDD) bias\n 0 1.62 0.795\n 1e-6 1.98 -0.5e-3\n")
    columns = read_columns(data, "time")
    assert columns["v(vdd)"] == [1.62, 1.98]
    assert columns["bias"][1] == pytest.approx(-5e-4)


@pytest.mark.parametrize("text", ["", "time bias\n0 0.8 0.1\n", "time bias\n0 abc\n", "frequency g\n1 2\n"])
def test_garbled_columns_fail(tmp_path, text):
    data = tmp_path / "bias.txt"
    data.write_text(text)
    with pytest.raises(CurveError):
        read_columns(data, "time")


def test_missing_file_fails(tmp_path):
    with pytest.raises(CurveError):
        read_columns(tmp_path / "none.txt", "time")


@pytest.mark.parametrize("order", [(120.0, 95.5), (95.5, 120.0)])
def test_worst_run_in_both_orders(tmp_path, order):
    runs = [write_run(tmp_path, f"sample_{index}", snm) for index, snm in enumerate(order)]
    run, value = worst_run(runs, "hold_snm_mv")
    assert value == 95.5
    assert run == runs[order.index(95.5)]


def test_worst_run_without_figure_fails(tmp_path):
    run = tmp_path / "sample_1"
    run.mkdir()
    (run / "run.log").write_text("hold_snm_mv = nan\n")
    with pytest.raises(CurveError):
        worst_run([run], "hold_snm_mv")


def test_standby_record(tmp_path):
    record = tmp_path / "standby.md"
    record.write_text("$ signoff sim\n"
                      "standby ff clock=0 mode=1: ivdd=-6.3e-06, ivdd_ua=6.2894, ivref_ua=1.3415\n"
                      "standby tt clock=1 mode=0: ivdd_ua=0.0065, ivref_ua=1.2463\n")
    rows = read_standby(record)
    assert rows[0] == ("ff", 125.0, 0, 1, 6.2894, 1.3415)
    assert rows[1][1:4] == (27.0, 1, 0)


def test_standby_record_garbled(tmp_path):
    record = tmp_path / "standby.md"
    record.write_text("standby tt clock=0 mode=1: ivdd_ua=4.1\n")
    with pytest.raises(CurveError):
        read_standby(record)
    record.write_text("no lines\n")
    with pytest.raises(CurveError):
        read_standby(record)


def sweep_text(corner, rows=16, codes=16):
    lines = [f"$ python -m zebret.model records sweep --params build/model/spec/model/{corner}/zebret_params.svh"]
    for sl in range(rows):
        values = " ".join(f"{800 + 5 * (vm - 8) - 5 * (sl - 8):.2f}" for vm in range(codes))
        lines.append(f"bias_mv sl={sl:2d}: {values}")
    return "\n".join(lines) + "\n"


def test_sweep_known_answer(tmp_path):
    record = tmp_path / "sweep.md"
    record.write_text(sweep_text("tt") + sweep_text("ss"))
    sweeps = read_sweep(record)
    assert sorted(sweeps) == ["ss", "tt"]
    assert sweeps["tt"][8][8] == pytest.approx(800)
    assert sweeps["tt"][0][15] == pytest.approx(875)
    assert sweeps["tt"][15][0] == pytest.approx(725)


@pytest.mark.parametrize("text", [sweep_text("tt", rows=15), sweep_text("tt", codes=15), "nothing\n"])
def test_short_sweep_fails(tmp_path, text):
    record = tmp_path / "sweep.md"
    record.write_text(text)
    with pytest.raises(CurveError):
        read_sweep(record)
