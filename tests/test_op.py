import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import op  # noqa: E402
from test_measure import write_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_schematic_devices_found_through_the_hierarchy():
    # the case's injector has its gate on start; the bias names that net start_gate
    cells = op.subcircuits((CASES / "op_schematic.spice").read_text())
    names = [name for name, _, _ in op.saturated_devices(cells)]
    assert names == ["xbias.xmref", "xcore.xstage1.xm5a", "xcore.xstage1.xm4a", "xcore.xm14"]
    devices = {name: (vector, nets) for name, vector, nets in op.saturated_devices(cells)}
    assert devices["xcore.xstage1.xm4a"] == ("@n.xdut.xcore.xstage1.xm4a.nsg13_lv_pmos[vsat]", ("v1", "vbpc", "fold_a"))
    assert devices["xcore.xstage1.xm5a"][1] == ("v1", "vbnc", "cbuf")
    assert op.core_net(cells, "xstage1.fold") == "v(xdut.xcore.xstage1.fold)"


def test_extracted_devices_found_and_dummies_left_out():
    cells = op.subcircuits((CASES / "op_extracted.spice").read_text())
    devices = op.saturated_devices(cells)
    assert [name for name, _, _ in devices] == ["xbias.xmref", "xcore.x0", "xcore.x1", "xcore.x2"]
    assert devices[1][2] == ("v1", "vbnc", "cbuf")
    assert op.core_net(cells, "xstage1.fold") == "v(xdut.xcore.xstage1_fold)"
    assert op.core_net(cells, "v1") == "v(xdut.xcore.v1)"


@pytest.mark.parametrize("case, names", [
    ("startup_bias_schematic.spice",
     ["xmref", "xmwide", "xmmirror", "xmpdiode", "xmpcrep", "xmpcsink", "xmncsource", "xmncrep"]),
    # renumbered fingers, some turned round; X6 and X10 are dummies, X14 to X16 the start-up
    ("startup_bias_extracted.spice", ["x1", "x2", "x3", "x4", "x5", "x7", "x8", "x9", "x11", "x12", "x13"]),
])
def test_start_up_devices_left_out_by_their_net(case, names):
    cells = op.subcircuits((CASES / case).read_text())
    devices = op.saturated_devices(cells, "kutvane_bias")
    assert [name for name, _, _ in devices] == names
    assert all(op.START_GATE not in nets for _, _, nets in devices)


def test_missing_cell_fails():
    cells = op.subcircuits((CASES / "op_schematic.spice").read_text().replace(".subckt kutvane_bias", ".subckt kutvane_bias_old"))
    with pytest.raises(measure.MeasureError):
        op.saturated_devices(cells)


def op_table(path, margins):
    time = np.linspace(0, 10e-6, 11)
    columns = {"time": time, "v(load)": np.full(11, 0.6002), "v(ref)": np.full(11, 0.6),
               "v1": np.full(11, 0.48), "fold": np.full(11, 0.85)}
    columns.update({f"sat_{index}": np.full(11, value) for index, value in enumerate(margins)})
    write_table(path / "op.dat", columns)


@pytest.mark.parametrize("margins, weakest", [([0.08, 0.03, 0.12], "1"), ([0.12, 0.08, -0.02], "2")])
def test_op_figures_pick_the_weakest_device(tmp_path, margins, weakest):
    op_table(tmp_path, margins)
    figures, index = measure.op_figures(tmp_path)
    assert index == weakest
    assert figures["sat_min_mv"] == pytest.approx(min(margins) * 1e3)
    assert figures["error_mv"] == pytest.approx(0.2)
    assert figures["v1_v"] == pytest.approx(0.48)


def test_op_figures_fail_without_devices_or_table(tmp_path):
    op_table(tmp_path, [])
    with pytest.raises(measure.MeasureError):
        measure.op_figures(tmp_path)
    with pytest.raises(measure.MeasureError):
        measure.op_figures(tmp_path / "absent")


@pytest.mark.parametrize("top, base, high", [
    ("kutvane_core", ["xstage3.xm13"], ["xstage3.xm13", "xstage3.xm13x", "xstage3.xm14x"]),
    ("kutvane_extracted", ["x0"], ["x0", "x1", "x2"]),
])
def test_switches_left_out_and_the_off_pair_only_in_the_base_setting(top, base, high):
    cells = op.subcircuits((CASES / "op_drive_setting.spice").read_text())
    assert [name for name, _, _ in op.saturated_devices(cells, top, high_drive=0)] == base
    assert [name for name, _, _ in op.saturated_devices(cells, top, high_drive=1)] == high


def test_op_deck_drives_the_pin_and_loads_each_setting():
    base, high = op.circuit(0), op.circuit(1)
    assert "{0*vdd}" in base and "Cload load 0 500p" in base and "Rwire out load 100" in base
    assert "{1*vdd}" in high and "Cload load 0 2n" in high and "Rwire out load 25" in high


@pytest.mark.parametrize("text", ["2", "on", "-1"])
def test_drive_setting_other_than_0_or_1_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_HIGH_DRIVE", text)
    with pytest.raises(measure.MeasureError):
        op.drive_setting()


def test_drive_setting_from_signoff_and_its_default(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HIGH_DRIVE", raising=False)
    assert op.drive_setting() == 0
    monkeypatch.setenv("SIGNOFF_HIGH_DRIVE", "1.0")
    assert op.drive_setting() == 1
