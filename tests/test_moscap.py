import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "moscap.sp"

STUBS = (Path(__file__).resolve().parent / "cases" / "moscap_stubs.spice").read_text()

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def run_deck(tmp_path, nmos_density="10f"):
    text = DECK.read_text().replace(".include spice/kutvane_bias.spice", STUBS.replace("NMOS_DENSITY", nmos_density))
    (tmp_path / "moscap.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "moscap.sp"], cwd=tmp_path, capture_output=True, text=True)
    return run, {name: float(value) for name, value in FIGURE.findall(run.stdout)}


def test_figures_of_ideal_devices(tmp_path):
    run, figures = run_deck(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    expected = {
        "vbn_v": 0.3, "vbn_density": 10, "vbn_leak": 2, "vbn_area": 1500, "vbn_shift": 1.2,
        "vbp_v": 0.45, "vbp_density": 8, "vbp_leak": 3, "vbp_area": 1875, "vbp_shift": 2.25,
        "vbpc_v": 0.7, "vbpc_leak": 3, "vbnc_v": 0.55, "vbnc_leak": 2,
        "filter_kohm": 400, "mim_density": 1.5, "mim_area": 10000,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-3), name


def test_core_gates_counted_on_their_lines(tmp_path):
    _, figures = run_deck(tmp_path)
    # vbn: XM2, 24 um2; vbp: XM3A, XM3B and XM9, 1634 um2; vbpc: XM4A and XM4B, 125 um2;
    # vbnc: XM5A and XM5B, 44.325 um2; all through 400 kOhm, in mV
    assert figures["vbn_core_shift"] == pytest.approx(24 * 2e-12 * 400e3 * 1e3, rel=1e-3)
    assert figures["vbp_core_shift"] == pytest.approx(1634 * 3e-12 * 400e3 * 1e3, rel=1e-3)
    assert figures["vbpc_core_shift"] == pytest.approx(125 * 3e-12 * 400e3 * 1e3, rel=1e-3)
    assert figures["vbnc_core_shift"] == pytest.approx(44.325 * 2e-12 * 400e3 * 1e3, rel=1e-3)


def test_capacitor_without_capacitance_gives_no_area(tmp_path):
    run, figures = run_deck(tmp_path, nmos_density="0")
    assert run.returncode != 0 or not {"vbn_area", "vbnc_area"} & figures.keys()
