# ------------------------------------------------------------------------------
# test_plot_rails.py    Rail plot of the retention bench
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from zebret.plot_rails import main, read_rails

CASES = Path(__file__).resolve().parent / "cases" / "rails"


def test_plot_is_drawn(tmp_path):
    png = tmp_path / "rails.png"
    main([str(CASES), str(png)])
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_columns_are_read_in_order():
    columns = read_rails(CASES / "tt_pattern_0" / "rails.txt")
    assert columns["v(xdut.vm_rail)"][2] == pytest.approx(1.1)
    assert columns["v(xdut.vsl_rail)"][2] == pytest.approx(0.3)
    assert columns["time"][-1] == pytest.approx(14e-6)


def test_short_row_fails(tmp_path):
    broken = tmp_path / "rails.txt"
    broken.write_text("time v(vdd) v(xdut.vm_rail) v(xdut.vsl_rail)\n0 1.8 1.8\n")
    with pytest.raises(ValueError):
        read_rails(broken)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path), str(tmp_path / "rails.png")])
