"""Design note of the Kutvane core: the RSAMC equations and the nodal model at one operating point."""

import argparse
import csv
import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import smallsignal as ss  # noqa: E402

LOADS_FOR_GM3 = (100e-12, 200e-12, 500e-12, 1e-9, 2e-9)
GM3_FACTORS = 2.0 ** np.arange(-7, 3.01, 0.25)

# limits of the phase_margin and gain_margin rows, and the project's inner-loop rows
PM_MIN, GM_MIN, INNER_PM_MIN, INNER_GM_MIN = 55.0, 10.0, 55.0, 10.0

# sweeps of benches/ac.sp, so that margins past the last point are read alike
OUTER_FREQS = np.logspace(-2, 9, 441)
INNER_FREQS = np.logspace(0, 10, 401)

# A gain margin is compared only where both the model and the .ac cross -180 degrees below this. Above
# it the model holds nothing but node capacitances, and a crossing past the sweep gives a lower bound.
GM_COMPARED_BELOW = 1e3   # MHz


class NoteError(Exception):
    pass


def load_operating_point(path):
    """The operating point that benches/note.py writes: v1, the corner and the model inputs."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NoteError(f"{path}: no operating point ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise NoteError(f"{path}: truncated or garbled operating point ({error.msg}, line {error.lineno})") from None
    if not isinstance(data, dict) or not isinstance(data.get("point"), dict) or "v1" not in data:
        raise NoteError(f"{path}: no point or no v1 in the operating point")
    try:
        point = ss.Point.from_dict(data["point"])
        v1 = float(data["v1"])
    except (KeyError, ValueError, TypeError) as error:
        raise NoteError(f"{path}: {error}") from None
    if data.get("high_drive", 0) not in ss.SETTING_LOADS:
        raise NoteError(f"{path}: high_drive is {data['high_drive']!r}, not 0 or 1")
    return data, point, v1


def setting_loads(data):
    """The .ac loads of the operating point's run: its own, or its drive setting's."""
    try:
        loads = tuple(float(load) for load in data.get("loads", ss.SETTING_LOADS[data.get("high_drive", 0)]))
    except (TypeError, ValueError):
        raise NoteError(f"garbled loads {data.get('loads')!r} in the operating point") from None
    if not loads or not all(math.isfinite(load) and load > 0 for load in loads):
        raise NoteError(f"no usable load in {loads}")
    return loads


def output_pair(values):
    """The second output pair as benches/note.py reads it: each device's gm through its switch, in A/V."""
    wanted = ("gm13", "gm14", "gm13x", "gm14x", "gsu", "gsd")
    try:
        pair = {key: float(values[key]) for key in wanted}
    except (KeyError, TypeError, ValueError) as error:
        raise NoteError(f"second_pair of the operating point: no usable {error}") from None
    if not all(math.isfinite(value) and value >= 0 for value in pair.values()) or pair["gm13"] <= 0:
        raise NoteError(f"second_pair of the operating point is not usable: {pair}")
    return pair


def load_ac(path):
    """Figures of the transistors' .ac by case label, each with its cload and rwire."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        cases = {label: {key: float(value) for key, value in figures.items()} for label, figures in data.items()}
    except OSError as error:
        raise NoteError(f"{path}: no .ac figures ({error.strerror})") from None
    except (json.JSONDecodeError, TypeError, ValueError, AttributeError) as error:
        raise NoteError(f"{path}: truncated or garbled .ac figures ({error})") from None
    for label, figures in cases.items():
        wanted = ("cload", "rwire") + tuple(figure for figure, *_ in COMPARED) + tuple(CROSSING.values())
        missing = [key for key in wanted if key not in figures]
        if missing:
            raise NoteError(f"{path}: case {label} has no " + ", ".join(missing))
    if not cases:
        raise NoteError(f"{path}: no .ac case")
    return cases


# PAPER, EQUATIONS (1) TO (9)
def paper_terms(point):
    """The paper's block values in this circuit.

    Its third stage is M11 into the M12/M13 mirror, so gm3 = gm11 gm13 / gm12. R1 is the resistance at
    v1 (the cascodes), not the damping resistor, and CL takes the pin side of the wire as well.
    """
    return {
        "gm1": point.gm1, "gmb": point.gmb, "gm2": point.gm2, "gmf": point.gmf,
        "gm3": point.gm11 * point.gm3 / point.gm12,
        "r1": 1 / ss.v1_conductance(point), "r2": 1 / point.g2, "r3": 1 / point.g3,
        "c2": point.c2 + point.cgd10, "cl": point.cload + point.cout, "cm": point.cm,
    }


def routh(coefficients):
    """First column of the Routh array, highest power first; a zero pivot is replaced by a small epsilon."""
    coefficients = [float(c) for c in coefficients]
    n = len(coefficients)
    rows = [coefficients[0::2], coefficients[1::2]]
    width = len(rows[0])
    rows = [row + [0.0] * (width - len(row)) for row in rows]
    scale = max(abs(c) for c in coefficients)
    while len(rows) < n:
        upper, lower = rows[-2], rows[-1]
        pivot = lower[0] if lower[0] != 0 else 1e-12 * scale
        row = [(pivot * upper[k + 1] - upper[0] * lower[k + 1]) / pivot for k in range(width - 1)] + [0.0]
        if all(value == 0 for value in row):
            raise NoteError("Routh array has a row of zeros: roots on the imaginary axis")
        rows.append(row)
    return [row[0] for row in rows]


def sign_changes(column):
    signs = [math.copysign(1.0, value) for value in column]
    return sum(1 for a, b in zip(signs, signs[1:]) if a != b)


def paper(point):
    """Poles, zeros and bounds of section II, as the paper writes them, in rad/s."""
    t = paper_terms(point)
    gm1, gmb, gm2, gm3, gmf = t["gm1"], t["gmb"], t["gm2"], t["gm3"], t["gmf"]
    r1, r2, r3, c2, cl, cm = t["r1"], t["r2"], t["r3"], t["c2"], t["cl"], t["cm"]
    gbw = 3 * gm1 / (2 * cm)
    pair = [gmf * c2 / (gm2 * gm3), c2 * cl / (gm2 * gm3 * gmb * r1)]
    natural = 1 / math.sqrt(pair[1])
    damping = pair[0] * natural / 2

    # closed loop of eq. (1) in unity gain: (1 + s / wp1) Q(s) + A0 N(s)
    a0 = gm1 * gm2 * gm3 * r1 * r2 * r3
    wp1 = 3 / (2 * cm * gm2 * gm3 * r1 * r2 * r3)
    numerator = [2 * gmf * cm * c2 / (3 * gm2 * gm3 * gmb), 2 * cm / (3 * gmb) + gmf * c2 / (gm2 * gm3), 1.0]
    denominator = np.polymul([1 / wp1, 1.0], [pair[1], pair[0], 1.0])
    characteristic = np.polyadd(denominator, a0 * np.array(numerator))
    column = routh(characteristic / characteristic[0])
    return {
        "gbw": gbw,
        "z1": 3 * gmb / (2 * cm),
        "z2": gm2 / c2,
        "pair_natural": natural,
        "pair_damping": damping,
        "bound": gm3 * gmb * r1 / cl,
        "routh_changes": sign_changes(column),
        "cm_butterworth": 3 * gm1 * c2 / gm2,
        "gmb_butterworth": 2 * gm2 * cl / (gm3 * c2 * r1),
        "terms": t,
    }


def paper_gm3(point, load):
    """gm3 that a load needs: eq. (8) solved for gm3, and the least gm3 that eq. (9) allows."""
    t = paper_terms(point)
    cl = load + point.cout
    butterworth = 2 * t["gm2"] * cl / (t["gmb"] * t["c2"] * t["r1"])
    least = 3 * t["gm1"] / (2 * t["cm"]) * cl / (t["gmb"] * t["r1"])
    return butterworth, least


# NODAL MODEL
def margins_as_measured(gain, freqs):
    """Margins as benches/measure.py reads the .ac: with no -180 degree crossing the gain margin is the
    attenuation at the last frequency."""
    result = ss.margins(gain, freqs)
    if math.isinf(result["gm_db"]):
        result["gm_db"] = float(-20 * np.log10(np.abs(gain[-1])))
    return result


def predict(point):
    """The model's figures at one load, named as the ac bench names its own."""
    gain = ss.open_loop_gain(point, OUTER_FREQS)
    outer = margins_as_measured(gain, OUTER_FREQS)
    inner = margins_as_measured(ss.tian_loop_gain(point, INNER_FREQS), INNER_FREQS)
    closed = ss.poles(point, outer="closed")
    opened = ss.poles(point, outer="open")
    return {
        "gain_db": float(20 * np.log10(np.abs(gain[0]))),
        "ugf_khz": outer["ugf_hz"] / 1e3,
        "pm_deg": outer["pm_deg"],
        "gm_db": outer["gm_db"],
        "gm_mhz": outer["gm_hz"] / 1e6,
        "inner_ugf_mhz": inner["ugf_hz"] / 1e6,
        "inner_pm_deg": inner["pm_deg"],
        "inner_gm_db": inner["gm_db"],
        "inner_gm_mhz": inner["gm_hz"] / 1e6,
        "closed_poles": closed,
        "open_poles": opened,
    }


def holds_limits(figures):
    return (figures["pm_deg"] >= PM_MIN and figures["gm_db"] >= GM_MIN and figures["inner_pm_deg"] >= INNER_PM_MIN
            and figures["inner_gm_db"] >= INNER_GM_MIN and figures["closed_poles"].real.max() < 0)


def model_gm3(point, load):
    """Smallest paper gm3 on the factor grid that holds every margin at this load.

    M13 and M14 are scaled together, so gm3 = gmf stays, with the output conductance; their
    capacitances are left as they are. None if no factor on the grid holds, or if its lowest already
    does, since the least gm3 then lies below the grid.
    """
    for index, factor in enumerate(GM3_FACTORS):
        case = replace(point, cload=load, gm3=point.gm3 * factor, gmf=point.gmf * factor, g3=point.g3 * factor)
        try:
            holds = holds_limits(predict(case))
        except ValueError:
            holds = False
        if holds:
            return None if index == 0 else paper_terms(case)["gm3"]
    return None


def rhp(poles):
    return int(np.sum(poles.real > 0))


def describe_poles(poles):
    """Poles in MHz, lowest first, a complex pair once with its damping."""
    words = []
    for pole in sorted(poles, key=abs):
        if pole.imag < 0:
            continue
        if pole.imag > 0:
            words.append(f"{pole.real / 2e6 / math.pi:.3g} +/- j{pole.imag / 2e6 / math.pi:.3g} "
                         f"(damping {-pole.real / abs(pole):.2f})")
        else:
            words.append(f"{pole.real / 2e6 / math.pi:.3g}")
    return ", ".join(words)


# WHAT THE PAPER LEAVES OUT
def dropped_poles(point):
    """Corners that the paper's block model has no place for, in rad/s, each taken on its own."""
    corners = {
        "cbuf_pole": (point.gmb + point.gbuf) / point.ccb,
        "fold_pole": (point.gmc + point.gfold) / point.cfa,
        "stage2_pole": point.g2 / (point.c2 + point.cgd10),
        "m12_pole": (point.gm12 + point.g12) / point.cm12,
        "mirror_pole": (point.gmi + point.gms) / (point.cnm + point.cgate),
    }
    if point.r1 > 0 and point.c1r > 0:
        corners["damping_zero"] = 1 / (point.r1 * point.c1r)
        corners["damping_pole"] = 1 / (point.r1 * point.c1)
    if point.rs > 0 and point.cs > 0:
        corners["shift_zero"] = 1 / (point.rs * point.cs)
    return corners


def inner_crossover(point):
    """Inner-loop crossover where v1 is the damping resistor and Cm passes gmb, in rad/s.

    The loop is gmb r1 Gout / (s CL), with Gout the transconductance from v1 to out through both paths.
    """
    gout = point.gmf + point.gm2 / point.g2 * point.gm11 * point.gm3 / (point.gm12 + point.g12)
    return point.gmb * point.r1 * gout / (point.cload + point.cout)


# COMPARISON WITH THE .AC
COMPARED = (
    ("gain_db", "gain_diff_db", "dB"),
    ("ugf_khz", "ugf_ratio", "ratio"),
    ("pm_deg", "pm_diff_deg", "deg"),
    ("gm_db", "gm_diff_db", "dB"),
    ("inner_ugf_mhz", "inner_ugf_ratio", "ratio"),
    ("inner_pm_deg", "inner_pm_diff_deg", "deg"),
    ("inner_gm_db", "inner_gm_diff_db", "dB"),
)
CROSSING = {"gm_db": "gm_mhz", "inner_gm_db": "inner_gm_mhz"}


def compare(model, ac):
    """(figure, name, model, ac, ratio or difference, kind); the value is None for a gain margin whose
    -180 degree crossing lies above GM_COMPARED_BELOW in either."""
    rows = []
    for figure, name, kind in COMPARED:
        if figure not in ac:
            raise NoteError(f".ac figures have no {figure}")
        value = model[figure] / ac[figure] if kind == "ratio" else model[figure] - ac[figure]
        if figure in CROSSING and max(model[CROSSING[figure]], ac[CROSSING[figure]]) > GM_COMPARED_BELOW:
            value = None
        rows.append((figure, name, model[figure], ac[figure], value, kind))
    return rows


def emit(name, value):
    if not math.isfinite(value):
        raise NoteError(f"{name} is not finite")
    print(f"{name} = {value:.4g}")


def load_label(load):
    return f"{load * 1e12:g}p" if load < 1e-9 else f"{load * 1e9:g}n"


def default_cases(point, loads):
    return {f"{load_label(load)}_r{wire:g}": {"cload": load, "rwire": wire}
            for wire in (point.rwire, 1.0) for load in loads}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("op", help="operating point written by benches/note.py")
    parser.add_argument("--ac", help="figures of the transistors' .ac on the same netlist")
    parser.add_argument("--csv", help="file for the prediction against the .ac")
    args = parser.parse_args(argv)
    try:
        return report(args)
    except NoteError as error:
        print(f"note.py: {error}", file=sys.stderr)
        return 1


def report(args):
    data, point, v1 = load_operating_point(args.op)
    loads = setting_loads(data)
    ac = load_ac(args.ac) if args.ac else None
    cases = ac if ac is not None else default_cases(point, loads)
    hz = 1 / (2 * math.pi)

    # OPERATING POINT
    setting = "high drive" if data.get("high_drive") else "base setting"
    print(f"corner {data.get('corner') or 'unnamed'}, {setting}, {point.rwire:g} Ohm from out to the sensed load")
    emit("v1_v", v1)
    if "dc_path_drop_mv" in data:
        emit("dc_path_drop_mv", float(data["dc_path_drop_mv"]))
    emit("gmb_gm1", point.gmb / point.gm1)
    for key in ("gm1", "gmb", "gmc", "gm2", "gm11", "gm12", "gm3", "gmf", "gmm"):
        emit(f"{key}_us", getattr(point, key) * 1e6)
    if "second_pair" in data:
        second = output_pair(data["second_pair"])
        emit("pair_gm3_us", second["gm13x"] * 1e6)
        emit("pair_gmf_us", second["gm14x"] * 1e6)
        emit("output_gm_ratio", (second["gm13"] + second["gm13x"]) / second["gm13"])
        emit("switch_up_ms", second["gsu"] * 1e3)
        emit("switch_down_ms", second["gsd"] * 1e3)
    emit("r_v1_mohm", 1e-6 / ss.v1_conductance(point))
    for key in ("c1", "c2", "ccb", "cfa", "cm12", "cnm", "cgate", "cout", "cm", "c1r", "cs"):
        emit(f"{key}_pf", getattr(point, key) * 1e12)
    emit("r1_kohm", point.r1 / 1e3)
    emit("rs_kohm", point.rs / 1e3)

    # PAPER
    emit("paper_gm3_us", paper_terms(point)["gm3"] * 1e6)
    for load in loads:
        label = load_label(load)
        result = paper(replace(point, cload=load))
        if load == loads[0]:
            emit("paper_gbw_khz", result["gbw"] * hz / 1e3)
            emit("paper_z1_mhz", result["z1"] * hz / 1e6)
            emit("paper_z2_mhz", result["z2"] * hz / 1e6)
            emit("paper_cm_butterworth_pf", result["cm_butterworth"] * 1e12)
        emit(f"paper_pair_mhz_{label}", result["pair_natural"] * hz / 1e6)
        emit(f"paper_pair_damping_{label}", result["pair_damping"])
        emit(f"paper_gmb_butterworth_us_{label}", result["gmb_butterworth"] * 1e6)
        emit(f"paper_bound_ratio_{label}", result["bound"] / result["gbw"])
        emit(f"paper_routh_rhp_{label}", result["routh_changes"])

    # WHAT THE PAPER LEAVES OUT
    emit("ugf_miller_khz", point.gm1 / point.cm * hz / 1e3)
    emit("z1_miller_mhz", point.gmb / point.cm * hz / 1e6)
    for name, value in dropped_poles(point).items():
        emit(f"{name}_mhz", value * hz / 1e6)
    for load in loads:
        if point.rwire > 0:
            emit(f"wire_pole_mhz_{load_label(load)}", 1 / (point.rwire * load) * hz / 1e6)
        if point.r1 > 0:
            emit(f"inner_ugf_damped_mhz_{load_label(load)}", inner_crossover(replace(point, cload=load)) * hz / 1e6)

    # GM3 AGAINST LOAD
    for load in LOADS_FOR_GM3:
        label = load_label(load)
        butterworth, least = paper_gm3(point, load)
        emit(f"paper_gm3_butterworth_us_{label}", butterworth * 1e6)
        emit(f"paper_gm3_least_us_{label}", least * 1e6)
        for wire in (point.rwire, 1.0):
            needed = model_gm3(replace(point, rwire=wire), load)
            if needed is None:
                print(f"model_gm3_{label}_r{wire:g}: not found between {GM3_FACTORS[0]:.3g} "
                      f"and {GM3_FACTORS[-1]:g} times the present gm3")
            else:
                emit(f"model_gm3_us_{label}_r{wire:g}", needed * 1e6)

    # MODEL AGAINST .AC
    rows, unstable = [], 0
    gbw = paper(point)["gbw"] * hz
    for label, case in cases.items():
        try:
            figures = predict(replace(point, cload=case["cload"], rwire=case["rwire"]))
        except ValueError as error:
            raise NoteError(f"model at {label}: {error}") from None
        closed = rhp(figures["closed_poles"])
        unstable += closed
        print(f"closed-loop poles at {label}, MHz: {describe_poles(figures['closed_poles'])}")
        emit(f"rhp_poles_{label}", closed)
        emit(f"open_rhp_poles_{label}", rhp(figures["open_poles"]))
        for figure, *_ in COMPARED:
            emit(f"model_{figure}_{label}", figures[figure])
        if ac is None:
            continue
        emit(f"paper_gbw_ratio_{label}", gbw / 1e3 / case["ugf_khz"])
        for figure, name, model, measured, value, kind in compare(figures, case):
            emit(f"ac_{figure}_{label}", measured)
            if value is None:
                crossing = CROSSING[figure]
                print(f"{name}_{label}: not compared, -180 degrees crossed at {figures[crossing]:.4g} MHz "
                      f"in the model and {case[crossing]:.4g} MHz in the .ac")
            else:
                emit(f"{name}_{label}", value)
            rows.append({"corner": data.get("corner", ""), "case": label, "figure": figure, "model": f"{model:.6g}",
                         "ac": f"{measured:.6g}", "compare": "" if value is None else f"{value:.6g}", "kind": kind})
    emit("rhp_poles", unstable)

    if args.csv:
        if not rows:
            raise NoteError("--csv needs the .ac figures (--ac)")
        with open(args.csv, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
    if unstable:
        print(f"note.py: {unstable} closed-loop poles of the model in the right half-plane", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
