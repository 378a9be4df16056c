"""Operating point of the whole buffer from a power-up transient, on whatever netlist signoff simulates.

The saturated devices are found in the netlist by walking the hierarchy from kutvane and the devices
left out by their nets, so the same bench serves the schematic core and bias and the extracted ones,
whose devices are renumbered.
"""

import os
import re
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "kutvane.spice"
MOS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}

# START-UP
# The start-up devices of the bias (pull-up, sense and injector) all have a terminal on start_gate,
# and sit in triode or off once the bias runs, by design. They are found by that net, so the drawn
# bias, whose devices are renumbered, is judged as the schematic is.
START_GATE = "start_gate"

# SWITCHES AND LOGIC
# The source switches, the Miller switch, the park switch, the power-down clamps and pulls and the gates
# that drive them are gated by high_drive, en or a net of their chains, and sit in triode or off. In the
# base setting the second output pair has floating sources and is off as well. The v1 floor's devices (a
# terminal on floor) and the wake timer's (a terminal on ready) run in triode or off while the buffer holds
# the net. Extraction flattens x1/n to x1_n, so nets are matched by their last name.
SWITCH_GATES = ("high_drive", "drive_b", "drive_n", "drive_on", "en", "en_x", "en_on", "en_off",
                "ready_b", "ready_ok", "run_on", "run_off", "wait", "wait_b")
SWITCHED_RAILS = ("up_rail", "down_rail")
FLOOR = "floor"
READY = "ready"
LOADS = {0: ("500p", 100), 1: ("2n", 25)}  # largest load and wire of each setting

# The buffer powered up by a supply ramp, with its pin driven to the setting and its load behind the
# wire; benches/startup.py uses it too, with its own ramp, reference, load and tolerance.
CIRCUIT = """\
Vdd vdd 0 pwl(0 0 RAMP {vdd})
Vref src 0 dc VREF
Rsrc src ref 1k
xdut vdd 0 ref load out drive enable kutvane
Vdrive drive_src 0 pwl(0 0 RAMP {LEVEL*vdd})
Rdrive drive_src drive 1k
Venable enable_src 0 pwl(0 0 RAMP {vdd})
Renable enable_src enable 1k
Rwire out load WIRE
Cload load 0 LOAD
.option method=gear reltol=RELTOL
"""


def statements(text):
    """(subcircuit, keyword, words, line) for each netlist line, continuations joined, comments (whole
    lines and from a ; on) left out of the words."""
    current = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split(";", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
        yield current, keyword, words, line
        if keyword == ".ends":
            current = None


def subcircuits(text):
    """Instances of each subcircuit: name -> [(instance, [nets], cell)]."""
    cells = {}
    for current, keyword, words, line in statements(text):
        if keyword == ".subckt":
            cells[current] = []
        elif current is not None and keyword[0] == "x":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise measure.MeasureError(f"unparsed instance in {current}: {line.strip()}")
            cells[current].append((keyword, nodes[:-1], nodes[-1]))
    return cells


def drive_setting(environ=os.environ):
    """The setting that signoff asks for, 0 or 1; the base setting when the row names none."""
    text = environ.get("SIGNOFF_HIGH_DRIVE", "0")
    try:
        value = float(text)
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_HIGH_DRIVE is {text!r}, not 0 or 1") from None
    if value not in (0, 1):
        raise measure.MeasureError(f"SIGNOFF_HIGH_DRIVE is {text!r}, not 0 or 1")
    return int(value)


def circuit(high_drive=0, load=None, wire=None, ramp="10u", vref="{vref}", reltol="1e-5"):
    """CIRCUIT filled in; the load and wire are the setting's largest unless given."""
    largest_load, largest_wire = LOADS[high_drive]
    values = {"RAMP": ramp, "VREF": vref, "LEVEL": str(high_drive), "WIRE": str(largest_wire if wire is None else wire),
              "LOAD": largest_load if load is None else load, "RELTOL": reltol}
    return fill(CIRCUIT, values)


def fill(template, values):
    """template with each whole word that values names replaced by its value."""
    return re.sub(r"\b(" + "|".join(values) + r")\b", lambda match: values[match.group(1)], template)


def named(net, names):
    """Whether a net is one of names, alone or as the last part of a flattened or hierarchical name."""
    return any(net == name or net.endswith(("_" + name, "." + name)) for name in names)


def on_start_gate(nets):
    """Whether a device is one of the bias's start-up devices, the v1 floor's or the wake timer's: a
    terminal on start_gate, floor or ready."""
    return any(named(net, (START_GATE, FLOOR, READY)) for net in nets)


def switched(nets, high_drive):
    """Whether a device is a switch, the inverter, or (in the base setting) a device of the off pair."""
    drain, gate, source = nets
    if named(gate, SWITCH_GATES):
        return True
    return not high_drive and (named(drain, SWITCHED_RAILS) or named(source, SWITCHED_RAILS))


def saturated_devices(cells, top="kutvane", high_drive=0):
    """Every MOS below top that must be saturated: (path, vector, nets), dummies, start-up and
    switched devices left out."""
    found = []

    def walk(cell, path):
        if cell not in cells:
            raise measure.MeasureError(f"no subcircuit {cell} in the netlist")
        for instance, nets, child in cells[cell]:
            name = f"{path}.{instance}" if path else instance
            if child in MOS:
                drain, gate, source = nets[:3]
                if drain == source or on_start_gate(nets[:3]) or switched((drain, gate, source), high_drive):
                    continue
                found.append((name, f"@n.xdut.{name}.{MOS[child]}[vsat]", (drain, gate, source)))
            elif child in cells or child.startswith("kutvane"):
                walk(child, name)

    walk(top, "")
    if not found:
        raise measure.MeasureError("no saturated device found below kutvane")
    return found


def core_net(cells, name):
    """A net of the core as ngspice names it: stage nets are flattened by extraction (x1/n is x1_n)."""
    stage, _, net = name.rpartition(".")
    flat = f"{stage}_{net}" if stage else net
    for _, nets, _ in cells["kutvane_core"]:
        if flat in nets:
            return f"v(xdut.xcore.{flat})"
    return f"v(xdut.xcore.{name})"


def deck(header, netlist, devices, cells, high_drive=0):
    probes = {"v1": core_net(cells, "v1"), "fold": core_net(cells, "xstage1.fold")}
    lines = ["Kutvane operating point from power-up", f".include {header}", f".include {netlist}",
             f".include {TOP}", circuit(high_drive), ".control"]
    lines.append("save v(load) v(ref) " + " ".join(probes.values()) + " " + " ".join(v for _, v, _ in devices))
    lines.append("tran 200n 120u 100u")
    lines += [f"let {name} = {vector}" for name, vector in probes.items()]
    lines += [f"let sat_{index} = {vector}" for index, (_, vector, _) in enumerate(devices)]
    lines += ["set wr_singlescale", "set wr_vecnames"]
    lines.append("wrdata op.dat v(load) v(ref) " + " ".join(probes) + " "
                 + " ".join(f"sat_{index}" for index in range(len(devices))))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, header, netlist, devices, cells, high_drive=0):
    """Runs the op deck in folder. Returns its figures and the weakest device with its nets."""
    (Path(folder) / "op.sp").write_text(deck(header, netlist, devices, cells, high_drive))
    measure.ngspice(folder, "op.sp")
    figures, weakest = measure.op_figures(folder)
    name, _, (drain, gate, source) = devices[int(weakest)]
    return figures, f"{name} (drain {drain}, gate {gate}, source {source})"


def signoff_paths(environ=os.environ):
    """The header, the netlist and the run folder that signoff gives a command bench."""
    try:
        return environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], Path(environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise measure.MeasureError(f"{missing} is not set") from None


def main():
    try:
        header, netlist, folder = signoff_paths()
        high_drive = drive_setting()
        cells = subcircuits(Path(netlist).read_text() + TOP.read_text())
        devices = saturated_devices(cells, high_drive=high_drive)
        figures, weakest = simulate(folder, header, netlist, devices, cells, high_drive)
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"op.py: {error}", file=sys.stderr)
        return 1
    print(f"weakest device: {weakest}", file=sys.stderr)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
