"""Tie reach and wide-line space of the drawn macro (bias, core and the wires that join them), measured by the
project's own script on GDS files built here: the core, the bias, and the top cell kutvane placed from them."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("lu_b_max_um", "wide_space_margin_um")
LINE = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")


def run(command, what):
    try:
        done = subprocess.run([str(word) for word in command], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise RuntimeError(f"{what}: {error}") from None
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{what} exited with {done.returncode}")
    return done.stdout


def figures(text):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match[1] not in FIGURES:
            raise RuntimeError(f"unparsed line from rules.py: {line!r}")
        found[match[1]] = match[2]
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RuntimeError(f"rules.py printed no {', '.join(missing)}")
    return found


def main():
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"rules.py: {missing} is not set", file=sys.stderr)
        return 1
    core, bias, macro = (folder / f"{name}.gds" for name in ("kutvane_core", "kutvane_bias", "kutvane"))
    try:
        run([python, ROOT / "layout" / "kutvane_core.py", core], "layout/kutvane_core.py")
        run([python, ROOT / "layout" / "kutvane_bias.py", bias], "layout/kutvane_bias.py")
        run([python, ROOT / "layout" / "kutvane.py", core, bias, macro], "layout/kutvane.py")
        found = figures(run([python, ROOT / "layout" / "rules.py", macro], "layout/rules.py"))
    except RuntimeError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
