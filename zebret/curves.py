# ------------------------------------------------------------------------------
# curves.py    Datasheet curves from sign-off run folders
# ------------------------------------------------------------------------------
"""Draws a datasheet curve from signoff's run folders or a standby record."""

import argparse
import pathlib
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CurveError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_columns(path, scale):
    """Columns of a wrdata file written with wr_vecnames: {name: [values]}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0] != scale:
        raise CurveError(f"{path}: the first column is not {scale}")
    names = [name.lower() for name in names]
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise CurveError(f"{path}:{number}: {len(words)} values where {len(names)} were named")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise CurveError(f"{path}:{number}: {error}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if not columns[scale]:
        raise CurveError(f"{path}: no samples")
    return columns


def printed_value(log, name):
    """Last value printed as "name = number" in a run log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", pathlib.Path(log).read_text(), re.M)
    if not found:
        raise CurveError(f"{log}: {name} is not printed")
    return float(found[-1])


def worst_run(runs, name):
    """Run folder whose log prints the least value of name, and that value."""
    worst = None
    for run in runs:
        value = printed_value(pathlib.Path(run) / "run.log", name)
        if worst is None or value < worst[1]:
            worst = (pathlib.Path(run), value)
    if worst is None:
        raise CurveError(f"no run prints {name}")
    return worst


STANDBY_LINE = re.compile(r"^standby (\S+) clock=(\d) mode=(\d): (.*)$")
CORNER_TEMP = {"tt": 27.0, "tt_warm": 85.0, "ff": 125.0}


def read_standby(record):
    """Supply currents of a standby record: [(corner, temp, clock, mode, idd_ua, ivref_ua)]."""
    rows = []
    for line in pathlib.Path(record).read_text().split("\n"):
        match = STANDBY_LINE.match(line)
        if not match:
            continue
        corner, clock, mode, values = match.groups()
        if corner not in CORNER_TEMP:
            raise CurveError(f"{record}: corner {corner} has no temperature here")
        figures = dict(re.findall(rf"(\w+)=({NUMBER})", values))
        try:
            ivdd, ivref = float(figures["ivdd_ua"]), float(figures["ivref_ua"])
        except KeyError as error:
            raise CurveError(f"{record}: {corner} clock={clock} mode={mode} lacks {error}") from None
        rows.append((corner, CORNER_TEMP[corner], int(clock), int(mode), ivdd, ivref))
    if not rows:
        raise CurveError(f"{record}: no standby lines")
    return rows


SWEEP_COMMAND = re.compile(r"^\$ .*records sweep .*/model/(\w+)/zebret_params\.svh")
SWEEP_LINE = re.compile(r"^bias_mv sl=\s*(\d+):((?:\s+" + NUMBER + r")+)\s*$")


def read_sweep(record):
    """Model trim sweeps of a record: {corner: 16 x 16 biases in mV, indexed [sl][vm]}."""
    sweeps = {}
    corner = None
    for line in pathlib.Path(record).read_text().split("\n"):
        command = SWEEP_COMMAND.match(line)
        if command:
            corner = command.group(1)
            sweeps[corner] = {}
            continue
        row = SWEEP_LINE.match(line)
        if row and corner is not None:
            values = [float(word) for word in row.group(2).split()]
            if len(values) != 16:
                raise CurveError(f"{record}: {corner} sl={row.group(1)} has {len(values)} codes")
            sweeps[corner][int(row.group(1))] = values
    for corner, rows in sweeps.items():
        if sorted(rows) != list(range(16)):
            raise CurveError(f"{record}: {corner} holds {len(rows)} of 16 footer codes")
    if not sweeps:
        raise CurveError(f"{record}: no sweep")
    return {corner: [rows[code] for code in range(16)] for corner, rows in sweeps.items()}


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def _finish(figure, axes, png, xlabel, ylabel, legend_size=7):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=legend_size)
    figure.tight_layout()
    figure.savefig(png)


def plot_supply(folder, png):
    runs = sorted(pathlib.Path(folder).glob("*/bias.txt"))
    if not runs:
        raise CurveError(f"no bias.txt below {folder}")
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6, 3.5), dpi=100)
    for path in runs:
        columns = read_columns(path, "time")
        ramp = [(vdd, 1000 * bias) for time, vdd, bias
                in zip(columns["time"], columns["v(vdd)"], columns["bias"]) if time >= 15e-6]
        axes.plot(*zip(*ramp), linewidth=1, label=path.parent.name.replace("_temp_", ", ") + " C")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("cell bias (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(png)


def _load_label(run):
    corner, _, load = run.partition("_iload_")
    return f"{corner}, bleed only" if float(load) == 0 else f"{corner}, {float(load) * 1e6:g} uA more"


def plot_loops(folder, png, pin="20p"):
    pyplot = _pyplot()
    figure, (gain, phase) = pyplot.subplots(2, 2, figsize=(8, 5), dpi=100, sharex=True)
    for column, loop in enumerate(("footer", "header")):
        runs = sorted(pathlib.Path(folder).glob(f"*/{loop}_loop_{pin}.txt"))
        if not runs:
            raise CurveError(f"no {loop}_loop_{pin}.txt below {folder}")
        for path in runs:
            columns = read_columns(path, "frequency")
            name = "t_f" if loop == "footer" else "t_h"
            gain[column].semilogx(columns["frequency"], columns[f"{name}_db"], linewidth=0.8,
                                  label=_load_label(path.parent.name))
            phase[column].semilogx(columns["frequency"], columns[f"{name}_ph"], linewidth=0.8)
        gain[column].set_title(f"{loop} loop, {pin}F pin")
        gain[column].set_ylabel("loop gain (dB)")
        phase[column].set_ylabel("phase (deg)")
        phase[column].set_xlabel("frequency (Hz)")
        gain[column].grid(True, linewidth=0.3)
        phase[column].grid(True, linewidth=0.3)
    gain[0].legend(fontsize=5, ncol=2)
    figure.tight_layout()
    figure.savefig(png)


def plot_butterfly(folder, png, figure_name="hold_snm_mv"):
    # The floor row's runs (vm_level set) hold the cell at 0.67 V, not 0.77 V.
    runs = [path.parent for path in sorted(pathlib.Path(folder).glob("*/butterfly.txt"))
            if "vm_level" not in path.parent.name]
    run, value = worst_run(runs, figure_name)
    columns = read_columns(run / "butterfly.txt", "v-sweep")
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(4, 4), dpi=100)
    axes.plot(columns["q_by_q"], columns["qb_by_q"], linewidth=1, label="q forced")
    axes.plot(columns["v(xcell.q)"], columns["v(xcell.qb)"], linewidth=1, label="qb forced")
    axes.set_title(f"{run.name}, SNM {value:.1f} mV", fontsize=8)
    axes.set_aspect("equal")
    _finish(figure, axes, png, "q (V)", "qb (V)")


def plot_standby(record, png):
    rows = read_standby(record)
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(5, 3.5), dpi=100)
    for mode, label in ((1, "retention"), (0, "full rails")):
        points = sorted((temp, ivdd + ivref) for corner, temp, clock, row_mode, ivdd, ivref in rows
                        if row_mode == mode and clock == 0)
        axes.plot(*zip(*points), marker="o", linewidth=1, label=f"{label}, CLK stopped")
    for corner, temp in CORNER_TEMP.items():
        axes.annotate(corner, (temp, 0), xycoords=("data", "axes fraction"), xytext=(0, 4),
                      textcoords="offset points", ha="center", fontsize=7)
    _finish(figure, axes, png, "temperature (C)", "VDD + VREF current (uA)")


def plot_trim(record, png):
    sweeps = read_sweep(record)
    pyplot = _pyplot()
    figure, (header, footer) = pyplot.subplots(1, 2, figsize=(8, 3.5), dpi=100, sharey=True)
    codes = list(range(16))
    for corner, bias in sweeps.items():
        header.plot(codes, bias[8], marker=".", linewidth=1, label=corner)
        footer.plot(codes, [bias[code][8] for code in codes], marker=".", linewidth=1, label=corner)
    header.set_xlabel("TRIM_VM code (TRIM_SL 8)")
    footer.set_xlabel("TRIM_SL code (TRIM_VM 8)")
    header.set_ylabel("cell bias (mV)")
    for axes in (header, footer):
        axes.grid(True, linewidth=0.3)
    header.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png)


PLOTS = {"supply": plot_supply, "loops": plot_loops, "butterfly": plot_butterfly, "standby": plot_standby, "trim": plot_trim}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("kind", choices=sorted(PLOTS))
    parser.add_argument("source", help="run folder or record")
    parser.add_argument("png", help="picture to write")
    args = parser.parse_args(argv)
    try:
        PLOTS[args.kind](args.source, args.png)
    except CurveError as error:
        sys.exit(f"curves: {error}")
    print(f"wrote {args.png} from {args.source}")


if __name__ == "__main__":
    main()
