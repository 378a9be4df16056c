"""Small-signal model of the Kutvane core: both loops of the RSAMC amplifier."""

import argparse
import itertools
import json
import math
import sys
from dataclasses import asdict, dataclass, replace

import numpy as np

# NODES
# cb   source of the NMOS cascode XM5A (the current buffer gmb), where Cm returns
# fa   fold node on the output side, source of the PMOS cascode XM4A
# fn   fold node on the sense side
# nm   NMOS mirror input (diode through its cascode)
# v1   first-stage output, gates of M10 and M14
# v2   second-stage output, gate of M11
# m12  PMOS mirror diode of stage 3
# out  output
# cmo  output-side plate of Cm (tied to out except while the inner loop is broken)
# cz   node between Cm and its series resistor, only when rz > 0
# v1r  node between the damping resistor at v1 and its capacitor, only when r1 > 0
# ng   gates of the NMOS mirror, only when the level-shift resistor rs > 0 (else part of nm)
# load sensed end of the wire from out, only when rwire > 0 (else out itself)
NODES = ("cb", "fa", "fn", "nm", "ng", "v1", "v2", "m12", "out", "load", "cmo", "cz", "v1r")

REQUIRED = (
    "gm1", "gmb", "gmc", "gmm", "gmi", "gms", "gm2", "gm11", "gm12", "gm3", "gmf", "g1", "gdsb", "g2", "g12",
    "g3", "gfold", "gbuf", "ccb", "cfa", "cfn", "cnm", "cgate", "c1", "c2", "cm12", "cout", "ccmo", "cgd10",
    "cgd14", "cm", "cs", "rz", "rs", "r1", "c1r", "rwire", "cload",
)

# inputs that may be zero: the parts that a first-cut point leaves out
MAY_BE_ZERO = ("gdsb", "rz", "rs", "r1", "c1r", "cs", "cgate", "gms", "g12", "cgd10", "cgd14", "cout", "ccmo",
               "rwire")


# DRIVE SETTINGS
# The .ac loads of each setting (high_drive 0 and 1), largest first. In high drive a second pair of eight
# M12 and eight M10 units joins M13 and M14 (four units each) on the same gates, so gm3, gmf and the
# output conductance triple.
SETTING_LOADS = {0: (500e-12, 100e-12), 1: (2e-9, 500e-12)}
OUTPUT_FACTOR = {0: 1.0, 1: 3.0}


@dataclass(frozen=True)
class Point:
    gm1: float = 300e-6      # input device, each
    gmb: float = 1.06e-3     # NMOS cascode XM5A, the current buffer, gm + gmbs at tt
    gmc: float = 1.0e-3      # PMOS cascode, each side
    gmm: float = 400e-6      # NMOS mirror, output side (into cb)
    gmi: float = 400e-6      # NMOS mirror, diode side
    gms: float = 0.0         # level-shift diode of the mirror (XMSG)
    gm2: float = 120e-6      # M10
    gm11: float = 120e-6     # M11, a copy of M10
    gm12: float = 150e-6     # PMOS diode M12
    gm3: float = 600e-6      # M13
    gmf: float = 480e-6      # M14
    g1: float = 50e-9        # conductance at v1 besides the buffer (the PMOS cascode)
    gdsb: float = 54e-6      # drain conductance of the buffer, at tt
    g2: float = 40e-6        # conductance at v2: Md diode for a stage-2 gain of 3
    g12: float = 0.0         # conductance at m12 besides the diode
    g3: float = 24e-6        # conductance at out
    gfold: float = 20e-6     # fold source and input drain at each fold node
    gbuf: float = 24e-6      # XM6A with XMSA under the buffer, at tt
    ccb: float = 0.25e-12    # buffer node less Cm, at tt
    cfa: float = 0.5e-12
    cfn: float = 0.5e-12
    cnm: float = 1.8e-12
    cgate: float = 0.0       # mirror gates, only apart from cnm when rs > 0
    c1: float = 0.15e-12     # parasitic at v1
    c2: float = 0.04e-12
    cm12: float = 0.3e-12
    cout: float = 0.0        # out pin side of the wire
    ccmo: float = 0.0        # Cm bottom plates to substrate
    cgd10: float = 5e-15
    cgd14: float = 20e-15
    cm: float = 60e-12
    cs: float = 0.0          # bypass of rs (XCS)
    rz: float = 0.0          # series resistor with Cm
    rs: float = 0.0          # level shift from the mirror drain to its gates (XRS)
    r1: float = 5e3          # damping resistor from v1 to the deliberate capacitor c1r
    c1r: float = 5e-12
    rwire: float = 0.0       # wire from out to the sensed load
    cload: float = 500e-12

    @classmethod
    def from_dict(cls, values):
        missing = [key for key in REQUIRED if key not in values]
        if missing:
            raise KeyError("missing small-signal inputs: " + ", ".join(missing))
        unknown = [key for key in values if key not in REQUIRED]
        if unknown:
            raise KeyError("unknown small-signal inputs: " + ", ".join(unknown))
        point = cls(**{key: float(values[key]) for key in REQUIRED})
        for key, value in asdict(point).items():
            if not math.isfinite(value) or value < 0 or (value == 0 and key not in MAY_BE_ZERO):
                raise ValueError(f"{key} = {value} is not a usable small-signal value")
        if point.rs > 0 and point.cgate == 0:
            raise ValueError("rs > 0 needs the capacitance of the mirror gates (cgate)")
        if point.rwire > 0 and point.cout == 0:
            raise ValueError("rwire > 0 needs the capacitance at the out pin (cout)")
        return point


class Circuit:
    """Nodal matrices Y(s) = G + sC with the voltage sources of a probe added by MNA."""

    def __init__(self, nodes):
        self.index = {name: k for k, name in enumerate(nodes)}
        size = len(nodes)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))

    def _stamp(self, matrix, a, b, value):
        ia, ib = self.index.get(a), self.index.get(b)
        if ia is not None:
            matrix[ia, ia] += value
        if ib is not None:
            matrix[ib, ib] += value
        if ia is not None and ib is not None:
            matrix[ia, ib] -= value
            matrix[ib, ia] -= value

    def conductance(self, a, b, value):
        self._stamp(self.g, a, b, value)

    def capacitor(self, a, b, value):
        self._stamp(self.c, a, b, value)

    def vccs(self, into, ctrl_p, ctrl_n, gm):
        """Current gm * (v(ctrl_p) - v(ctrl_n)) flowing into node `into` from ground."""
        row = self.index.get(into)
        if row is None:
            return
        for node, sign in ((ctrl_p, 1.0), (ctrl_n, -1.0)):
            col = self.index.get(node)
            if col is not None:
                self.g[row, col] -= sign * gm


def build(point, outer="closed", inner="closed"):
    """Nodal matrices of the core for one loop configuration.

    outer: "closed" (sense tied at the load) or "open" (sense held at AC ground).
    inner: "closed" (cmo = out) or "broken" (cmo is its own node for the probe).
    """
    nodes = ["cb", "fa", "fn", "nm", "v1", "v2", "m12", "out"]
    if point.rs > 0:
        nodes.append("ng")
    if point.rwire > 0:
        nodes.append("load")
    if inner == "broken":
        nodes.append("cmo")
    if point.rz > 0:
        nodes.append("cz")
    if point.r1 > 0:
        nodes.append("v1r")
    circuit = Circuit(nodes)
    cmo = "cmo" if inner == "broken" else "out"
    load = sense_node(point)
    sense = load if outer == "closed" else None

    # STAGE 1
    circuit.conductance("fa", None, point.gfold + point.gmc)
    circuit.conductance("fn", None, point.gfold + point.gmc)
    circuit.capacitor("fa", None, point.cfa)
    circuit.capacitor("fn", None, point.cfn)
    # ref side pulls gm1/2 vd out of fa, sense side the opposite out of fn
    circuit.vccs("fa", sense, None, point.gm1 / 2)
    circuit.vccs("fn", sense, None, -point.gm1 / 2)
    circuit.vccs("v1", "fa", None, point.gmc)
    circuit.vccs("nm", "fn", None, point.gmc)

    # a current into cb takes as much less from v1 through XM5A
    circuit.conductance("cb", None, point.gbuf + point.gmb)
    circuit.capacitor("cb", None, point.ccb)
    circuit.vccs("v1", "cb", None, point.gmb)
    # Cm takes away the cascode's gain above gbuf / Cm, so the drain conductance stays a branch to v1
    circuit.conductance("v1", "cb", point.gdsb)
    circuit.capacitor("nm", None, point.cnm)
    # the diode side draws gmi from nm through its cascode
    gate = "ng" if point.rs > 0 else "nm"
    if point.rs > 0:
        circuit.vccs("nm", gate, None, -point.gmi)
        circuit.conductance("nm", gate, 1.0 / point.rs)
        circuit.capacitor("nm", gate, point.cs)
    else:
        circuit.conductance("nm", None, point.gmi)
    circuit.conductance(gate, None, point.gms)
    circuit.capacitor(gate, None, point.cgate)
    circuit.vccs("cb", gate, None, -point.gmm)
    circuit.conductance("v1", None, point.g1)
    circuit.capacitor("v1", None, point.c1)
    if point.r1 > 0:
        circuit.conductance("v1", "v1r", 1.0 / point.r1)
        circuit.capacitor("v1r", None, point.c1r)
    elif point.c1r > 0:
        circuit.capacitor("v1", None, point.c1r)

    # STAGE 2
    circuit.vccs("v2", "v1", None, -point.gm2)
    circuit.conductance("v2", None, point.g2)
    circuit.capacitor("v2", None, point.c2)
    circuit.capacitor("v1", "v2", point.cgd10)

    # STAGE 3
    circuit.vccs("m12", "v2", None, -point.gm11)
    circuit.conductance("m12", None, point.gm12 + point.g12)
    circuit.capacitor("m12", None, point.cm12)
    circuit.vccs("out", "m12", None, -point.gm3)
    circuit.vccs("out", "v1", None, -point.gmf)
    circuit.conductance("out", None, point.g3)
    circuit.capacitor("out", None, point.cout)
    circuit.capacitor("v1", "out", point.cgd14)

    # WIRE AND LOAD
    if point.rwire > 0:
        circuit.conductance("out", "load", 1.0 / point.rwire)
    circuit.capacitor(load, None, point.cload)

    # MILLER BRANCH
    circuit.capacitor(cmo, None, point.ccmo)
    if point.rz > 0:
        circuit.capacitor("cb", "cz", point.cm)
        circuit.conductance("cz", cmo, 1.0 / point.rz)
        circuit.capacitor("cz", None, 1e-15)
    else:
        circuit.capacitor("cb", cmo, point.cm)
    return circuit


def v1_conductance(point):
    """Conductance at v1 at DC, both cascodes."""
    return point.g1 + point.gdsb * point.gbuf / (point.gmb + point.gbuf + point.gdsb)


def sense_node(point):
    """The node where sense is tied: the far end of the wire."""
    return "load" if point.rwire > 0 else "out"


def poles(point, outer="closed"):
    """Natural frequencies (rad/s) with the inner loop closed."""
    circuit = build(point, outer=outer)
    return np.linalg.eigvals(-np.linalg.solve(circuit.c, circuit.g))


def _ref_input(circuit, point):
    """Right-hand side for a unit AC ref: the input pair sees vd = ref."""
    rhs = np.zeros(len(circuit.index), dtype=complex)
    rhs[circuit.index["fa"]] = -point.gm1 / 2
    rhs[circuit.index["fn"]] = point.gm1 / 2
    return rhs


def open_loop_gain(point, freqs):
    """Outer loop broken at sense: v(load) / (ref - sense) with the inner loop closed."""
    circuit = build(point, outer="open")
    rhs = _ref_input(circuit, point)
    s = 2j * np.pi * np.asarray(freqs)
    matrices = circuit.g[None, :, :] + s[:, None, None] * circuit.c[None, :, :]
    solution = np.linalg.solve(matrices, np.broadcast_to(rhs, (len(s), len(rhs)))[..., None])[..., 0]
    return solution[:, circuit.index[sense_node(point)]]


def tian_loop_gain(point, freqs):
    """Inner loop broken between out and the Cm plate, outer loop open.

    A probe (a series voltage source from out to cmo and a shunt current source into cmo) is solved
    twice, and the return ratio follows Tian's double-injection formula, as the ac bench does.
    """
    base = build(point, outer="open", inner="broken")
    size = len(base.index)
    out, cmo = base.index["out"], base.index["cmo"]
    results = []
    for injection in ("voltage", "current"):
        g = np.zeros((size + 1, size + 1))
        c = np.zeros((size + 1, size + 1))
        g[:size, :size] = base.g
        c[:size, :size] = base.c
        # branch current i flows out of node out, through the source, into cmo
        g[out, size] += 1.0
        g[cmo, size] -= 1.0
        g[size, cmo] = 1.0
        g[size, out] = -1.0
        rhs = np.zeros(size + 1, dtype=complex)
        if injection == "voltage":
            rhs[size] = 1.0
        else:
            rhs[cmo] = 1.0
        s = 2j * np.pi * np.asarray(freqs)
        matrices = g[None, :, :] + s[:, None, None] * c[None, :, :]
        solution = np.linalg.solve(matrices, np.broadcast_to(rhs, (len(s), size + 1))[..., None])[..., 0]
        results.append((solution[:, cmo], -solution[:, size]))
    return tian(*results[0], *results[1])


def tian(v_voltage, i_voltage, v_current, i_current):
    """Return ratio from the two injections.

    Each run gives the voltage at the load side of the break (where the current is injected) and the
    probe current flowing from the load side back to the driving side.
    """
    d = 2 * (i_voltage * v_current - v_voltage * i_current) + v_voltage + i_current
    return -1.0 / (1.0 - 1.0 / d)


def margins(gain, freqs):
    """Unity-gain frequency, phase margin and gain margin of a return ratio.

    The return ratio is the negative-feedback gain, whose phase is taken from its lowest frequency
    (0 degrees for the outer loop, +90 for the inner loop, which passes no DC). The unity-gain
    frequency is the last downward unity crossing, and the phase margin is 180 degrees plus the phase
    there. The gain margin is the smallest -|gain| in dB at a -180 degree crossing above it, and gm_hz
    the frequency of that crossing (infinite where there is none in the sweep).
    """
    gain = np.asarray(gain)
    freqs = np.asarray(freqs)
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    phase_deg = np.degrees(phase)
    above = magnitude >= 1.0
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(crossings) == 0:
        if above[-1]:
            raise ValueError("gain never falls below unity in the sweep")
        return {"ugf_hz": 0.0, "pm_deg": 180.0, "gm_db": float(-20 * np.log10(magnitude.max())),
                "gm_hz": float(freqs[np.argmax(magnitude)])}
    k = crossings[-1]
    ratio = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    ugf = freqs[k] * (freqs[k + 1] / freqs[k]) ** ratio
    pm = 180.0 + phase_deg[k] + ratio * (phase_deg[k + 1] - phase_deg[k])
    gm, gm_hz = math.inf, math.inf
    wrapped = (phase_deg + 180.0) / 360.0
    for j in range(k + 1, len(freqs)):
        if math.floor(wrapped[j - 1]) != math.floor(wrapped[j]):
            level = 360.0 * max(math.floor(wrapped[j - 1]), math.floor(wrapped[j])) - 180.0
            t = (level - phase_deg[j - 1]) / (phase_deg[j] - phase_deg[j - 1])
            mag = math.exp(math.log(magnitude[j - 1]) + t * (math.log(magnitude[j]) - math.log(magnitude[j - 1])))
            if -20 * math.log10(mag) < gm:
                gm = -20 * math.log10(mag)
                gm_hz = freqs[j - 1] * (freqs[j] / freqs[j - 1]) ** t
    return {"ugf_hz": float(ugf), "pm_deg": float(pm), "gm_db": float(gm), "gm_hz": float(gm_hz)}


FREQS = np.logspace(0, 10, 601)


def evaluate(point):
    """Both loops at one point: margins, poles and DC gain."""
    outer = margins(open_loop_gain(point, FREQS), FREQS)
    inner = margins(tian_loop_gain(point, FREQS), FREQS)
    closed = poles(point, outer="closed")
    opened = poles(point, outer="open")
    a0 = abs(open_loop_gain(point, [1e-3])[0])
    return {
        "gain_db": 20 * math.log10(a0),
        "ugf_khz": outer["ugf_hz"] / 1e3,
        "pm_deg": outer["pm_deg"],
        "gm_db": outer["gm_db"],
        "inner_ugf_mhz": inner["ugf_hz"] / 1e6,
        "inner_pm_deg": inner["pm_deg"],
        "inner_gm_db": inner["gm_db"],
        "closed_max_real_hz": float(closed.real.max() / (2 * np.pi)),
        "open_max_real_hz": float(opened.real.max() / (2 * np.pi)),
    }


def in_setting(point, high_drive):
    """A base-setting point with the output stage of the given drive setting; capacitances stay."""
    factor = OUTPUT_FACTOR[high_drive]
    return replace(point, gm3=point.gm3 * factor, gmf=point.gmf * factor, g3=point.g3 * factor)


def stable(result):
    return result["closed_max_real_hz"] < 0 and result["open_max_real_hz"] < 0


SPREAD_GM = ("gm1", "gmb", "gmc", "gmm", "gmi", "gms", "gm2", "gm11", "gm12", "gm3", "gmf")


def spread(point, loads=(100e-12, 500e-12), gm_factors=(0.75, 1.25), cm_factors=(0.8, 1.2)):
    """Every load, every split of the gm into input, cascode and later-stage groups, and Cm."""
    groups = (("gm1",), ("gmb", "gmc", "gmm", "gmi", "gms"), ("gm2", "gm11", "gm12", "gm3", "gmf"))
    for load in loads:
        for factors in itertools.product(gm_factors, repeat=len(groups)):
            for cm_factor in cm_factors:
                changes = {"cload": load, "cm": point.cm * cm_factor}
                for group, factor in zip(groups, factors):
                    for name in group:
                        changes[name] = getattr(point, name) * factor
                yield replace(point, **changes)


def worst(point, loads=(100e-12, 500e-12)):
    """Worst case of the spread: smallest margins, and whether every case is stable."""
    results = [evaluate(case) for case in spread(point, loads=loads)]
    return {
        "stable": all(stable(r) for r in results),
        "pm_deg": min(r["pm_deg"] for r in results),
        "gm_db": min(r["gm_db"] for r in results),
        "inner_pm_deg": min(r["inner_pm_deg"] for r in results),
        "inner_gm_db": min(r["inner_gm_db"] for r in results),
        "ugf_khz_min": min(r["ugf_khz"] for r in results),
    }


def sweep_cm(base, cms, loads=(100e-12, 500e-12)):
    """Worst-case margins over the spread for each Cm, with and without the damping network at v1."""
    rows = []
    for damped in (True, False):
        for cm in cms:
            point = replace(base, cm=cm) if damped else replace(base, cm=cm, r1=0.0)
            summary = worst(point, loads)
            rows.append({"damping": damped, "cm_pf": cm * 1e12, **summary})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--point", help="JSON file of small-signal inputs (default: first-cut values)")
    parser.add_argument("--sweep", action="store_true", help="worst-case margins against Cm")
    parser.add_argument("--high-drive", action="store_true",
                        help="a base-setting point with the second output pair, at 500 pF and 2 nF")
    args = parser.parse_args(argv)

    if args.point:
        with open(args.point) as handle:
            point = Point.from_dict(json.load(handle))
    else:
        point = Point()
    high_drive = int(args.high_drive)
    point = in_setting(point, high_drive)
    loads = tuple(sorted(SETTING_LOADS[high_drive]))

    if args.sweep:
        print("damping cm_pf stable pm_deg gm_db inner_pm_deg inner_gm_db ugf_khz_min")
        for row in sweep_cm(point, cms=np.arange(10e-12, 61e-12, 10e-12), loads=loads):
            print(f"{'yes' if row['damping'] else 'no':7s} {row['cm_pf']:5.0f} {str(row['stable']):6s} "
                  f"{row['pm_deg']:6.1f} {row['gm_db']:5.1f} {row['inner_pm_deg']:12.1f} "
                  f"{row['inner_gm_db']:11.1f} {row['ugf_khz_min']:11.0f}")
        return 0

    for load in loads:
        result = evaluate(replace(point, cload=load))
        print(f"cload={load * 1e12:.0f}p " + " ".join(f"{k}={v:.4g}" for k, v in result.items()))
    summary = worst(point, loads)
    print("spread " + " ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}" for k, v in summary.items()))
    return 0 if summary["stable"] else 1


if __name__ == "__main__":
    sys.exit(main())
