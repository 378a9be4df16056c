"""Saturation margin and DC gain at every crossing of process, passives, supply and temperature.

signoff runs this bench once, on the typical header. The bench writes one header for each of the
forty points by swapping the kit's library sections and setting the supply and temperature, then
runs the op bench's circuit at both ends of the settling step and the ac bench's circuit there.
"""

import itertools
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure
import op

ROOT = Path(__file__).resolve().parent.parent
AC_DECK = ROOT / "benches" / "ac.sp"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("wcs", "bcs")
SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-20, 105)
REFERENCES = (0.55, 0.65)

# Library sections that a point swaps: file name in the header's .lib line, section prefix, and
# which of the point's corners it takes.
SECTIONS = (
    ("cornerMOSlv.lib", "mos", "process"),
    ("cornerMOShv.lib", "mos", "process"),
    ("cornerRES.lib", "res", "passive"),
    ("cornerCAP.lib", "cap", "passive"),
)


class HeaderError(Exception):
    pass


# HEADER
def swap_header(text, process, passive, vdd, temp, params=None):
    """The header with the point's library sections, supply and temperature, and any extra .params."""
    corners = {"process": process, "passive": passive}
    for library, prefix, key in SECTIONS:
        pattern = re.compile(rf"^(\.lib\s+\S*{re.escape(library)}\s+){prefix}_(tt|ss|ff|sf|fs|typ|wcs|bcs)[ \t]*$",
                             re.I | re.M)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{prefix}_{corners[key]}", text)
        if count != 1:
            raise HeaderError(f"header has {count} plain .lib lines of {library}, expected one")
    text, count = re.subn(r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp}", text, flags=re.I | re.M)
    if count != 1:
        raise HeaderError(f"header has {count} .temp lines, expected one")
    text, count = re.subn(r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd}", text, flags=re.I | re.M)
    if count != 1:
        raise HeaderError(f"header has {count} .param vdd lines, expected one")
    if not text.endswith("\n"):
        text += "\n"
    for name, value in (params or {}).items():
        text += f".param {name}={value}\n"
    return text


def points():
    return list(itertools.product(PROCESSES, PASSIVES, SUPPLIES, TEMPERATURES))


def label(point):
    process, passive, vdd, temp = point
    return f"{process}_{passive}_{vdd:g}V_{temp:g}C"


# DECKS
def ac_body():
    """The ac bench's circuit and analyses, without its title, includes and end."""
    lines = AC_DECK.read_text().splitlines()[1:]
    return "\n".join(line for line in lines
                     if not line.lower().startswith((".include", ".end ")) and line.strip().lower() != ".end")


def run_op(folder, header, netlist, devices, cells, high_drive):
    figures, weakest = op.simulate(folder, header, netlist, devices, cells, high_drive)
    return figures["sat_min_mv"], weakest, figures["error_mv"]


def run_ac(folder, header, netlist, body, high_drive):
    # The deck's own .param defaults follow the header, so the setting is stated after the body.
    load, wire = op.LOADS[high_drive]
    setting = f".param high_drive={high_drive} cload={load} rwire={wire}"
    deck = ["Kutvane open loop at a crossing", f".include {header}", f".include {netlist}", body, setting, ".end"]
    (folder / "ac.sp").write_text("\n".join(deck) + "\n")
    measure.ngspice(folder, "ac.sp")
    return measure.bench_ac(folder)["gain_db"]


def job(folder, header_text, netlist, devices, cells, body, point, kind, high_drive):
    """One simulation at one point: ('op', vref) or ('ac', None)."""
    what, vref = kind
    folder = folder / label(point) / (f"op_{vref:g}" if what == "op" else "ac")
    folder.mkdir(parents=True, exist_ok=True)
    params = {"vref": vref} if what == "op" else {}
    header = folder / "header.spice"
    header.write_text(swap_header(header_text, *point, params))
    if what == "op":
        return run_op(folder, header, netlist, devices, cells, high_drive)
    return run_ac(folder, header, netlist, body, high_drive)


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"crossings.py: {missing} is not set", file=sys.stderr)
        return 1
    try:
        high_drive = op.drive_setting()
        header_text = header.read_text()
        cells = op.subcircuits(netlist.read_text() + op.TOP.read_text())
        devices = op.saturated_devices(cells, high_drive=high_drive)
        body = ac_body()
        swap_header(header_text, "tt", "typ", 1.2, 27)
    except (measure.MeasureError, HeaderError, OSError) as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1

    kinds = [("op", vref) for vref in REFERENCES] + [("ac", None)]
    jobs = [(point, kind) for point in points() for kind in kinds]
    workers = min(8, os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job, folder, header_text, netlist, devices, cells, body, point, kind, high_drive)
                   for point, kind in jobs]
    failed = 0
    saturation, gain = [], []
    for (point, (what, vref)), future in zip(jobs, futures):
        try:
            result = future.result()
        except (measure.MeasureError, HeaderError, OSError, ValueError, KeyError) as error:
            print(f"crossings.py: {label(point)} {what}: {error}", file=sys.stderr)
            failed += 1
            continue
        if what == "op":
            margin, device, error_mv = result
            saturation.append((margin, label(point), vref, device))
            print(f"{label(point)} vref={vref:g}: smallest {margin:.2f} mV on {device}, "
                  f"output error {error_mv:.3f} mV", file=sys.stderr)
        else:
            gain.append((result, label(point)))
            print(f"{label(point)}: DC gain {result:.2f} dB", file=sys.stderr)
    if failed:
        print(f"crossings.py: {failed} of {len(jobs)} simulations failed", file=sys.stderr)
        return 1

    margin, where, vref, device = min(saturation)
    print(f"smallest saturation margin: {margin:.2f} mV on {device} at {where}, vref {vref:g} V", file=sys.stderr)
    lowest, where_gain = min(gain)
    load, wire = op.LOADS[high_drive]
    print(f"lowest DC gain: {lowest:.2f} dB at {where_gain}, {load}F through {wire} Ohm, high_drive {high_drive}",
          file=sys.stderr)
    print(f"sat_min_mv = {margin:.6g}")
    print(f"gain_db = {lowest:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
