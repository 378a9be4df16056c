"""Device values at the operating point and the .ac of both loops, for the design note."""

import json
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

import measure
import op

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import note  # noqa: E402
import smallsignal  # noqa: E402

SHORT_WIRE = 1.0   # Ohm, sense tied at the pin

# longest wire that each drive setting allows, as the op bench has it
WIRES = {setting: float(wire) for setting, (_, wire) in op.LOADS.items()}

MOS_VALUES = ("gm", "gmb", "gds", "ids", "sdint", "cdd", "cgg", "css", "cgd", "cgsol", "cgdol", "cjs", "cjd")

# Each device of the core by polarity, gate net and the two channel nets.
ROLES = {
    "m1a": ("n", "inp", ("xstage1_fold_a", "xstage1_tail")),
    "m1b": ("n", "inn", ("xstage1_fold", "xstage1_tail")),
    "m2": ("n", "vbn", ("xstage1_tail", "vss")),
    "m3a": ("p", "vbp", ("xstage1_fold_a", "vdd")),
    "m3b": ("p", "vbp", ("xstage1_fold", "vdd")),
    "m4a": ("p", "vbpc", ("v1", "xstage1_fold_a")),
    "m4b": ("p", "vbpc", ("xstage1_mirror", "xstage1_fold")),
    "m5a": ("n", "vbnc", ("v1", "cbuf")),
    "m5b": ("n", "vbnc", ("xstage1_mirror", "xstage1_lower_b")),
    "m6a": ("n", "xstage1_gate", ("cbuf", "vss")),    # XM6A with XMSA
    "m6b": ("n", "xstage1_gate", ("xstage1_lower_b", "vss")),
    "msg": ("n", "xstage1_gate", ("xstage1_gate", "vss")),
    "m9": ("p", "vbp", ("v2", "vdd")),
    "md": ("n", "v2", ("v2", "vss")),
    "m10": ("n", "v1", ("v2", "vss")),
    "m11": ("n", "v2", ("xstage3_m12", "vss")),
    "m12": ("p", "xstage3_m12", ("xstage3_m12", "vdd")),
    "m13": ("p", "xstage3_m12", ("out", "vdd")),
    "m14": ("n", "v1", ("out", "xstage3_main_down")),
    "m13x": ("p", "xstage3_m12", ("out", "xstage3_up_rail")),
    "m14x": ("n", "v1", ("out", "xstage3_down_rail")),
    "msu": ("p", "xstage3_drive_b", ("xstage3_up_rail", "vdd")),
    "msd": ("n", "xstage3_drive_on", ("xstage3_down_rail", "vss")),
    "msdm": ("n", "run_on", ("xstage3_main_down", "vss")),
    "mcm1": ("n", "run_on", ("cm_top", "cm_mid")),   # the Miller switch, two halves in series
    "mcm2": ("n", "run_on", ("cbuf", "cm_mid")),
}

# The power-down and drive logic, the clamps, the wake timer and the v1 floor carry no signal while the
# buffer holds the net: a device whose gate is one of these nets, or with a terminal on floor or ready,
# has no role, and only its capacitances count at its nodes.
LOGIC_GATES = ("en", "en_x", "en_on", "en_off", "ready_b", "ready_ok", "run_on", "run_off", "wait", "wait_b",
               "high_drive", "xstage3_drive_n", "xstage3_drive_on")
IDLE_NETS = ("floor", "ready")

# Devices that reach their rail through a source switch: the second output pair, and M14 through the
# switch that holds it off while the core waits after a wake. Each role and its switch's.
SECOND_PAIR = {"m13x": "msu", "m14x": "msd", "m14": "msdm"}

# Nets compared between the end of the transient and the operating point.
WATCHED = ("v1", "v2", "sense", "cbuf", "xstage1_fold_a", "xstage1_fold", "xstage1_mirror", "xstage1_gate", "xstage3_m12")
OP_AGREEMENT = 2e-3   # V

# Rdc and Cdc close the loop for the power-up transient. The deck then sets them to the ac bench's
# 1 MOhm and 1 kF, so the op and the .ac both see its DC path.
CIRCUIT = """\
Vdd vdd 0 dc {{vdd}} pwl(0 0 10u {{vdd}})
Vref src 0 dc {vref} ac 1
Rsrc src ref 1k
xbias vdd 0 vbn vbp vbpc vbnc enable kutvane_bias
xcore vdd 0 ref sense out cmo vbn vbp vbpc vbnc drive enable kutvane_core
Vdrive drive_src 0 dc {drive} pwl(0 0 10u {drive})
Rdrive drive_src drive 1k
Venable enable_src 0 dc {{vdd}} pwl(0 0 10u {{vdd}})
Renable enable_src enable 1k
Rwire out load {rwire}
Cload load 0 {cload}
Rdc load sense 1
Cdc sense 0 1e-18
Vprobe cmo out dc 0 ac 0
Iprobe 0 cmo dc 0 ac 0
.option method=gear reltol=1e-5
"""


# NETLIST
def ports_and_capacitors(text):
    """Ports of each subcircuit, and its plain capacitors as (net, net, farads)."""
    ports, capacitors = {}, defaultdict(list)
    for current, keyword, words, line in op.statements(text):
        if keyword == ".subckt":
            ports[current] = [word.lower() for word in words[2:] if "=" not in word]
        elif current is not None and keyword[0] == "c":
            if len(words) < 4:
                raise measure.MeasureError(f"unparsed capacitor in {current}: {line.strip()}")
            capacitors[current].append((words[1].lower(), words[2].lower(), measure.spice_number(words[3])))
    return ports, capacitors


def flatten(text, top="kutvane_core", path="xcore"):
    """Devices and capacitors of the core with its nets named as extraction names them (x1/n is x1_n).

    Returns mos [(path, polarity, d, g, s)], kit [(path, cell, a, b)], wires [(a, b, farads)] and
    the ngspice name of each net.
    """
    cells = op.subcircuits(text)
    ports, capacitors = ports_and_capacitors(text)
    found = {"mos": [], "kit": [], "wires": [], "spice": {}}

    def walk(cell, instance_path, nets, prefix):
        if cell not in cells:
            raise measure.MeasureError(f"no subcircuit {cell} in the netlist")

        def net(name):
            if name in nets:
                return nets[name]
            found["spice"].setdefault(prefix + name, f"{instance_path}.{name}")
            return prefix + name

        for a, b, value in capacitors.get(cell, []):
            found["wires"].append((net(a), net(b), value))
        for instance, pins, child in cells[cell]:
            name = f"{instance_path}.{instance}"
            mapped = [net(pin) for pin in pins]
            if child in op.MOS:
                polarity = "n" if "nmos" in child else "p"
                found["mos"].append((name, polarity, *mapped[:3]))
            elif child in ("rppd", "cap_cmim"):
                found["kit"].append((name, child, *mapped[:2]))
            elif child in cells:
                if len(ports[child]) != len(mapped):
                    raise measure.MeasureError(f"{name}: {len(mapped)} nets for {len(ports[child])} ports of {child}")
                walk(child, name, dict(zip(ports[child], mapped)), f"{prefix}{instance}_")
            else:
                raise measure.MeasureError(f"{name}: no model for cell {child}")

    walk(top, path, {port: port for port in ports.get(top, [])}, "")
    if not found["mos"]:
        raise measure.MeasureError(f"no transistor found in {top}")
    return found


def assign_roles(mos):
    """Role of each transistor; dummies (drain on source) get none, any other stray device fails."""
    roles = {}
    for name, polarity, drain, gate, source in mos:
        if drain == source:
            continue
        for role, (kind, role_gate, channel) in ROLES.items():
            if kind == polarity and gate == role_gate and {drain, source} == set(channel):
                roles[name] = role
                break
        else:
            if gate in LOGIC_GATES or {drain, gate, source} & set(IDLE_NETS):
                continue
            raise measure.MeasureError(f"{name} (drain {drain}, gate {gate}, source {source}) has no role in the core")
    missing = set(ROLES) - set(roles.values())
    if missing:
        raise measure.MeasureError("no device found for " + ", ".join(sorted(missing)))
    return roles


def vector(name, polarity, value):
    return f"@n.{name}.nsg13_lv_{polarity}mos[{value}]"


def kit_vector(name, cell):
    return f"@n.{name}.nr1[r_ac]" if cell == "rppd" else f"@c.{name}.c1[capacitance]"


# DRIVE SETTING
def drive_setting(environ):
    """high_drive (0 or 1), the loads of the .ac cases and the wire, from signoff's settings of a row."""
    high_drive = op.drive_setting(environ)
    loads = smallsignal.SETTING_LOADS[high_drive]
    if "SIGNOFF_CLOAD" in environ:
        loads = (measure.spice_number(environ["SIGNOFF_CLOAD"]),)
    rwire = measure.spice_number(environ["SIGNOFF_RWIRE"]) if "SIGNOFF_RWIRE" in environ else WIRES[high_drive]
    if not all(load > 0 for load in loads) or not rwire > 0:
        raise measure.MeasureError(f"no usable load {loads} or wire {rwire}")
    return high_drive, loads, rwire


# DECK
def cases(loads, rwire):
    """Each .ac case by its label: every load at the run's wire and with sense tied at the pin."""
    return {f"{note.load_label(load)}_r{wire:g}": (load, wire) for wire in (rwire, SHORT_WIRE) for load in loads}


def deck(header, netlist, found, vref, rwire, loads, drive):
    watched = [found["spice"].get(net, net) for net in WATCHED]
    probes = " ".join(f"v({net})" for net in watched)
    circuit = CIRCUIT.format(vref=vref, rwire=rwire, cload=f"{loads[0]:g}", drive=f"{drive:g}")
    lines = ["Kutvane design note: operating point and open loops", f".include {header}",
             f".include {netlist}", circuit, ".control",
             f"save {probes} v(load) v(ref) v(cmo) i(vprobe)",
             "set wr_singlescale", "set wr_vecnames",
             "tran 200n 120u 100u", f"wrdata tran.dat {probes}",
             "alter rdc = 1meg", "alter cdc = 1k", "op", f"print {probes} v(load)"]
    for name, polarity, *_ in found["mos"]:
        lines.append("print " + " ".join(vector(name, polarity, value) for value in MOS_VALUES))
    for name, cell, *_ in found["kit"]:
        lines.append(f"print {kit_vector(name, cell)}")
    for label, (load, wire) in cases(loads, rwire).items():
        lines += [f"alter cload = {load:g}", f"alter rwire = {wire:g}",
                  "alter vref acmag=1", "alter vprobe acmag=0", "alter iprobe acmag=0",
                  "ac dec 40 0.01 1g", f"wrdata ac_{label}/outer.dat v(load) v(ref)",
                  "alter vref acmag=0", "alter vprobe acmag=1",
                  "ac dec 40 1 10g", f"wrdata ac_{label}/inner_v.dat v(cmo) i(vprobe)",
                  "alter vprobe acmag=0", "alter iprobe acmag=1",
                  "ac dec 40 1 10g", f"wrdata ac_{label}/inner_i.dat v(cmo) i(vprobe)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed_values(log):
    """Scalars that the deck printed as "name = value", by lower-case name."""
    values = {}
    for match in re.finditer(r"^([@v]\S+)\s+=\s+(\S+)\s*$", log, re.M):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise measure.MeasureError(f"unparsed value in note.log: {match.group(0)}") from None
    return values


def check_operating_point(folder, watched, values, window=5e-6):
    """The op must sit where the transient settled; ngspice would otherwise hand on a failed op."""
    tran = measure.read_table(folder / "tran.dat")
    time = measure.column(tran, "time").real
    voltages = {}
    for net, spice in watched.items():
        name = f"v({spice})"
        settled = measure.mean_between(time, measure.column(tran, name).real, time[-1] - window, time[-1])
        if name not in values:
            raise measure.MeasureError(f"{name} not printed at the operating point")
        static = values[name]
        if abs(settled - static) > OP_AGREEMENT:
            raise measure.MeasureError(f"operating point of {net} at {static:.4f} V, "
                                       f"transient settled at {settled:.4f} V")
        voltages[net] = static
    if "v(load)" not in values:
        raise measure.MeasureError("v(load) not printed at the operating point")
    voltages["load"] = values["v(load)"]
    return voltages


# SMALL-SIGNAL VALUES
def small_signal(found, roles, values):
    """The inputs of the small-signal model from the device values at the operating point."""
    groups = defaultdict(lambda: defaultdict(float))
    node = defaultdict(float)
    pair = defaultdict(float)

    def couple(a, b, value):
        node[a] += value
        node[b] += value
        pair[frozenset((a, b))] += value

    for name, polarity, drain, gate, source in found["mos"]:
        device = {key: values[vector(name, polarity, key).lower()] for key in MOS_VALUES}
        # PSP reports a device that runs source-for-drain in its own orientation
        if device["sdint"] < 0:
            drain, source = source, drain
        node[drain] += device["cdd"] + device["cgdol"] + device["cjd"]
        node[gate] += device["cgg"] + device["cgsol"] + device["cgdol"]
        node[source] += device["css"] + device["cgsol"] + device["cjs"]
        role = roles.get(name)
        if role is not None:
            for key in ("gm", "gmb", "gds", "ids"):
                groups[role][key] += device[key]
            groups[role]["cgd"] += device["cgd"] + device["cgdol"]
    for a, b, value in found["wires"]:
        couple(a, b, value)
    resistors = []
    for name, cell, a, b in found["kit"]:
        value = values[kit_vector(name, cell).lower()]
        if cell == "cap_cmim":
            couple(a, b, value)
        else:
            resistors.append((a, b, value))

    def gm(role):
        return groups[role]["gm"]

    def gds(role):
        return groups[role]["gds"]

    def between(a, b):
        return pair[frozenset((a, b))]

    # The switch in its source degenerates each device of the second pair. Its rail node sits at 30 GHz or
    # more, so the pair enters as a gm and gds seen through the switch, near 0 while the switch is off.
    through = {}
    for role, switch in SECOND_PAIR.items():
        device = groups[role]
        share = gds(switch) / (gds(switch) + device["gm"] + device["gmb"] + device["gds"])
        through[role] = {"gm": device["gm"] * share, "gds": device["gds"] * share}

    cm = between("cm_top", "cmo")
    cs = between("xstage1_mirror", "xstage1_gate")
    cgd10 = groups["m10"]["cgd"] + between("v1", "v2")
    cgd14 = groups["m14"]["cgd"] + groups["m14x"]["cgd"] + between("v1", "out")
    fold_a = gds("m3a") + gds("m1a")
    cascode_p = gds("m4a") * fold_a / (gm("m4a") + groups["m4a"]["gmb"] + gds("m4a") + fold_a)
    point = {
        "gm1": (gm("m1a") + gm("m1b")) / 2,
        "gmb": gm("m5a") + groups["m5a"]["gmb"],
        "gmc": (gm("m4a") + groups["m4a"]["gmb"] + gm("m4b") + groups["m4b"]["gmb"]) / 2,
        "gmm": gm("m6a"),
        "gmi": gm("m6b"),
        "gms": gm("msg") + gds("msg"),
        "gm2": gm("m10"),
        "gm11": gm("m11"),
        "gm12": gm("m12"),
        "gm3": gm("m13") + through["m13x"]["gm"],
        "gmf": through["m14"]["gm"] + through["m14x"]["gm"],
        "g1": cascode_p,
        "gdsb": gds("m5a"),
        "g2": gds("m10") + gds("m9") + gm("md") + gds("md"),
        "g12": gds("m12") + gds("m11"),
        "g3": gds("m13") + through["m14"]["gds"] + through["m13x"]["gds"] + through["m14x"]["gds"],
        "gfold": (fold_a + gds("m3b") + gds("m1b")) / 2,
        "gbuf": gds("m6a"),
        "ccb": node["cbuf"] + node["cm_mid"],
        "cfa": node["xstage1_fold_a"],
        "cfn": node["xstage1_fold"],
        "cnm": node["xstage1_mirror"] - cs,
        "cgate": node["xstage1_gate"] - cs,
        "c1": node["v1"] - cgd10 - cgd14,
        "c2": node["v2"] - cgd10,
        "cm12": node["xstage3_m12"],
        "cout": node["out"] - cgd14,
        "ccmo": node["cmo"] - cm,
        "cgd10": cgd10,
        "cgd14": cgd14,
        "cm": cm,
        "cs": cs,
        # the Miller switch's two halves in series, in triode: the resistance between cbuf and Cm
        "rz": 1.0 / gds("mcm1") + 1.0 / gds("mcm2"),
        "rs": resistance(resistors, "xstage1_mirror", "xstage1_gate"),
        "r1": resistance(resistors, "v1", "v1r"),
        "c1r": node["v1r"],
    }
    currents = {role: abs(groups[role]["ids"]) for role in ROLES}
    second = {"gm13x": through["m13x"]["gm"], "gm14x": through["m14x"]["gm"],
              "gsu": gds("msu"), "gsd": gds("msd"), "gm13": gm("m13"), "gm14": gm("m14")}
    return point, currents, second


def resistance(resistors, a, b):
    """Resistance between two nets through the kit resistors (an extracted resistor comes in pieces)."""
    reached, frontier = {a}, [a]
    while frontier:
        net = frontier.pop()
        for x, y, _ in resistors:
            for here, there in ((x, y), (y, x)):
                if here == net and there not in reached:
                    reached.add(there)
                    frontier.append(there)
    if b not in reached or a == b:
        raise measure.MeasureError(f"no kit resistor between {a} and {b}")

    # ground b, drive 1 A into a
    nets = sorted(reached - {b})
    index = {net: k for k, net in enumerate(nets)}
    conductance = np.zeros((len(nets), len(nets)))
    for x, y, value in resistors:
        if x not in reached:
            continue
        for here, there in ((x, y), (y, x)):
            if here in index:
                conductance[index[here], index[here]] += 1 / value
                if there in index:
                    conductance[index[here], index[there]] -= 1 / value
    current = np.zeros(len(nets))
    current[index[a]] = 1.0
    return float(np.linalg.solve(conductance, current)[index[a]])


def crossing_frequencies(folder):
    """Where the gain margins of the ac bench are read: the -180 degree crossings, in MHz."""
    outer = measure.read_table(folder / "outer.dat")
    gain = measure.column(outer, "v(load)") / measure.column(outer, "v(ref)")
    voltage = measure.read_table(folder / "inner_v.dat")
    current = measure.read_table(folder / "inner_i.dat")
    loop = smallsignal.tian(measure.column(voltage, "v(cmo)"), measure.column(voltage, "i(vprobe)"),
                            measure.column(current, "v(cmo)"), measure.column(current, "i(vprobe)"))
    return {
        "gm_mhz": smallsignal.margins(gain, measure.column(outer, "frequency").real)["gm_hz"] / 1e6,
        "inner_gm_mhz": smallsignal.margins(loop, measure.column(voltage, "frequency").real)["gm_hz"] / 1e6,
    }


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"note.py: {missing} is not set", file=sys.stderr)
        return 1
    vref = float(os.environ.get("SIGNOFF_VREF", "0.6"))
    try:
        high_drive, loads, rwire = drive_setting(os.environ)
        found = flatten(Path(netlist).read_text())
        roles = assign_roles(found["mos"])
        for label in cases(loads, rwire):
            (folder / f"ac_{label}").mkdir(exist_ok=True)
        (folder / "note.sp").write_text(deck(header, netlist, found, vref, rwire, loads, high_drive * vdd))
        printed = measure.ngspice(folder, "note.sp")
        watched = {net: found["spice"].get(net, net) for net in WATCHED}
        values = printed_values(printed)
        voltages = check_operating_point(folder, watched, values)
        wanted = [vector(name, polarity, key).lower() for name, polarity, *_ in found["mos"] for key in MOS_VALUES]
        wanted += [kit_vector(name, cell).lower() for name, cell, *_ in found["kit"]]
        absent = [name for name in wanted if name not in values or not math.isfinite(values[name])]
        if absent:
            raise measure.MeasureError(f"{len(absent)} device values not printed, first {absent[0]}")
        point, currents, second = small_signal(found, roles, values)
        point.update(rwire=rwire, cload=loads[0])
        operating = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "vref": vref,
                     "temp": os.environ.get("SIGNOFF_TEMP"), "high_drive": high_drive, "loads": list(loads),
                     "v1": voltages["v1"], "dc_path_drop_mv": (voltages["load"] - voltages["sense"]) * 1e3,
                     "currents_ua": {k: v * 1e6 for k, v in currents.items()},
                     "second_pair": second,
                     "point": point}
        (folder / "note_op.json").write_text(json.dumps(operating, indent=1) + "\n")
        ac = {label: {"cload": load, "rwire": wire, **measure.bench_ac(folder / f"ac_{label}"),
                      **crossing_frequencies(folder / f"ac_{label}")}
              for label, (load, wire) in cases(loads, rwire).items()}
        (folder / "note_ac.json").write_text(json.dumps(ac, indent=1) + "\n")
    except (measure.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"note.py: {error}", file=sys.stderr)
        return 1
    return note.main([str(folder / "note_op.json"), "--ac", str(folder / "note_ac.json"),
                      "--csv", str(folder / "note.csv")])


if __name__ == "__main__":
    sys.exit(main())
