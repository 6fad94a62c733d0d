# ------------------------------------------------------------------------------
# test_characteristics.py    Datasheet table from a sign-off table
# ------------------------------------------------------------------------------

import pytest

from zebret.characteristics import TableError, characteristics, main, margin, read_table

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cell bias change | at most 20 | 1.1822 | mV | sf temp=-40 | 0.6 | 1.1822 | met on the schematic |
| Hold SNM | at least 80 | 207.5 | mV | sf temp=-40 sample 18 | 207.5 | 341 | met on the schematic |
| Model bias | at most 10 |  | mV |  |  |  | not measured |
"""

CONFIG = """
[[spec]]
name   = "line_regulation"
about  = "Cell bias change"
figure = "line.bias_delta_mv"

[[spec]]
name   = "hold_snm"
about  = "Hold SNM"
figure = "snm.hold_snm_mv"

[[spec]]
name   = "model_agreement"
about  = "Model bias"
figure = "model.bias_error_mv"
"""


def test_margin_known_answers():
    assert margin("at most 20", "1.5") == pytest.approx(18.5)
    assert margin("at least 80", "207.5") == pytest.approx(127.5)
    assert margin("at least 80", "60") == pytest.approx(-20)
    assert margin("no limit", "8.88") is None
    assert margin("at most 10", "") is None


@pytest.mark.parametrize("worst, expected", [("50", 5), ("125", 5)])
def test_margin_of_two_sided_limit_in_both_orders(worst, expected):
    assert margin("at least 45, at most 130", worst) == pytest.approx(expected)


def test_garbled_limit_fails():
    with pytest.raises(TableError):
        margin("between 45 and 130", "50")


def test_table_rows(tmp_path):
    (tmp_path / "table.md").write_text(TABLE)
    (tmp_path / "config.toml").write_text(CONFIG)
    lines = characteristics(tmp_path / "table.md", tmp_path / "config.toml", "run one")
    assert lines[0][:4] == ["Cell bias change (line_regulation)", "at most 20 mV", "1.182 mV", "18.82"]
    assert lines[0][5:] == ["extracted core", "met", "run one"]
    assert lines[1][5] == "schematic (bitcell)"
    assert lines[2][2] == "not measured"
    assert lines[2][5].startswith("model")


def test_row_missing_from_config_fails(tmp_path):
    (tmp_path / "table.md").write_text(TABLE)
    (tmp_path / "config.toml").write_text(CONFIG.split("[[spec]]\nname   = \"model")[0])
    with pytest.raises(TableError):
        characteristics(tmp_path / "table.md", tmp_path / "config.toml", "run one")


def test_short_table_row_fails(tmp_path):
    (tmp_path / "table.md").write_text(TABLE + "| Broken | at most 1 |\n")
    with pytest.raises(TableError):
        read_table(tmp_path / "table.md")


def test_source_given_for_every_row(tmp_path):
    (tmp_path / "table.md").write_text(TABLE)
    (tmp_path / "config.toml").write_text(CONFIG)
    lines = characteristics(tmp_path / "table.md", tmp_path / "config.toml", "run one", "extracted layout")
    assert {line[5] for line in lines} == {"extracted layout"}


SPREAD_CONFIG = """
[[spec]]
name   = "trim_spread_before"
about  = "Bias error before trim"
figure = "trim.spread_mv"
"""

SPREAD_HEADER = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
"""


# A row with no limit, its values in both orders: the first value (signoff's
# Worst) is the least in one and the greatest in the other. The greatest is
# printed in both, with a place only where the table gives it.
@pytest.mark.parametrize("worst, least, greatest, place", [
    ("8.88", "0.015", "16.952", "not given"),
    ("16.952", "0.015", "16.952", "tt temp=-40 sample 1"),
])
def test_row_without_limit_gives_greatest(tmp_path, worst, least, greatest, place):
    (tmp_path / "table.md").write_text(
        SPREAD_HEADER + f"| Bias error before trim | no limit | {worst} | mV | tt temp=-40 sample 1 "
                        f"| {least} | {greatest} | measured on the schematic (stretch) |\n")
    (tmp_path / "config.toml").write_text(SPREAD_CONFIG)
    line, = characteristics(tmp_path / "table.md", tmp_path / "config.toml", "run one")
    assert line[1:5] == ["no limit mV", "16.95 mV", "", place]


def test_row_without_limit_and_no_greatest_column_fails(tmp_path):
    (tmp_path / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Status |\n|---|---|---|---|---|---|\n"
        "| Bias error before trim | no limit | 8.88 | mV | tt | measured |\n")
    (tmp_path / "config.toml").write_text(SPREAD_CONFIG)
    with pytest.raises(TableError):
        characteristics(tmp_path / "table.md", tmp_path / "config.toml", "run one")


def test_row_without_limit_and_greatest_missing_fails(tmp_path):
    (tmp_path / "table.md").write_text(
        SPREAD_HEADER + "| Bias error before trim | no limit | 8.88 | mV | tt |  |  | measured |\n")
    (tmp_path / "config.toml").write_text(SPREAD_CONFIG)
    with pytest.raises(TableError):
        characteristics(tmp_path / "table.md", tmp_path / "config.toml", "run one")


def test_header_names_the_table_from_the_working_directory(tmp_path, monkeypatch):
    (tmp_path / "table.md").write_text(
        SPREAD_HEADER + "| Bias error before trim | no limit | 8.88 | mV | tt | 0.015 | 16.952 | measured |\n")
    (tmp_path / "config.toml").write_text(SPREAD_CONFIG)
    monkeypatch.chdir(tmp_path)
    main([str(tmp_path / "table.md"), "config.toml", "run one", "out.rst"])
    header = (tmp_path / "out.rst").read_text().split("\n")[0]
    assert header == ".. Generated by python -m zebret.characteristics table.md config.toml 'run one'; " \
                     "edit the generator or its run, not this file."
