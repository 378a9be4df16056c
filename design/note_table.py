"""Tables of the design note from the note bench's runs at the five corners."""

import argparse
import csv
import math
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import note  # noqa: E402
import smallsignal as ss  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BEGIN = ".. note_table begin"
END = ".. note_table end"
COLUMNS = (
    ("ugf_khz", "UGF, kHz", "{:.0f}"),
    ("pm_deg", "PM, deg", "{:.1f}"),
    ("gm_db", "GM, dB", "{:.1f}"),
    ("inner_ugf_mhz", "inner UGF, MHz", "{:.2f}"),
    ("inner_pm_deg", "inner PM, deg", "{:.1f}"),
    ("inner_gm_db", "inner GM, dB", "{:.1f}"),
)


def read_corner(run, corner):
    folder = Path(run) / "spec" / "note" / corner
    path = folder / "note.csv"
    if not path.is_file():
        raise note.NoteError(f"{path}: no note run at {corner}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise note.NoteError(f"{path}: empty")
    data, point, v1 = note.load_operating_point(folder / "note_op.json")
    cases = {}
    for row in rows:
        cases.setdefault(row["case"], {})[row["figure"]] = row
    return data, point, v1, cases


def cell(row, style):
    model, measured = float(row["model"]), float(row["ac"])
    if row["compare"] == "":
        return f"{style.format(model)} / {style.format(measured)} (n.c.)"
    value = float(row["compare"])
    compared = f"{value:.3f}" if row["kind"] == "ratio" else f"{value:+.1f}"
    return f"{style.format(model)} / {style.format(measured)} ({compared})"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {value}".rstrip() for value in row[1:]]
    return lines


def tables(run):
    hz = 1 / (2 * math.pi)
    operating, compared = [], []
    for corner in CORNERS:
        data, point, v1, cases = read_corner(run, corner)
        paper = note.paper(point)
        first = next(iter(cases))
        ugf = float(cases[first]["ugf_khz"]["ac"])
        ac = note.load_ac(Path(run) / "spec" / "note" / corner / "note_ac.json")
        unstable = sum(note.rhp(ss.poles(replace(point, cload=case["cload"], rwire=case["rwire"]), "closed"))
                       for case in ac.values())
        operating.append([corner, f"{v1:.3f}", f"{point.gm1 * 1e6:.0f}", f"{point.gmb / point.gm1:.2f}",
                          f"{point.cm * 1e12:.1f}", f"{point.gm1 / point.cm * hz / 1e3:.0f}",
                          f"{paper['gbw'] * hz / 1e3:.0f}", f"{paper['gbw'] * hz / 1e3 / ugf:.2f}",
                          f"{paper['bound'] / paper['gbw']:.0f}", str(unstable)])
        for label, figures in cases.items():
            load, _, wire = label.partition("_r")
            compared.append([corner if label == first else "", f"{load}, {wire} Ohm"]
                            + [cell(figures[key], style) for key, _, style in COLUMNS])
    first_table = list_table(
        ["corner", "v1, V", "gm1, uA/V", "gmb / gm1", "Cm, pF", "gm1 / 2 pi Cm, kHz", "eq. (2), kHz",
         "eq. (2) / .ac UGF", "eq. (9) margin", "RHP poles"],
        operating, (8, 6, 7, 7, 6, 9, 8, 9, 8, 6))
    second_table = list_table(["corner", "load, wire"] + [title for _, title, _ in COLUMNS],
                              compared, (7, 9, 14, 14, 14, 14, 14, 14))
    return first_table + [""] + second_table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="--out folder of the note bench's run")
    parser.add_argument("--rst", help="document whose lines between the note_table markers are replaced")
    args = parser.parse_args(argv)
    try:
        lines = tables(args.run)
        if not args.rst:
            print("\n".join(lines))
            return 0
        path = Path(args.rst)
        text = path.read_text().splitlines()
        if BEGIN not in text or END not in text:
            raise note.NoteError(f"{path}: no '{BEGIN}' and '{END}' lines")
        start, stop = text.index(BEGIN), text.index(END)
        path.write_text("\n".join(text[:start + 1] + [""] + lines + [""] + text[stop:]) + "\n")
    except (note.NoteError, OSError, KeyError, ValueError) as error:
        print(f"note_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
