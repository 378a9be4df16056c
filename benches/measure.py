"""Figures of the Kutvane benches, computed from the tables that the decks write with wrdata."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
from smallsignal import margins, tian  # noqa: E402


class MeasureError(Exception):
    pass


NGSPICE_FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector",
                            re.I | re.M)


def ngspice(folder, deck):
    """Runs a deck in batch mode in its folder, logs it beside it, and returns what ngspice printed."""
    folder = Path(folder)
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = Path(deck).with_suffix(".log").name
    (folder / log).write_text(run.stdout + run.stderr)
    if run.returncode != 0 or NGSPICE_FAILED.search(run.stdout + run.stderr):
        raise MeasureError(f"ngspice failed on {folder.name}/{deck}, see {log}")
    return run.stdout


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE value such as 2n, 57.7u or 1e-5; letters after the scale (2nF) are left as SPICE leaves them."""
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*",
                         str(text).lower())
    if not match:
        raise MeasureError(f"unparsed value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_table(path, least_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A vector that appears in two columns is complex (real, imaginary). An operating point
    writes a single row, so its readers ask for least_rows=1.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = path.read_text().splitlines()
    if len(lines) < 1 + least_rows:
        raise MeasureError(f"{path}: too few lines")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {}
    k = 0
    while k < len(names):
        name = names[k]
        if k + 1 < len(names) and names[k + 1] == name:
            columns[name.lower()] = data[:, k] + 1j * data[:, k + 1]
            k += 2
        else:
            columns[name.lower()] = data[:, k]
            k += 1
    return columns


def read_point(path):
    """The one row that wrdata writes from an operating point, by vector name."""
    table = read_table(path, least_rows=1)
    if any(len(values) != 1 for values in table.values()):
        raise MeasureError(f"{path}: expected a name line and one row")
    return {name: float(values[0].real) for name, values in table.items()}


def column(table, name, path="table"):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"{path}: no column {name}") from None


def _window(time, start, stop, slack=1e-12):
    """A window inside the run; ends within a picosecond of the run's ends are moved onto them."""
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    return max(start, time[0]), min(stop, time[-1])


def mean_between(time, value, start, stop):
    """Time-weighted mean of a waveform between start and stop (trapezoids on its own points)."""
    start, stop = _window(time, start, stop)
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def peak_to_peak(time, value, start, stop):
    start, stop = _window(time, start, stop)
    grid = np.union1d(time[(time >= start) & (time <= stop)], [start, stop])
    samples = np.interp(grid, time, value)
    return float(samples.max() - samples.min())


def settling_time(time, value, edge, hold, band, final_window=2e-6):
    """Time from an edge until the waveform last enters a band of +-band around its own final value.

    The final value is the mean over the last final_window of the hold.
    """
    final = mean_between(time, value, edge + hold - final_window, edge + hold)
    inside = (time >= edge) & (time <= edge + hold)
    t = time[inside]
    error = np.abs(value[inside] - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t):
        raise MeasureError(f"edge at {edge:g} s: still outside the band at the end of the hold")
    # interpolate the entry into the band between the last point outside and the next one
    e0, e1 = error[last], error[last + 1]
    fraction = (e0 - band) / (e0 - e1) if e0 != e1 else 0.0
    return float(t[last] + fraction * (t[last + 1] - t[last]) - edge)


def ready_time(time, error, start, band):
    """Time from start until |error| last enters the band, 0 if it never leaves it after start."""
    after = time >= start
    t = time[after]
    e = np.abs(error[after])
    if e[-1] > band:
        raise MeasureError("still outside the band at the end of the run")
    outside = np.nonzero(e > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    fraction = (e[last] - band) / (e[last] - e[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def interpolate_log(freqs, values, at):
    if not freqs[0] <= at <= freqs[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.exp(np.interp(np.log(at), np.log(freqs), np.log(values))))


# BENCHES
def bench_ac(folder):
    outer = read_table(folder / "outer.dat")
    freqs = column(outer, "frequency").real
    gain = column(outer, "v(load)") / column(outer, "v(ref)")
    voltage = read_table(folder / "inner_v.dat")
    current = read_table(folder / "inner_i.dat")
    loop = tian(column(voltage, "v(cmo)"), column(voltage, "i(vprobe)"),
                column(current, "v(cmo)"), column(current, "i(vprobe)"))
    figures = {}
    outer_margins = margins(gain, freqs)
    inner_margins = margins(loop, column(voltage, "frequency").real)
    # past the sweep the phase is not known: a gain margin with no -180 degree crossing is the
    # attenuation at the last frequency, a lower bound
    for result, gain_curve in ((outer_margins, gain), (inner_margins, loop)):
        if math.isinf(result["gm_db"]):
            result["gm_db"] = float(-20 * np.log10(np.abs(gain_curve[-1])))
    figures["gain_db"] = 20 * math.log10(abs(gain[0]))
    figures["ugf_khz"] = outer_margins["ugf_hz"] / 1e3
    figures["pm_deg"] = outer_margins["pm_deg"]
    figures["gm_db"] = outer_margins["gm_db"]
    figures["inner_ugf_mhz"] = inner_margins["ugf_hz"] / 1e6
    figures["inner_pm_deg"] = inner_margins["pm_deg"]
    figures["inner_gm_db"] = inner_margins["gm_db"]
    return figures


def bench_noise(folder):
    table = read_table(folder / "noise.dat")
    freqs = column(table, "frequency").real
    density = column(table, "inoise_spectrum").real
    return {"vn_100k_nv": interpolate_log(freqs, density, 100e3) * 1e9}


# edges of the ring and settle decks: 0.55 to 0.65 V at 2 us, back at 22 us
STEP_EDGES = (2e-6, 22e-6)


def _steps(folder):
    table = read_table(folder / "step.dat")
    return column(table, "time").real, column(table, "v(load)").real, STEP_EDGES


def bench_ring(folder, step=0.1, hold=20e-6, window=2e-6):
    time, out, edges = _steps(folder)
    worst = max(peak_to_peak(time, out, edge + hold - window, edge + hold) for edge in edges)
    return {"residual_pct": 100 * worst / step}


def bench_settle(folder, step=0.1, hold=20e-6):
    time, out, edges = _steps(folder)
    worst = max(settling_time(time, out, edge, hold, 1e-3 * step) for edge in edges)
    return {"settle_us": worst * 1e6}


def _final_error(folder, window=5e-6):
    table = read_table(folder / "tran.dat")
    time = column(table, "time").real
    error = column(table, "v(load)").real - column(table, "v(ref)").real
    return time, error, mean_between(time, error, time[-1] - window, time[-1])


def bench_follower(folder):
    _, _, error = _final_error(folder)
    return {"error_mv": abs(error) * 1e3}


def bench_offset(folder):
    _, _, error = _final_error(folder)
    return {"vos_mv": error * 1e3}


def bench_supply(folder, window=5e-6):
    table = read_table(folder / "tran.dat")
    time = column(table, "time").real
    current = -column(table, "i(vdd)").real
    return {"idd_ua": mean_between(time, current, time[-1] - window, time[-1]) * 1e6}


def bench_startup(folder, band=1e-3, window=5e-6, bias_band=0.01, bias_only=False):
    """Start-up from the tran.dat that benches/startup.py writes, times counted from the full supply.

    The start-up current late in the run is a share of the bias branch current (leak_pct), and the
    branch enters bias_band of its final value at bias_ready_us. With bias_only, the figures of the
    bias alone: its branch time as ready_us, and leak_pct; the net is not read.
    """
    table = read_table(folder / "tran.dat")
    time = column(table, "time").real
    if "SIGNOFF_RAMP" not in os.environ:
        raise MeasureError("SIGNOFF_RAMP is not set")
    ramp = spice_number(os.environ["SIGNOFF_RAMP"])
    leak = mean_between(time, np.abs(column(table, "startup").real), time[-1] - window, time[-1])
    bias = np.abs(column(table, "branch").real)
    branch = mean_between(time, bias, time[-1] - window, time[-1])
    if branch <= 0:
        raise MeasureError("bias branch carries no current")
    bias_ready = ready_time(time, bias - branch, ramp, bias_band * branch) * 1e6
    if bias_only:
        return {"ready_us": bias_ready, "leak_pct": 100 * leak / branch}
    load = column(table, "v(load)").real
    error = load - column(table, "v(ref)").real
    return {
        "ready_us": ready_time(time, error, ramp, band) * 1e6,
        "leak_pct": 100 * leak / branch,
        "net_peak_v": float(load.max()),
        "peak_mv": float(error.max()) * 1e3,
        "bias_ready_us": bias_ready,
    }


# DRIVE-SETTING CHANGE
MODE_EDGES = (10e-6, 30e-6)  # high_drive rises, then falls, as benches/mode.sp drives it


def bench_mode(folder, edges=MODE_EDGES, before=1e-6, band=1e-3):
    """Largest move of the sensed net from its level before each change of high_drive, and the time
    from the change until the net is back within band (a share) of the reference for good."""
    table = read_table(Path(folder) / "mode.dat")
    time = column(table, "time").real
    load = column(table, "v(load)").real
    ref = column(table, "v(ref)").real
    drive = column(table, "v(drive)").real
    swing = drive.max() - drive.min()
    deviation, back = 0.0, 0.0
    for index, edge in enumerate(edges):
        stop = edges[index + 1] if index + 1 < len(edges) else time[-1]
        moved = mean_between(time, drive, edge + 0.5 * (stop - edge), stop) - mean_between(time, drive, edge - before, edge)
        if swing <= 0 or abs(moved) < 0.5 * swing or (moved > 0) != (index % 2 == 0):
            raise MeasureError(f"high_drive does not {'rise' if index % 2 == 0 else 'fall'} at {edge:g} s")
        level = mean_between(time, load, edge - before, edge)
        inside = (time >= edge) & ((time < stop) | (stop == time[-1]))
        deviation = max(deviation, float(np.abs(load[inside] - level).max()))
        back = max(back, ready_time(time[inside], load[inside] - ref[inside], edge, band * ref[inside].mean()))
    return {"deviation_mv": deviation * 1e3, "back_us": back * 1e6}


# POWER-DOWN
# benches/sleep.sp holds en low through the power-up and then gives it a rise, a fall and a rise.
SLEEP_EDGES = ("rise", "fall", "rise")


def crossings(time, value, level):
    """Times at which value crosses level, interpolated, each with its direction ("rise" or "fall")."""
    above = value > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        v0, v1 = value[index], value[index + 1]
        t = time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])
        found.append((float(t), "rise" if v1 > v0 else "fall"))
    return found


def enable_edges(time, enable, expected):
    """The times of en's edges, which must come in the expected directions and reach both rails."""
    high = float(enable.max())
    if high <= 0.5 or float(enable.min()) > 0.1 * high:
        raise MeasureError(f"en does not swing between its rails (from {enable.min():.3g} to {high:.3g} V)")
    found = crossings(time, enable, high / 2)
    if [direction for _, direction in found] != list(expected):
        raise MeasureError(f"en has edges {[direction for _, direction in found]}, not {list(expected)}")
    return [at for at, _ in found]


def leaves_vss(time, enable, edge):
    """The last time before edge at which en is still at vss, within 1 % of its swing: an idle window
    ending there holds none of the current that en's inverters draw on the edge."""
    quiet = time[(time < edge) & (enable < 0.01 * enable.max())]
    if not quiet.size:
        raise MeasureError("en is never at vss before its rise")
    return float(quiet[-1])


def bench_sleep(folder, band=1e-3, idle_window=10e-6, before=1e-6, edge_window=2e-6):
    """Power-down current late in the first sleep, wake from 0 V, the sleep edge while holding the
    reference, and the wake from the held net."""
    table = read_table(Path(folder) / "sleep.dat")
    time = column(table, "time").real
    load = column(table, "v(load)").real
    ref = column(table, "v(ref)").real
    enable = column(table, "v(enable)").real
    wake, sleep, rewake = enable_edges(time, enable, SLEEP_EDGES)
    current = -column(table, "i(vdd)").real
    quiet = leaves_vss(time, enable, wake)
    idle = mean_between(time, current, quiet - idle_window, quiet)
    start = load[np.searchsorted(time, wake)] - ref[np.searchsorted(time, wake)]
    if abs(start) < 0.5 * ref.mean():
        raise MeasureError(f"the net is {start * 1e3:.3g} mV from the reference when en rises, not near 0 V")

    # the fall is counted from where en leaves its high level, so a slow edge's first half is outside the run
    high = time[(time > wake) & (time < sleep) & (enable > 0.99 * enable.max())]
    if not high.size:
        raise MeasureError("en never reaches its high level between its first rise and its fall")
    falls = high[-1]
    awake = (time >= wake) & (time < falls)
    ready = ready_time(time[awake], load[awake] - ref[awake], wake, band)
    level = mean_between(time, load, falls - before, falls)
    if abs(level - mean_between(time, ref, falls - before, falls)) > band:
        raise MeasureError(f"the net is not within {band * 1e3:g} mV of the reference when en falls")
    edge = (time >= falls) & (time <= sleep + edge_window)
    held = time >= rewake
    distance = np.abs(load[held] - ref[held])
    return {
        "pd_current_na": idle * 1e9,
        "wake_us": ready * 1e6,
        "wake_peak_mv": float((load[awake] - ref[awake]).max()) * 1e3,
        "sleep_edge_mv": float(np.abs(load[edge] - level).max()) * 1e3,
        "wake_held_mv": float(distance.max() - distance[0]) * 1e3,
        "held_peak_mv": float((load[held] - ref[held]).max()) * 1e3,
    }


def bench_hold(folder, window=10e-6, held_load=500e-12, band=1e-3):
    """Current that the sleeping buffer pours into a net held at the reference, the time a 500 pF net
    then stays within band, and the level of en at which the core's first inverter switches."""
    table = read_table(Path(folder) / "hold.dat")
    time = column(table, "time").real
    enable = column(table, "v(enable)").real
    inverted = column(table, "v(xdut.xcore.en_x)").real
    # the inverter may chatter for a few ns as the slow ramp passes its threshold: one switching, so long
    # as every crossing is within 1 us of the first and the last leaves it low
    found = crossings(time, inverted, inverted.max() / 2)
    if not found or found[0][1] != "fall" or found[-1][1] != "fall" or found[-1][0] - found[0][0] > 1e-6:
        raise MeasureError(f"the core's first inverter does not switch once as en rises ({len(found)} crossings)")
    threshold = float(np.interp(found[0][0], time, enable))
    leaves = leaves_vss(time, enable, found[0][0])
    current = mean_between(time, column(table, "i(vhold)").real, leaves - window, leaves)
    if current == 0:
        raise MeasureError("no current into the held net")
    return {
        "drift_na": current * 1e9,
        "hold_us": band * held_load / abs(current) * 1e6,
        "en_threshold_v": threshold,
    }


# SUPPLY REJECTION
PSRR_SPAN = (10.0, 100e6)
PSRR_FREQUENCIES = {"psrr_1k_db": 1e3, "psrr_100k_db": 100e3, "psrr_1m_db": 1e6}


def read_rejection(path, ripple_name, span=PSRR_SPAN, tolerance=1e-6):
    """Frequencies and the ratio of the unit ripple on a pin to the ripple it leaves on the load."""
    table = read_table(path)
    freqs = column(table, "frequency", path).real
    ripple = np.abs(column(table, ripple_name, path))
    load = np.abs(column(table, "v(load)", path))
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError(f"{path}: frequencies do not rise")
    if freqs[0] > span[0] * (1 + 1e-9) or freqs[-1] < span[1] * (1 - 1e-9):
        raise MeasureError(f"{path}: sweep {freqs[0]:g} to {freqs[-1]:g} Hz does not cover "
                           f"{span[0]:g} to {span[1]:g} Hz")
    worst = int(np.argmax(np.abs(ripple - 1)))
    if abs(ripple[worst] - 1) > tolerance:
        raise MeasureError(f"{path}: {ripple_name} is {ripple[worst]:.6g} at {freqs[worst]:g} Hz, not a unit ripple")
    if np.any(load <= 0):
        raise MeasureError(f"{path}: no ripple on the load")
    return freqs, ripple / load


def least_rejection(freqs, ratio, span=PSRR_SPAN):
    """Least rejection in dB over the sampled points inside span, and its frequency.

    The least sample is taken as it stands; a dip between two points is not interpolated.
    """
    inside = (freqs >= span[0] * (1 - 1e-9)) & (freqs <= span[1] * (1 + 1e-9))
    k = int(np.argmin(ratio[inside]))
    return 20 * math.log10(ratio[inside][k]), float(freqs[inside][k])


def hertz(frequency):
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
        if frequency >= scale:
            return f"{frequency / scale:.3g} {prefix}Hz"
    return f"{frequency:.3g} Hz"


def bench_psrr(folder, op_band=5e-3):
    # an operating point off the follower's would give a rejection of some other circuit
    point = read_point(folder / "psrr_op.dat")
    error = abs(point.get("v(load)", math.nan) - point.get("v(ref)", math.nan))
    if not error <= op_band:
        raise MeasureError(f"operating point: load is {error * 1e3:.3g} mV from ref")

    freqs, vdd = read_rejection(folder / "psrr.dat", "v(vdd)")
    vss_freqs, vss = read_rejection(folder / "psrr_vss.dat", "v(vssb)")
    figures = {name: 20 * math.log10(interpolate_log(freqs, vdd, f)) for name, f in PSRR_FREQUENCIES.items()}
    figures["psrr_min_db"], vdd_where = least_rejection(freqs, vdd)
    figures["vss_psrr_100k_db"] = 20 * math.log10(interpolate_log(vss_freqs, vss, 100e3))
    figures["vss_psrr_min_db"], vss_where = least_rejection(vss_freqs, vss)

    # where each least falls goes to the log as plain text, so that it is not read as a figure
    print(f"least vdd rejection {figures['psrr_min_db']:.2f} dB at {hertz(vdd_where)}", file=sys.stderr)
    print(f"least vss rejection {figures['vss_psrr_min_db']:.2f} dB at {hertz(vss_where)}", file=sys.stderr)
    return figures


def op_figures(folder, window=5e-6):
    """Operating point late in a power-up transient: v1, the fold node, the output error, and the
    smallest Vds - Vdsat over the saturated devices (the sat_N columns that benches/op.py writes).

    Returns the figures and the N of the weakest device.
    """
    table = read_table(Path(folder) / "op.dat")
    time = column(table, "time").real
    start = time[-1] - window

    def late(name):
        return mean_between(time, column(table, name).real, start, time[-1])

    margins = {name[4:]: late(name) for name in table if name.startswith("sat_")}
    if not margins:
        raise MeasureError("op.dat: no sat_ columns")
    weakest = min(margins, key=margins.get)
    return {
        "v1_v": late("v1"),
        "fold_v": late("fold"),
        "sat_min_mv": margins[weakest] * 1e3,
        "error_mv": abs(late("v(load)") - late("v(ref)")) * 1e3,
    }, weakest


BENCHES = {
    "ac": bench_ac, "noise": bench_noise, "ring": bench_ring, "settle": bench_settle,
    "follower": bench_follower, "offset": bench_offset, "supply": bench_supply, "psrr": bench_psrr,
    "mode": bench_mode, "sleep": bench_sleep, "hold": bench_hold,
}


def run_post(benches, program, argv=None):
    """The post script of a deck bench: the figures of the bench named on the command line."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: {program} {{" + ",".join(benches) + "}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = benches[argv[0]](folder)
    except (MeasureError, ValueError, KeyError) as error:
        print(f"{program} {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{program} {argv[0]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    return run_post(BENCHES, "measure.py", argv)


if __name__ == "__main__":
    sys.exit(main())
