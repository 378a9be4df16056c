import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import LogLocator, StrMethodFormatter  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import SLEEP_EDGES, STEP_EDGES, MeasureError, column, enable_edges, read_rejection, read_table  # noqa: E402
import model  # noqa: E402

SIZE = (8, 5)  # inches at 100 dpi: 800 x 500 px
DPI = 100
PARAMETER = re.compile(r"_(cload|edge|high_drive|rwire|vref|vdd|temp|ramp)_([^_]+)")
UNITS = {"cload": "F", "edge": "s", "rwire": "Ohm", "vref": "V", "vdd": "V", "temp": "C", "ramp": "s"}


def cases(folder, bench, table):
    """(label, path of the table) for each case of a bench, in name order; none found is an error."""
    root = Path(folder) / "spec" / bench
    found = sorted(root.glob(f"*/{table}"))
    if not found:
        raise MeasureError(f"{root}: no case holds {table}")
    return [(label(path.parent.name), path) for path in found]


def label(case):
    """A case folder's name, such as tt_cload_100p_rwire_100.0, as 'tt, 100 pF, 100 Ohm'."""
    match = PARAMETER.search(case)
    corner = case[: match.start()] if match else case
    words = [corner]
    for name, value in PARAMETER.findall(case):
        value = value.removesuffix(".0")
        if name == "high_drive":
            words.append("high drive" if value == "1" else "base setting")
            continue
        unit = UNITS[name]
        if value[-1].isalpha():
            words.append(f"{value[:-1]} {value[-1]}{unit}")
        else:
            words.append(f"{value} {unit}")
    return ", ".join(words)


def finish(figure, out, run):
    if run:
        figure.text(0.01, 0.01, run, fontsize=7, color="0.4", family="monospace")
    figure.tight_layout(rect=(0, 0.03 if run else 0, 1, 1))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# OPEN LOOP
def plot_bode(folder, out, run):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for name, path in cases(folder, "ac", "outer.dat"):
        table = read_table(path)
        freqs = column(table, "frequency", path).real
        gain = column(table, "v(load)", path) / column(table, "v(ref)", path)
        gain_axes.semilogx(freqs, 20 * np.log10(np.abs(gain)), label=name)
        phase_axes.semilogx(freqs, np.degrees(np.unwrap(np.angle(gain))), label=name)
    gain_axes.axhline(0, color="0.5", linewidth=0.8, linestyle="--")
    phase_axes.axhline(-180, color="0.5", linewidth=0.8, linestyle="--")
    gain_axes.set_ylabel("gain, dB")
    phase_axes.set_ylabel("phase, deg")
    phase_axes.set_xlabel("frequency, Hz")
    gain_axes.set_title("Open loop, v(load) / v(ref)")
    gain_axes.legend(fontsize=8)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    finish(figure, out, run)


# NOISE
def plot_noise(folder, out, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for name, path in cases(folder, "noise", "noise.dat"):
        table = read_table(path)
        freqs = column(table, "frequency", path).real
        density = column(table, "inoise_spectrum", path).real
        axes.loglog(freqs, density * 1e9, label=name)
    axes.axvline(100e3, color="0.5", linewidth=0.8, linestyle="--")
    axes.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(StrMethodFormatter("{x:g}"))
    axes.yaxis.set_minor_formatter(StrMethodFormatter(""))
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("input-referred noise, nV/rtHz")
    axes.set_title("Input-referred noise in unity gain")
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    finish(figure, out, run)


# STEP
def plot_step(folder, out, run, bench="ring", before=0.5e-6, after=6e-6):
    figure, edge_axes = plt.subplots(1, 2, figsize=SIZE)
    for name, path in cases(folder, bench, "step.dat"):
        table = read_table(path)
        time = column(table, "time", path).real
        out_v = column(table, "v(load)", path).real
        for axes, edge in zip(edge_axes, STEP_EDGES):
            window = (time >= edge - before) & (time <= edge + after)
            axes.plot((time[window] - edge) * 1e6, out_v[window], label=name)
    for axes, title in zip(edge_axes, ("Rising step, 0.55 to 0.65 V", "Falling step, 0.65 to 0.55 V")):
        axes.set_title(title)
        axes.set_xlabel("time from the edge of ref, us")
        axes.grid(True, linewidth=0.3)
    edge_axes[0].set_ylabel("v(load), V")
    edge_axes[0].legend(fontsize=8)
    finish(figure, out, run)


# SLEEP AND WAKE
def plot_sleep(folder, out, run):
    found = cases(folder, "sleep", "sleep.dat")
    ran = [case for case in (Path(folder) / "spec" / "sleep").iterdir() if case.is_dir()]
    if len(found) != len(ran):
        raise MeasureError(f"{len(ran) - len(found)} of the sleep runs in {folder} wrote no table")
    figure, (wake_axes, sleep_axes, held_axes) = plt.subplots(1, 3, figsize=SIZE)
    for name, path in found:
        table = read_table(path)
        time = column(table, "time", path).real
        error = (column(table, "v(load)", path).real - column(table, "v(ref)", path).real) * 1e3
        wake, sleep, rewake = enable_edges(time, column(table, "v(enable)", path).real, SLEEP_EDGES)
        for axes, edge, span in ((wake_axes, wake, (-2e-6, 50e-6)), (sleep_axes, sleep, (-1e-6, 19e-6)),
                                 (held_axes, rewake, (-2e-6, 50e-6))):
            window = (time >= edge + span[0]) & (time <= edge + span[1])
            axes.plot((time[window] - edge) * 1e6, error[window], label=name)
    wake_axes.set_ylim(-650, 50)
    for axes, title in ((wake_axes, "Wake from 0 V"), (sleep_axes, "Sleep while holding"),
                        (held_axes, "Wake from the held net")):
        axes.set_title(title)
        axes.set_xlabel("time from the edge of en, us")
        axes.grid(True, linewidth=0.3)
    wake_axes.set_ylabel("v(load) - v(ref), mV")
    held_axes.legend(fontsize=7)
    finish(figure, out, run)


# SUPPLY REJECTION
# table, ripple column, pin and line style of each ripple run of benches/psrr.sp
PSRR_RUNS = (("psrr.dat", "v(vdd)", "vdd", "-"), ("psrr_vss.dat", "v(vssb)", "vss", "--"))


def plot_psrr(folder, out, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for name, path in cases(folder, "psrr", "psrr.dat"):
        colour = None
        for table_name, ripple, pin, style in PSRR_RUNS:
            freqs, rejection = read_rejection(path.parent / table_name, ripple)
            line, = axes.semilogx(freqs, 20 * np.log10(rejection), linestyle=style, color=colour,
                                  label=f"{name}, {pin}")
            colour = line.get_color()
    axes.axhline(0, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("rejection, dB")
    axes.set_title("Supply rejection at the load, pin ripple / load ripple: vdd solid, vss dashed")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    finish(figure, out, run)


KINDS = {"transistor": "transistors", "model": "model"}


# CLIENT KICKS
def model_label(case):
    """A model run's case as a legend label; the base run's folder names no load or wire."""
    name = label(case)
    return name if "cload" in case else f"{name}, 500 pF, 100 Ohm"


def plot_kick(folder, out, run):
    figure, (kick_axes, train_axes) = plt.subplots(1, 2, figsize=SIZE)
    times = model.kick_times()
    for case in sorted((Path(folder) / "spec" / "model").iterdir()):
        name = model_label(case.name)
        for kind, style in (("transistor", "-"), ("model", "--")):
            time, load = model.table(case / f"{kind}_tran", "tran.dat", "time", "v(load)")
            grid, trace = model.kick_trace(time.real, load.real)
            kick_axes.plot((grid - model.KICK_AT) * 1e6, trace * 1e3, style, label=f"{name}, {KINDS[kind]}")
        time, load = model.table(case / "model_train", "train.dat", "time", "v(load)")
        before = model.kick_residuals(time.real, load.real, times)
        train_axes.plot(times * 1e3, before * 1e6, ".", markersize=2, label=name)
    for level in (-model.HALF_LSB, model.HALF_LSB):
        train_axes.axhline(level * 1e6, color="0.5", linewidth=0.8, linestyle="--")
    kick_axes.set_title("One 1 pC kick")
    kick_axes.set_xlabel("time from the kick, us")
    kick_axes.set_ylabel("v(load) from its quiet level, mV")
    kick_axes.legend(fontsize=7)
    train_axes.set_title("Model, 1 ms train: net before each kick")
    train_axes.set_xlabel("time, ms")
    train_axes.set_ylabel("from the quiet level, uV (dashed: half an LSB)")
    train_axes.legend(fontsize=7)
    for axes in (kick_axes, train_axes):
        axes.grid(True, linewidth=0.3)
    finish(figure, out, run)


# OUTPUT NOISE
def plot_output_noise(folder, out, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for case in sorted((Path(folder) / "spec" / "model").iterdir()):
        for kind, style in (("transistor", "-"), ("model", "--")):
            path = case / f"{kind}_closed" / "noise.dat"
            table = read_table(path)
            freqs = column(table, "frequency", path).real
            density = column(table, "onoise_spectrum", path).real
            axes.loglog(freqs, density * 1e9, style, label=f"{model_label(case.name)}, {KINDS[kind]}")
    axes.yaxis.set_major_formatter(StrMethodFormatter("{x:g}"))
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("noise at the sensed load, nV/rtHz")
    axes.set_title("Output noise in unity gain, 1 kOhm source")
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    finish(figure, out, run)


PLOTS = {"bode": plot_bode, "output_noise": plot_output_noise, "noise": plot_noise, "step": plot_step, "psrr": plot_psrr, "kick": plot_kick,
         "sleep": plot_sleep}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("plot", choices=PLOTS)
    parser.add_argument("folder", type=Path, help="the --out folder of a signoff sim run")
    parser.add_argument("out", type=Path, help="the PNG to write")
    parser.add_argument("--run", default="", help="the command that made the run, printed under the plot")
    args = parser.parse_args(argv)
    try:
        PLOTS[args.plot](args.folder, args.out, args.run)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"plots.py {args.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
