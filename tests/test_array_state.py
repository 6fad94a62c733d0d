# ------------------------------------------------------------------------------
# test_array_state.py    The unresolved-cell count of the rail benches
# ------------------------------------------------------------------------------
# The count runs in ngspice on a small deck of 256 two-node cells whose nodes
# are held by sources, so that the answer is known.

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import array_state  # noqa: E402

CELLS = array_state.ROWS * array_state.COLUMNS


def deck(split_cells, analysis):
    """An array of cells with q = 1.1 V, qb = 0.3 V, except split_cells at 0.7 V on both nodes."""
    lines = ["unresolved count"]
    for kind, high, low in (("written", 1.1, 0.3), ("split", 0.7, 0.7)):
        lines += [f".subckt {kind}", f"vq q 0 {high}", f"vqb qb 0 {low}", ".ends"]
    lines.append(".subckt array")
    for index, name in enumerate(array_state.cell_names("xarray")):
        kind = "split" if index in split_cells else "written"
        lines.append(f"{name.split('.', 1)[1]} {kind}")
    lines += [".ends", "xarray array", ".control", analysis, ".endc"]
    return "\n".join(lines) + "\n"


def count(tmp_path, split_cells, analysis, final):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    text = deck(split_cells, analysis) + array_state.unresolved("xarray", final) + ".end\n"
    path = tmp_path / "count.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300)
    found = re.findall(r"^unresolved_cells = (\S+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout + result.stderr
    return float(found[0])


@pytest.mark.parametrize("final, analysis", [(False, "op"), (True, "tran 1n 10n")])
def test_all_cells_written_count_zero(tmp_path, final, analysis):
    assert count(tmp_path, set(), analysis, final) == 0


@pytest.mark.parametrize("split_cells", [{0}, {5, 17, 255}, set(range(0, CELLS, 2))])
def test_split_cells_are_counted(tmp_path, split_cells):
    assert count(tmp_path, split_cells, "op", False) == len(split_cells)


def test_missing_analysis_counts_every_cell(tmp_path):
    # No analysis leaves no cell voltages, as a failed operating point does.
    assert count(tmp_path, set(), "echo no analysis", False) == CELLS


def test_cell_nodes_are_internal_nodes_of_the_array():
    names = array_state.cell_names("xarray")
    assert len(names) == CELLS == len(set(names))
    assert names[0] == "xarray.xcell_0_0" and names[-1] == "xarray.xcell_15_15"
