"""Start-up from a supply ramp, of the whole buffer or (argument bias) of the bias with the core's
schematic as its load; the probed devices are found in kutvane_bias by their nets."""

import os
import sys
from pathlib import Path

import measure
import op

ROOT = op.ROOT
CORE = [ROOT / "spice" / name for name in
        ("kutvane_core.spice", "kutvane_stage1.spice", "kutvane_stage2.spice", "kutvane_stage3.spice")]
MODES = ("buffer", "bias")

# PROBES
# The bias branch is the diode of the beta multiplier, drain and gate on bn_raw, source on vss. The
# start-up injector has its gate on start_gate and pours into bn_raw from bp_raw.
PROBES = {
    "branch": ("bias branch", lambda drain, gate, source: gate == "bn_raw" and {drain, source} == {"bn_raw", "vss"}),
    "startup": ("start-up injector",
                lambda drain, gate, source: gate == "start_gate" and {drain, source} == {"bp_raw", "bn_raw"}),
}

DECK = """\
Kutvane start-up from a supply ramp
.include HEADER
.include NETLIST
CORE
.include TOP
CIRCUIT
.tran 200n STOP
.save v(load) v(ref) i(vdd) STARTUP BRANCH
.control
run
let startup = STARTUP
let branch = BRANCH
set wr_singlescale
set wr_vecnames
wrdata tran.dat v(load) v(ref) i(vdd) startup branch
.endc
.end
"""


def bias_instance(cells):
    """The path of the bias in the bench: xdut, then the one kutvane_bias instance of kutvane."""
    found = [instance for instance, _, cell in cells.get("kutvane", []) if cell == "kutvane_bias"]
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} instances of kutvane_bias in kutvane, not one")
    return f"xdut.{found[0]}"


def probe(cells, name):
    """The current vector of the one MOS in kutvane_bias whose nets make it the named probe."""
    what, matches = PROBES[name]
    if "kutvane_bias" not in cells:
        raise measure.MeasureError("no subcircuit kutvane_bias in the netlist")
    found = [(instance, cell) for instance, nets, cell in cells["kutvane_bias"]
             if cell in op.MOS and len(nets) >= 3 and matches(*nets[:3])]
    if len(found) != 1:
        names = ", ".join(instance for instance, _ in found) or "none"
        raise measure.MeasureError(f"{len(found)} devices in kutvane_bias match the {what}, not one ({names})")
    instance, cell = found[0]
    return f"@n.{bias_instance(cells)}.{instance}.{op.MOS[cell]}[ids]"


def settings(environ=os.environ):
    """Ramp, drive setting, load and wire that signoff asks for; the setting's largest load and wire
    where the row names none."""
    if "SIGNOFF_RAMP" not in environ:
        raise measure.MeasureError("SIGNOFF_RAMP is not set")
    high_drive = op.drive_setting(environ)
    load, wire = op.LOADS[high_drive]
    values = {"ramp": environ["SIGNOFF_RAMP"], "cload": environ.get("SIGNOFF_CLOAD", load),
              "rwire": environ.get("SIGNOFF_RWIRE", str(wire))}
    for name, text in values.items():
        if measure.spice_number(text) <= 0:
            raise measure.MeasureError(f"SIGNOFF_{name.upper()} is {text!r}, not above 0")
    return dict(values, high_drive=high_drive)


def deck(header, netlist, cells, setting, mode="buffer"):
    """The start-up deck; in bias mode it loads the bias with the core's schematic."""
    if mode == "bias" and "kutvane_core" in cells:
        raise measure.MeasureError("the netlist holds kutvane_core; bias mode loads the bias with the core's schematic")
    if mode == "buffer" and "kutvane_core" not in cells:
        raise measure.MeasureError("no subcircuit kutvane_core in the netlist; a bias alone takes bias mode")
    stop = measure.spice_number(setting["ramp"]) + 150e-6
    circuit = op.circuit(setting["high_drive"], load=setting["cload"], wire=setting["rwire"],
                         ramp=setting["ramp"], vref="0.6", reltol="1e-5")
    core = "\n".join(f".include {path}" for path in CORE) if mode == "bias" else "* the core is in the netlist"
    values = {
        "HEADER": str(header), "NETLIST": str(netlist), "CORE": core, "TOP": str(op.TOP),
        "CIRCUIT": circuit.rstrip("\n"), "STOP": f"{stop:.9g}",
        "STARTUP": probe(cells, "startup"), "BRANCH": probe(cells, "branch"),
    }
    return op.fill(DECK, values)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and argv[0] not in MODES):
        print("usage: startup.py [buffer|bias]", file=sys.stderr)
        return 2
    mode = argv[0] if argv else "buffer"
    try:
        header, netlist, folder = op.signoff_paths()
        cells = op.subcircuits(Path(netlist).read_text() + op.TOP.read_text())
        (folder / "startup.sp").write_text(deck(header, netlist, cells, settings(), mode))
        measure.ngspice(folder, "startup.sp")
        figures = measure.bench_startup(folder, bias_only=mode == "bias")
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"startup.py: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
