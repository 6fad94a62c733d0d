# ------------------------------------------------------------------------------
# array_state.py    Written checkerboard for the rail benches
# ------------------------------------------------------------------------------

import argparse
from pathlib import Path

ROWS    = 16
COLUMNS = 16
VM      = 1.10
VSL     = 0.30

# Cells whose storage nodes are closer than this are counted as unresolved
UNRESOLVED_V = 0.2


def cell_names(instance):
    return [f"{instance}.xcell_{row}_{column}" for row in range(ROWS) for column in range(COLUMNS)]


def written(instance):
    """Initial state and nodeset of every storage node, cell (r, c) holding (r + c) mod 2."""
    values = []
    for name in cell_names(instance):
        row, column = (int(part) for part in name.rsplit("xcell_", 1)[1].split("_"))
        one = (row + column) % 2
        q, qb = (VM, VSL) if one else (VSL, VM)
        values.append(f"v({name}.q)={q:.2f} v({name}.qb)={qb:.2f}")

    lines = ["* written checkerboard, made by scripts/array_state.py"]
    for card in (".ic", ".nodeset"):
        lines.append(f"{card} {values[0]}")
        lines.extend(f"+ {value}" for value in values[1:])

    # A nodeset alone is lost once the operating point falls back to gmin
    # stepping, and a symmetric cell then settles at q = qb. 10 pA into the
    # high node of every cell keeps the written side, and moves the rail
    # current by about 1 nA of the 2 uA bleed.
    lines.append("* written side held through gmin stepping")
    for index, name in enumerate(cell_names(instance)):
        row, column = (int(part) for part in name.rsplit("xcell_", 1)[1].split("_"))
        high = "q" if (row + column) % 2 else "qb"
        lines.append(f"iwritten{index} 0 {name}.{high} dc 10p")
    return "\n".join(lines) + "\n"


def unresolved(instance, final):
    """Control block that prints how many cells hold q and qb within UNRESOLVED_V.

    A transient is judged at its last point, an operating point at its only one.
    The block counts the resolved cells and prints the rest, so that a cell
    whose nodes are missing (an analysis that failed) counts as unresolved.
    """
    split = "split[length(split) - 1]" if final else "vecmin(split)"
    names = cell_names(instance)
    lines = [
        "* unresolved cells, made by scripts/array_state.py",
        ".control",
        "let resolved_cells = 0",
    ]
    for name in names:
        lines.append(f"let split = abs(v({name}.q) - v({name}.qb))")
        lines.append(f"let resolved_cells = resolved_cells + ({split} ge {UNRESOLVED_V})")
        lines.append("unlet split")
    lines += [
        f"let unresolved_cells = {len(names)} - resolved_cells",
        'echo "unresolved_cells = $&unresolved_cells"',
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the array's checkerboard state and its check")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--instance", default="xarray")
    args = parser.parse_args()

    args.folder.mkdir(parents=True, exist_ok=True)
    (args.folder / "array_written.inc").write_text(written(args.instance))
    (args.folder / "array_unresolved.inc").write_text(unresolved(args.instance, final=True))
    (args.folder / "array_unresolved_op.inc").write_text(unresolved(args.instance, final=False))


if __name__ == "__main__":
    main()
