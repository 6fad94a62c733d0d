# ------------------------------------------------------------------------------
# plot_rails.py    Plot VDD, VM and VSL through one retention sleep
# ------------------------------------------------------------------------------
"""Reads the rails.txt that the retention bench writes and draws it as a PNG."""

import argparse
import pathlib
import sys

from zebret.curves import read_columns


def read_rails(path):
    """Columns of a wrdata file with one time scale: {name: [values]}."""
    return read_columns(path, "time")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder searched for rails.txt")
    parser.add_argument("png", help="picture to write")
    args = parser.parse_args(argv)
    found = sorted(pathlib.Path(args.runs).rglob("rails.txt"))
    if not found:
        sys.exit(f"no rails.txt below {args.runs}")
    columns = read_rails(found[0])

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 3.5), dpi=100)
    time_us = [value * 1e6 for value in columns["time"]]
    for name, label in (("v(vdd)", "VDD"), ("v(xdut.vm_rail)", "VM"), ("v(xdut.vsl_rail)", "VSL")):
        key = next((column for column in columns if column.lower() == name), None)
        if key is None:
            sys.exit(f"{found[0]}: no column {name}")
        axes.plot(time_us, columns[key], label=label, linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("volts")
    axes.set_title(f"Retention at {found[0].parent.name}")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="center right")
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png} from {found[0]}")


if __name__ == "__main__":
    main()
