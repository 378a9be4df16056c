import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure
import op

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

TOP = ROOT / "spice" / "kutvane.spice"
OSDI = ROOT / "build" / "osdi" / "kutvane.osdi"

VREF = 0.6
RSOURCE = 1e3
RDRIVE = 1e3
NOISE_BAND = (100, 1e6)

# DRIVE SETTINGS
# Largest load and longest wire of each setting, as the op bench has them: a run's load and wire unless
# its row names them.
SETTINGS = {setting: (measure.spice_number(load), float(wire)) for setting, (load, wire) in op.LOADS.items()}

# CLIENT KICKS
# A 12-bit telemetry ADC sampling the shared net draws about 1 pC per conversion at 1 MS/s. Each
# kick is a 100 uA pulse with 2 ns edges and 8 ns flat top, so 1 pC.
KICK_CHARGE = 1e-12
KICK_EDGE = 2e-9
KICK_FLAT = 8e-9
KICK_PERIOD = 1e-6
TRAIN_KICKS = 1000
TRAIN_START = 10e-6
PAUSE_SHARE = 0.2             # share of kick slots left empty
PATTERN_SEED = 1207
BEFORE_KICK = 2e-9            # the net is read this long before each kick starts
HALF_LSB = VREF / 2 ** 12 / 2

# TRANSIENT TIMELINE
HOLD_END = 10e-6              # offset over the last 2 us of the hold
KICK_AT = 10e-6
STEP_TIMES = (16e-6, 26e-6, 36e-6)
STEP_LEVELS = (0.5, 0.7, 0.5)
STEP_EDGE = 10e-9
TRAN_END = 46e-6
RISE_WINDOW = (26e-6, 31e-6)
FALL_WINDOW = (36e-6, 41e-6)
KICK_WINDOW = (KICK_AT - 2e-6, KICK_AT + 4e-6)

# WAKE TIMELINE
# As the sleep bench's first wake: the supply ramps with en at 0, and en rises with the net at 0 V.
SUPPLY_RAMP = 10e-6
WAKE_AT = 60e-6
WAKE_EDGE = 10e-9
WAKE_END = 120e-6
WAKE_BAND = 1e-3              # the net is awake once within this of the reference for good
IDLE_WINDOW = 10e-6           # power-down current over this window before en leaves vss
START_BAND = 0.1 * VREF       # the net must be this close to 0 V when en rises


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Drive:
    high_drive: int
    cload: float
    rwire: float

    def label(self):
        load = f"{self.cload * 1e12:g} pF" if self.cload < 1e-9 else f"{self.cload * 1e9:g} nF"
        return f"{load} through {self.rwire:g} Ohm" + ", high drive" * self.high_drive


def drive_setting(environ):
    """The drive setting, load and wire of a run from signoff's settings, the base setting if unset."""
    try:
        high_drive = op.drive_setting(environ)
        cload, rwire = SETTINGS[high_drive]
        if "SIGNOFF_CLOAD" in environ:
            cload = measure.spice_number(environ["SIGNOFF_CLOAD"])
        if "SIGNOFF_RWIRE" in environ:
            rwire = measure.spice_number(environ["SIGNOFF_RWIRE"])
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    if not cload > 0 or not rwire > 0:
        raise BenchError(f"load {cload:g} F and wire {rwire:g} Ohm: both must be above zero")
    return Drive(high_drive, cload, rwire)


# DECKS

def kick_source(name, node, times):
    amplitude = KICK_CHARGE / (KICK_FLAT + KICK_EDGE)
    points = ["0 0"]
    for start in times:
        points.append(f"{start:.6e} 0 {start + KICK_EDGE:.6e} {amplitude:.6e} "
                      f"{start + KICK_EDGE + KICK_FLAT:.6e} {amplitude:.6e} "
                      f"{start + 2 * KICK_EDGE + KICK_FLAT:.6e} 0")
    return f"{name} {node} 0 pwl(" + "\n+ ".join(points) + ")"


def step_source():
    points = [f"0 {VREF}"]
    level = VREF
    for at, target in zip(STEP_TIMES, STEP_LEVELS):
        points.append(f"{at:.6e} {level} {at + STEP_EDGE:.6e} {target}")
        level = target
    return "Vref src 0 pwl(" + " ".join(points) + ")"


def transistor_header(header, netlist):
    return [f".include {header}", f".include {netlist}", f".include {TOP}"]


def model_header(card):
    return [f".model kmodel kutvane {card}"]


def buffer_lines(kind, drive, vdd, sense="load", wake=False):
    """The buffer between ref, sense and out with en driven through RDRIVE, and the transistors'
    high_drive pin too. In a wake the drive setting ramps with the supply and en rises at WAKE_AT."""
    if wake:
        setting = f"pwl(0 0 {SUPPLY_RAMP:g} {drive.high_drive * vdd:g})"
        enable = f"pwl(0 0 {WAKE_AT:g} 0 {WAKE_AT + WAKE_EDGE:g} {vdd:g})"
    else:
        setting = f"{drive.high_drive * vdd:g}"
        enable = f"{vdd:g}"
    lines = [f"Venable enable_src 0 {enable}", f"Renable enable_src enable {RDRIVE:g}"]
    if kind != "transistor":
        return [f"Ndut vdd 0 ref {sense} out enable kmodel"] + lines
    return [f"xdut vdd 0 ref {sense} out drive enable kutvane",
            f"Vdrive drive_src 0 {setting}",
            f"Rdrive drive_src drive {RDRIVE:g}"] + lines


def load_lines(drive):
    return [f"Rwire out load {drive.rwire:g}", f"Cload load 0 {drive.cload:g}"]


def control(kind, body):
    lines = [".control"]
    if kind == "model":
        lines.append(f"pre_osdi {OSDI}")
    lines += ["set wr_singlescale", "set wr_vecnames"] + body + [".endc", ".end"]
    return lines


def open_loop_deck(kind, head, vdd, drive):
    lines = [f"Kutvane open loop into {drive.label()}, {kind}"] + head + [
        f"Vdd vdd 0 {vdd}",
        f"Vref src 0 dc {VREF} ac 1",
        f"Rsrc src ref {RSOURCE:g}",
        *buffer_lines(kind, drive, vdd, sense="sense"),
        *load_lines(drive),
        "* outer loop closed at DC only",
        "Rdc load sense 1meg",
        "Cdc sense 0 1k",
        ".option method=gear",
    ]
    return lines + control(kind, ["op", "ac dec 40 0.01 100meg", "wrdata open.dat v(load) v(ref)"])


def closed_loop_deck(kind, head, vdd, drive, noise_stop):
    lines = [f"Kutvane closed loop into {drive.label()}: output impedance and noise, {kind}"] + head + [
        f"Vdd vdd 0 {vdd}",
        f"Vref src 0 dc {VREF} ac 0",
        f"Rsrc src ref {RSOURCE:g}",
        *buffer_lines(kind, drive, vdd),
        *load_lines(drive),
        "Iprobe 0 load dc 0 ac 1",
        ".option method=gear",
        ".nodeset v(load)=0.6 v(out)=0.6",
    ]
    body = ["op", "ac dec 40 1 100meg", "wrdata zout.dat v(load)",
            "alter iprobe acmag=0", "alter vref acmag=1",
            f"noise v(load) vref dec 20 {NOISE_BAND[0]:g} {noise_stop:g}",
            "setplot noise1", "wrdata noise.dat inoise_spectrum onoise_spectrum",
            "setplot noise2", "print onoise_total inoise_total"]
    return lines + control(kind, body)


def transient_deck(kind, head, vdd, drive):
    lines = [f"Kutvane steps and one client kick into {drive.label()}, {kind}"] + head + [
        f"Vdd vdd 0 {vdd}",
        step_source(),
        f"Rsrc src ref {RSOURCE:g}",
        *buffer_lines(kind, drive, vdd),
        *load_lines(drive),
        kick_source("Ikick", "load", [KICK_AT]),
        ".option method=gear reltol=1e-5",
    ]
    body = ["save v(load) v(ref) i(vdd)", f"tran 10n {TRAN_END:g}", "wrdata tran.dat v(load) v(ref) i(vdd)"]
    return lines + control(kind, body)


def wake_deck(kind, head, vdd, drive):
    lines = [f"Kutvane wake from 0 V into {drive.label()}, {kind}"] + head + [
        f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:g} {vdd})",
        f"Vref src 0 dc {VREF}",
        f"Rsrc src ref {RSOURCE:g}",
        *buffer_lines(kind, drive, vdd, wake=True),
        *load_lines(drive),
        ".option method=gear reltol=1e-5",
    ]
    body = ["save v(load) v(ref) v(enable) i(vdd)", f"tran 200n {WAKE_END:g}",
            "wrdata wake.dat v(load) v(ref) v(enable) i(vdd)"]
    return lines + control(kind, body)


def kick_times():
    rng = np.random.default_rng(PATTERN_SEED)
    slots = TRAIN_START + KICK_PERIOD * np.arange(TRAIN_KICKS)
    return slots[rng.random(TRAIN_KICKS) >= PAUSE_SHARE]


def train_deck(head, vdd, drive, times):
    end = TRAIN_START + KICK_PERIOD * TRAIN_KICKS
    lines = [f"Kutvane model: 1 ms of client kicks into the shared net, {drive.label()}"] + head + [
        f"Vdd vdd 0 {vdd}",
        f"Vref src 0 dc {VREF}",
        f"Rsrc src ref {RSOURCE:g}",
        *buffer_lines("model", drive, vdd),
        *load_lines(drive),
        kick_source("Ikick", "load", times),
        ".option method=gear reltol=1e-5",
    ]
    body = ["save v(load)", f"tran 2n {end:g}", "wrdata train.dat v(load)"]
    return lines + control("model", body)


# RUNS

def run(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    return measure.ngspice(folder, f"{name}.sp")


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]


def table(folder, name, *vectors):
    path = folder / name
    data = measure.read_table(path)
    return [measure.column(data, vector, path) for vector in vectors]


def response(folder):
    freq, load, ref = table(folder, "open.dat", "frequency", "v(load)", "v(ref)")
    return freq.real, load / ref


def spectrum(folder):
    freq, density = table(folder, "noise.dat", "frequency", "inoise_spectrum")
    return freq.real, density.real


def total_output_noise(log):
    found = re.search(r"^\s*onoise_total\s*=\s*(\S+)", log, re.M)
    if not found:
        raise BenchError("no onoise_total in the model's noise run")
    return float(found.group(1))


def steps(folder):
    return table(folder, "tran.dat", "time", "v(load)", "v(ref)", "i(vdd)")


def wake(folder):
    """Time from en rising, with the net at 0 V, until the net is within WAKE_BAND of the reference
    for good, and the supply current over IDLE_WINDOW before en leaves vss."""
    time, load, ref, enable, supply = (column.real for column in table(
        folder, "wake.dat", "time", "v(load)", "v(ref)", "v(enable)", "i(vdd)"))
    (rise,) = measure.enable_edges(time, enable, ("rise",))
    start = float(np.interp(rise, time, load))
    if abs(start) > START_BAND:
        raise BenchError(f"{folder.name}: the net is at {start * 1e3:.3g} mV when en rises, not at 0 V")
    quiet = measure.leaves_vss(time, enable, rise)
    if quiet - IDLE_WINDOW < SUPPLY_RAMP:
        raise BenchError(f"{folder.name}: en leaves vss before the supply has settled")
    idle = measure.mean_between(time, -supply, quiet - IDLE_WINDOW, quiet)
    awake = measure.ready_time(time, load - ref, rise, WAKE_BAND)
    return awake, idle


def kick_trace(time, load):
    """The sensed net around the single kick, from its own level before the kick, on a 1 ns grid."""
    grid = np.arange(KICK_WINDOW[0], KICK_WINDOW[1], 1e-9)
    trace = np.interp(grid, time, load)
    quiet = trace[grid < KICK_AT - 0.1e-6].mean()
    return grid, trace - quiet


def kick_match(transistor, model):
    """How far the model's kick differs from the transistors', in %: the dip against the transistors'
    dip, and the net from the client's next sample on against half an LSB, whichever is worse.
    Also the dips and the model's recovery time to half an LSB."""
    grid, ours = transistor
    _, theirs = model
    after = grid >= KICK_AT
    dip_t, dip_m = -ours[after].min(), -theirs[after].min()
    if dip_t <= 0 or dip_m <= 0:
        raise BenchError("the kick does not move the net")
    late = grid >= KICK_AT + KICK_PERIOD - BEFORE_KICK
    if np.abs(ours[grid >= KICK_WINDOW[1] - 0.5e-6]).max() > HALF_LSB:
        raise BenchError("the transistors do not recover from the kick inside the window")
    outside = np.nonzero(after & (np.abs(theirs) > HALF_LSB))[0]
    if len(outside) == 0:
        raise BenchError("the model's kick stays inside half an LSB")
    recovery = grid[outside[-1]] - KICK_AT
    mismatch = max(abs(dip_m / dip_t - 1), np.abs(theirs[late] - ours[late]).max() / HALF_LSB)
    return 100 * mismatch, dip_t, dip_m, recovery


def kick_residuals(time, load, times):
    """The net just before each kick of the train, from its quiet level before the train."""
    quiet = np.interp(np.linspace(TRAIN_START - 4e-6, TRAIN_START - 0.1e-6, 200), time, load).mean()
    return np.interp(times - BEFORE_KICK, time, load) - quiet


def kick_error(time, load, times):
    return float(np.abs(kick_residuals(time, load, times)).max())


# FIT

def card(params):
    return " ".join(f"{key}={value:.6g}" for key, value in params.items())


def fit_model(folder, temperature, transient, drive):
    freq, loop = response(folder / "transistor_open")
    zfreq, zclosed = table(folder / "transistor_closed", "zout.dat", "frequency", "v(load)")
    zfreq = zfreq.real
    ugf = fit.unity_gain_frequency(freq, loop)
    loop_at_z = np.interp(zfreq, freq, loop.real) + 1j * np.interp(zfreq, freq, loop.imag)
    ro = fit.output_resistance(zfreq, zclosed, loop_at_z, drive.rwire, drive.cload, (ugf / 10, 2 * ugf))
    internal = loop / fit.output_network(freq, ro + drive.rwire, drive.cload)
    params = fit.fit_pole_zero(freq, internal, fmax=20 * ugf)
    rms = params.pop("rms_log_error")

    nfreq, density = spectrum(folder / "transistor_closed")
    white, flicker = fit.fit_noise(nfreq, density, NOISE_BAND, fit.resistor_density(RSOURCE, temperature))

    time, load, ref, idd = transient
    hold = (time >= HOLD_END - 2e-6) & (time <= HOLD_END - 0.1e-6)
    offset = float((load[hold] - ref[hold]).mean())
    sr_rise, sr_fall = fit.slew_rates(time, load, RISE_WINDOW, FALL_WINDOW)

    params.update(ro=ro, sr_rise=sr_rise, sr_fall=sr_fall, vos=offset + VREF / params["a0"],
                  sn_white=white, sn_flicker=flicker, idd=float(-idd[hold].mean()))
    return params, ugf, rms


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as missing:
        print(f"model.py: {missing} is not set or not a number", file=sys.stderr)
        return 1
    if not OSDI.is_file():
        print(f"model.py: {OSDI} is missing; run make osdi", file=sys.stderr)
        return 1
    try:
        drive = drive_setting(os.environ)

        # TRANSISTOR RUNS
        head = transistor_header(header, netlist)
        run_all([(folder / "transistor_open", "open", open_loop_deck("transistor", head, vdd, drive)),
                 (folder / "transistor_closed", "closed", closed_loop_deck("transistor", head, vdd, drive, 10e6)),
                 (folder / "transistor_tran", "tran", transient_deck("transistor", head, vdd, drive)),
                 (folder / "transistor_wake", "wake", wake_deck("transistor", head, vdd, drive))])

        # FIT
        transient = steps(folder / "transistor_tran")
        time, load = transient[:2]
        params, ugf, rms = fit_model(folder, temperature, transient, drive)
        target = (params["sr_rise"], params["sr_fall"])

        # Slew of the model's output settles a little under its internal limit because of the
        # output pole, so the limits are scaled once by what a first step run shows.
        run(folder / "model_slew", "tran", transient_deck("model", model_header(card(params)), vdd, drive))
        mtime, mload, _, _ = steps(folder / "model_slew")
        seen = fit.slew_rates(mtime, mload, RISE_WINDOW, FALL_WINDOW)
        params["sr_rise"] *= target[0] / seen[0]
        params["sr_fall"] *= target[1] / seen[1]

        # The model's wake is its delay plus its own slew and settling from 0 V, so a first run at
        # the transistors' wake shows how far to move the delay.
        wake_transistor, idle = wake(folder / "transistor_wake")
        if not idle > 0:
            raise BenchError(f"transistor_wake: power-down current of {idle * 1e9:.3g} nA")
        params.update(ipd=idle, twake=wake_transistor)
        run(folder / "model_wake_trial", "wake", wake_deck("model", model_header(card(params)), vdd, drive))
        trial, _ = wake(folder / "model_wake_trial")
        params["twake"] = fit.wake_delay(wake_transistor, trial, wake_transistor)
        (folder / "kutvane.model").write_text(f"* fitted into {drive.label()}\n"
                                              f".model kutvane_fit kutvane {card(params)}\n")

        # MODEL RUNS
        head = model_header(card(params))
        times = kick_times()
        logs = run_all([(folder / "model_open", "open", open_loop_deck("model", head, vdd, drive)),
                        (folder / "model_closed", "closed", closed_loop_deck("model", head, vdd, drive, NOISE_BAND[1])),
                        (folder / "model_tran", "tran", transient_deck("model", head, vdd, drive)),
                        (folder / "model_train", "train", train_deck(head, vdd, drive, times)),
                        (folder / "model_wake", "wake", wake_deck("model", head, vdd, drive))])

        mfreq, mloop = response(folder / "model_open")
        model_ugf = fit.unity_gain_frequency(mfreq, mloop)
        noise = total_output_noise(logs[1])
        mtime, mload, _, _ = steps(folder / "model_tran")
        match, dip_t, dip_m, recovery = kick_match(kick_trace(time, load), kick_trace(mtime, mload))
        worst = kick_error(*table(folder / "model_train", "train.dat", "time", "v(load)"), times)
        wake_model, _ = wake(folder / "model_wake")
    except (BenchError, fit.FitError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    print(f"fitted into {drive.label()}: {card(params)}", file=sys.stderr)
    print(f"open-loop fit: rms error of the complex log {rms:.4g} below {20 * ugf / 1e6:.3g} MHz", file=sys.stderr)
    print(f"kick: dip {dip_t * 1e3:.4g} mV (transistors), {dip_m * 1e3:.4g} mV (model)", file=sys.stderr)
    figures = {
        "ugf_error_pct": 100 * abs(model_ugf / ugf - 1),
        "ugf_khz": ugf / 1e3,
        "model_ugf_khz": model_ugf / 1e3,
        "out_noise_uvrms": noise * 1e6,
        "kick_error_uv": worst * 1e6,
        "kick_match_pct": match,
        "kick_recovery_ns": recovery * 1e9,
        "slew_rise_vus": target[0] / 1e6,
        "slew_fall_vus": target[1] / 1e6,
        "wake_us_transistor": wake_transistor * 1e6,
        "wake_us_model": wake_model * 1e6,
        "wake_match_pct": 100 * abs(wake_model - wake_transistor) / wake_transistor,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
