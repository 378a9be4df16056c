import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kutvane_core import (  # noqa: E402
    BLOCK_SPACE, PSD, RAIL, SEGMENT, SPINE, Band, Core, Row, Trunks, nm, serpentine, um)
from kutvane_core import main as draw_cell  # noqa: E402

# DEVICES
# As in the core's script: w and l in um (w over all fingers), ng, then drain gate source for MOS, the two ends
# for rppd, top plate then bottom plate for cap_cmim (ng counts the plates). Keep in step with the schematic.
DEVICES = [
    ("XMREF", "nmos", 4, 1, 1, "bn_raw bn_raw vss"),
    ("XMWIDE", "nmos", 16, 1, 4, "bp_raw bn_raw degen"),
    ("XMPCSINK", "nmos", 4, 1, 1, "bpc_raw bn_raw vss"),
    ("XMSENSE", "nmos", 1, 1, 1, "start_gate bn_raw vss"),
    ("XMSTART", "nmos", 0.5, 4, 1, "bp_raw start_gate bn_raw"),
    ("XMNCREP", "nmos", 1.8, 0.18, 1, "bnc_raw bnc_raw ncbias"),
    ("XMMIRROR", "pmos", 13.8, 2, 2, "bn_raw bp_raw vdd"),
    ("XMPDIODE", "pmos", 13.8, 2, 2, "bp_raw bp_raw vdd"),
    ("XMNCSOURCE", "pmos", 13.8, 2, 2, "bnc_raw bp_raw vdd"),
    ("XMPCREP", "pmos", 16, 0.13, 2, "bpc_raw bpc_raw shift"),
    ("XMPULL", "pmos", 0.15, 30, 1, "start_gate en_off vdd"),
    ("XMOFFP", "pmos", 1, 0.13, 1, "bp_raw en_on vdd"),
    ("XMOFFN", "nmos", 1, 0.13, 1, "bn_raw en_off vss"),
    ("XMOFFS", "nmos", 0.5, 0.13, 1, "start_gate en_off vss"),
    ("XMENP1", "pmos", 2, 0.13, 1, "en_off en vdd"),
    ("XMENN1", "nmos", 1, 0.13, 1, "en_off en vss"),
    ("XMENP2", "pmos", 2, 0.13, 1, "en_on en_off vdd"),
    ("XMENN2", "nmos", 1, 0.13, 1, "en_on en_off vss"),
    ("XRDEGEN", "rppd", 1, 54.85, 1, "degen vss"),
    ("XRSHIFT", "rppd", 1, 185, 1, "vdd shift"),
    ("XRNCBIAS", "rppd", 1, 77, 1, "ncbias vss"),
    ("XRFILTERN", "rppd", 1, 1540, 1, "bn_raw vbn"),
    ("XRFILTERP", "rppd", 1, 1540, 1, "bp_raw vbp"),
    ("XRFILTERPC", "rppd", 1, 1540, 1, "bpc_raw vbpc"),
    ("XRFILTERNC", "rppd", 1, 1540, 1, "bnc_raw vbnc"),
    ("XCFILTERN", "cmim", 70.7, 70.7, 2, "vbn vss"),
    ("XCFILTERNC", "cmim", 70.7, 70.7, 2, "vbnc vss"),
    ("XCFILTERPC", "cmim", 70.7, 70.7, 2, "vbpc vdd"),
    ("XCFILTERP", "cmim", 70.7, 70.7, 2, "vbp vdd"),
]
SIZE = {name: (kind, w, l, ng, nets.split()) for name, kind, w, l, ng, nets in DEVICES}
LINES = ("vbn", "vbp", "vbpc", "vbnc")

# FLOOR PLAN
# Supply spines on the left edge, transistors and resistors beside them, the filter plates on the right.
# The four lines and en leave on Metal4 at the left edge, where the core's trunks meet them in the macro.
VDD_SPINE = (0.0, SPINE)
VSS_SPINE = (SPINE + 1.0, 2 * SPINE + 1.0)
LEFT = VSS_SPINE[1] + 3.0  # first tie column of the bands
FILTER_SEGMENT = 96.25  # sixteen pieces of a 1540 um filter resistor
PLATE_GAP, PLATE_SPACE = 2.0, 0.6
SHEET_GAP = 3.0  # between the vss and vdd bottom-plate sheets, clear of Metal5's wide-line spacing


def rows(core):
    """The rows of transistors, by band."""
    # xmref between two xmwide fingers on each side, the two dummies outside: the centroid of either device
    # is the middle finger.
    multiplier = ["dummy:XMWIDE", "XMWIDE", "XMWIDE", "XMREF", "XMWIDE", "XMWIDE", "dummy:XMWIDE"]
    # The three PMOS units as A B C C B A, so each has its centroid in the middle.
    units = ["dummy:XMMIRROR", "XMMIRROR", "XMPDIODE", "XMNCSOURCE", "XMNCSOURCE", "XMPDIODE", "XMMIRROR",
             "dummy:XMMIRROR"]

    # The clamps and the en buffer go last in each band, into the room left of the filter plates, so the
    # cell keeps its size.
    return {
        "nmos": [
            Row(core, "nmos", multiplier, ["bp_raw", "bn_raw"], ["vss", "degen", "g:bn_raw"]),
            Row(core, "nmos", ["XMPCSINK", "XMSENSE"], ["bpc_raw", "start_gate"], ["vss", "g:bn_raw"]),
            Row(core, "nmos", ["XMSTART"], ["bp_raw"], ["bn_raw", "g:start_gate"], margin=1.5),
            Row(core, "nmos", ["XMNCREP"], ["bnc_raw"], ["ncbias", "g:bnc_raw"], margin=1.5),
            Row(core, "nmos", ["XMOFFN", "XMOFFS"], ["bn_raw", "start_gate"], ["vss", "g:en_off"], margin=1.5),
            Row(core, "nmos", ["XMENN1", "XMENN2"], ["en_off", "en_on"], ["vss", "g:en", "g:en_off"], margin=1.5),
        ],
        "pmos": [
            Row(core, "pmos", units, ["bn_raw", "bp_raw"], ["vdd", "bnc_raw", "g:bp_raw"]),
            Row(core, "pmos", ["XMPCREP*"], ["bpc_raw"], ["shift", "g:bpc_raw"], margin=1.5),
            Row(core, "pmos", ["XMPULL"], ["start_gate"], ["vdd", "g:en_off"], margin=1.5),
            Row(core, "pmos", ["XMOFFP"], ["bp_raw"], ["vdd", "g:en_on"], margin=1.5),
            Row(core, "pmos", ["XMENP1", "XMENP2"], ["en_off", "en_on"], ["vdd", "g:en", "g:en_off"], margin=1.5),
        ],
    }


def band(core, kind, band_rows, y0, x0=LEFT):
    """The rows of one kind side by side from x0 inside a ring of taps; each rail reaches its spine."""
    x, placed = x0, []
    for row in band_rows:
        placed.append((x, row))
        x += row.width + BLOCK_SPACE
    drawn = Band(core, kind, placed)
    right = x - BLOCK_SPACE
    wires, rails = drawn.draw(x0 - 2.0, right + 2.0, y0)

    # RING
    # Tap columns close the rails at both ends, clear of the rails' diffusion, and join them on Metal1.
    tap = "ntap1" if kind == "pmos" else "ptap1"
    supply = "vdd" if kind == "pmos" else "vss"
    low, high = y0 + 1.0 + 0.3, drawn.top - 0.3
    for x in (x0 - 2.0, right + 1.0):
        core.pcell(tap, {"w": "1u", "l": f"{high - low:.6g}u"}, x, low)
        core.metal("M1", x, y0 + 0.5, x + 1.0, drawn.top + 0.5, supply)
        if kind == "nmos":
            core.box(PSD, x - 0.3, y0 + 0.5, x + 1.3, drawn.top + 0.5)  # one implant with the rails, no notch
    spine = VDD_SPINE if kind == "pmos" else VSS_SPINE
    for box in rails:
        y = um(box.center().y)
        core.metal("M1", spine[0], y - RAIL / 2, x0 - 2.0, y + RAIL / 2, supply)
        core.stack(sum(spine) / 2, y, "M1", "M2", supply, 2)
    return wires, drawn.top, right + 2.0


def build(layout):
    core = Core(layout, "kutvane_bias", SIZE)
    trunks = Trunks(core)

    # TRANSISTORS
    by_band = rows(core)
    found, n_top, _ = band(core, "nmos", by_band["nmos"], 4.0)
    wires = [wire for wire in found if wire[0] != "vss"]
    found, p_top, _ = band(core, "pmos", by_band["pmos"], n_top + 4.0)
    wires += [wire for wire in found if wire[0] != "vdd"]

    # FILTER RESISTORS
    # Two by two above the bands, sixteen pieces each.
    filter_y = p_top + 8.0
    width = 16 * 3.0
    places = {"XRFILTERN": (LEFT + 8.0, filter_y), "XRFILTERNC": (LEFT + width + 24.0, filter_y),
              "XRFILTERPC": (LEFT + 8.0, filter_y + FILTER_SEGMENT + 10.0),
              "XRFILTERP": (LEFT + width + 24.0, filter_y + FILTER_SEGMENT + 10.0)}
    for name, (x, y) in places.items():
        serpentine(core, trunks, name, x, y, segment=FILTER_SEGMENT)
    resistor_right = LEFT + 2 * width + 24.0 + 8.0

    # SMALL RESISTORS
    # In a row above the filter resistors.
    x, y = LEFT + 8.0, filter_y + 2 * FILTER_SEGMENT + 20.0
    for name in ("XRDEGEN", "XRNCBIAS", "XRSHIFT"):
        serpentine(core, trunks, name, x, y)
        x += 3.0 * math.ceil(SIZE[name][2] / SEGMENT) + 14.0
    small_right = x
    top = y + SEGMENT + 4.0

    # FILTER PLATES
    # One row of two plates a line: vbn and vbnc over a vss sheet at the bottom, vbpc and vbp over a vdd sheet
    # above. The top plates are joined on TopMetal2 through TopVia2, as in the core, so no TopMetal1 crosses a
    # MIM edge.
    plate = SIZE["XCFILTERN"][1]
    pitch = plate + PLATE_GAP
    plates_x = max(small_right, resistor_right) + 12.0
    sheet_width = 2 * plate + PLATE_GAP + 2 * PLATE_SPACE
    order = ["XCFILTERN", "XCFILTERNC", "XCFILTERPC", "XCFILTERP"]
    sheets, y, centres = {}, 0.0, {}
    for index, name in enumerate(order):
        line, rail = SIZE[name][4]
        if index == 2:
            y += SHEET_GAP - PLATE_GAP
        if rail not in sheets:
            sheets[rail] = [y, y]
        for column in range(2):
            px, py = plates_x + PLATE_SPACE + column * pitch, y + PLATE_SPACE
            core.pcell("cmim", {"w": f"{plate:g}u", "l": f"{plate:g}u"}, px, py)
            core.cuts("TM1", px + plate / 2, py + plate / 2, 2)
        centres[line] = py + plate / 2
        y += plate + 2 * PLATE_SPACE
        sheets[rail][1] = y
        y += PLATE_GAP
    top = max(top, y + 4.0)
    for rail, (low, high) in sheets.items():
        core.metal("M5", plates_x, low, plates_x + sheet_width, high, rail)

    # SHEETS TO SPINES
    # Metal5 is free outside the plates, so each sheet reaches its spine straight over the rest of the cell,
    # vss along the bottom edge and vdd along the top.
    bottom = -4.0
    core.metal("M5", VSS_SPINE[0], bottom, plates_x + sheet_width, bottom + 2.0, "vss")
    core.metal("M5", plates_x, bottom, plates_x + 2.0, sheets["vss"][0] + 1.0, "vss")
    core.stack(sum(VSS_SPINE) / 2, bottom + 1.0, "M2", "M5", "vss", 2)
    core.metal("M5", VDD_SPINE[0], top - 2.0, plates_x + sheet_width, top, "vdd")
    core.metal("M5", plates_x, sheets["vdd"][1] - 1.0, plates_x + 2.0, top, "vdd")
    core.stack(sum(VDD_SPINE) / 2, top - 1.0, "M2", "M5", "vdd", 2)
    core.metal("M2", *VDD_SPINE[:1], bottom, VDD_SPINE[1], top, "vdd")
    core.metal("M2", VSS_SPINE[0], bottom, VSS_SPINE[1], top, "vss")
    core.label("M2", sum(VDD_SPINE) / 2, top - 6.0, "vdd")
    core.label("M2", sum(VSS_SPINE) / 2, bottom + 4.0, "vss")

    # LANDINGS
    # Each line's top plates come down left of the plates onto the line's Metal4 trunk at the row's middle.
    landing = plates_x - 4.0
    trunk_y = {}
    for line, y in centres.items():
        core.metal("TM2", landing - 2.0, y - 2.0, plates_x + PLATE_SPACE + pitch + plate / 2 + 2.0, y + 2.0, line)
        core.stack(landing, y, "M4", "TM2", line)
        trunks.pin(line, "M4", db.Box(nm(landing), nm(y), nm(landing), nm(y)))
        trunk_y[line] = y

    # PORT PINS
    # The lines run on to the left edge for the macro.
    for line in LINES:
        trunks.pin(line, "M4", db.Box(nm(0.2), nm(trunk_y[line]), nm(0.2), nm(trunk_y[line])))

    # SIGNALS
    for net, metal, box in wires:
        trunks.pin(net, metal, box)

    # SUPPLY TRUNKS
    # The resistors' rail ends reach their spine over a trunk of their own.
    def slot(net, want):
        for value in sorted((6.0 + 1.5 * i for i in range(int(top / 1.5))), key=lambda v: abs(v - want)):
            if all(abs(value - other) >= 1.5 for other in trunk_y.values()):
                trunk_y[net] = value
                return value
        raise RuntimeError(f"no trunk place for {net}")

    pins = trunks.pins
    order = sorted((net for net in pins if net not in trunk_y),
                   key=lambda net: sum(um(box.center().y) for _, box in pins[net]) / len(pins[net]))
    for net in order:
        y = slot(net, sum(um(box.center().y) for _, box in pins[net]) / len(pins[net]))
        if net in ("vdd", "vss"):
            spine = VDD_SPINE if net == "vdd" else VSS_SPINE
            core.stack(sum(spine) / 2, y, "M2", "M4", net)
            trunks.pin(net, "M4", db.Box(nm(sum(spine) / 2), nm(y), nm(sum(spine) / 2), nm(y)))

    # EN PORT
    # en runs on to the left edge on its own trunk, as the lines do, where the macro meets it.
    trunks.pin("en", "M4", db.Box(nm(0.2), nm(trunk_y["en"]), nm(0.2), nm(trunk_y["en"])))
    trunks.route(trunk_y)

    # LABELS
    for net in LINES + ("en",):
        core.label("M4", 0.3, trunk_y[net], net)
    for net in ("en_off", "en_on"):
        x, y = trunks.trunks[net]
        core.label("M4", x + 0.2, y, net)
    return core


if __name__ == "__main__":
    sys.exit(draw_cell(sys.argv, build, "kutvane_bias.py"))
