"""Tables of the design note from the note bench's runs at the five corners, in each drive setting."""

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

# markers of each drive setting's tables in the document (high_drive 0 and 1)
MARKERS = {
    0: (".. note_table begin", ".. note_table end"),
    1: (".. note_table high_drive begin", ".. note_table high_drive end"),
}
COLUMNS = (
    ("ugf_khz", "UGF, kHz", "{:.0f}"),
    ("pm_deg", "PM, deg", "{:.1f}"),
    ("gm_db", "GM, dB", "{:.1f}"),
    ("inner_ugf_mhz", "inner UGF, MHz", "{:.2f}"),
    ("inner_pm_deg", "inner PM, deg", "{:.1f}"),
    ("inner_gm_db", "inner GM, dB", "{:.1f}"),
)


def read_corner(folder):
    folder = Path(folder)
    path = folder / "note.csv"
    if not path.is_file():
        raise note.NoteError(f"{path}: no note run in {folder.name}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise note.NoteError(f"{path}: empty")
    data, point, v1 = note.load_operating_point(folder / "note_op.json")
    cases = {}
    for row in rows:
        cases.setdefault(row["case"], {})[row["figure"]] = row
    return data, point, v1, cases


def read_runs(runs):
    """Each run folder of the note bench by drive setting and corner; every setting found needs all five."""
    found = {}
    for run in runs:
        top = Path(run) / "spec" / "note"
        if not top.is_dir():
            raise note.NoteError(f"{top}: no note runs")
        for folder in sorted(path for path in top.iterdir() if path.is_dir()):
            data = read_corner(folder)[0]
            key = (data.get("high_drive", 0), data.get("corner", ""))
            if key in found:
                raise note.NoteError(f"{folder} and {found[key]} are both corner {key[1]} of drive setting {key[0]}")
            found[key] = folder
    settings = {}
    for high_drive in sorted({key[0] for key in found}):
        missing = [corner for corner in CORNERS if (high_drive, corner) not in found]
        if missing:
            raise note.NoteError(f"drive setting {high_drive}: no note run at " + ", ".join(missing))
        settings[high_drive] = [found[high_drive, corner] for corner in CORNERS]
    if not settings:
        raise note.NoteError("no note run in " + ", ".join(str(run) for run in runs))
    return settings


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


def tables(folders):
    hz = 1 / (2 * math.pi)
    operating, compared = [], []
    for corner, folder in zip(CORNERS, folders):
        data, point, v1, cases = read_corner(folder)
        paper = note.paper(point)
        first = next(iter(cases))
        ugf = float(cases[first]["ugf_khz"]["ac"])
        ac = note.load_ac(Path(folder) / "note_ac.json")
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
    parser.add_argument("run", nargs="+", help="--out folder of a note bench's run, one for each drive setting")
    parser.add_argument("--rst", help="document whose lines between each setting's note_table markers are replaced")
    args = parser.parse_args(argv)
    try:
        settings = {high_drive: tables(folders) for high_drive, folders in read_runs(args.run).items()}
        if not args.rst:
            for high_drive, lines in settings.items():
                print(f"high_drive = {high_drive}\n\n" + "\n".join(lines) + "\n")
            return 0

        # a setting with no run here keeps the tables that the document has
        path = Path(args.rst)
        text = path.read_text().splitlines()
        for high_drive, lines in settings.items():
            begin, end = MARKERS[high_drive]
            if begin not in text or end not in text:
                raise note.NoteError(f"{path}: no '{begin}' and '{end}' lines")
            start, stop = text.index(begin), text.index(end)
            text = text[:start + 1] + [""] + lines + [""] + text[stop:]
        path.write_text("\n".join(text) + "\n")
    except (note.NoteError, OSError, KeyError, ValueError) as error:
        print(f"note_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
