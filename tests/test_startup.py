import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import op  # noqa: E402
import startup  # noqa: E402
from test_measure import write_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "startup_bias_schematic.spice").read_text()
EXTRACTED = (CASES / "startup_bias_extracted.spice").read_text()
CORE = ".subckt kutvane_core vdd vss inp inn out cmo vbn vbp vbpc vbnc high_drive\n.ends kutvane_core\n"


def cells_of(text):
    """The cells as startup.py reads them: the netlist, then the top that instantiates the bias."""
    return op.subcircuits(text + op.TOP.read_text())


@pytest.mark.parametrize("text, branch, injector", [
    (SCHEMATIC, "xmref", "xmstart"),
    (EXTRACTED, "x1", "x16"),  # both turned round: drain and source exchanged
])
def test_probes_found_by_their_nets(text, branch, injector):
    cells = cells_of(text)
    assert startup.probe(cells, "branch") == f"@n.xdut.xbias.{branch}.nsg13_lv_nmos[ids]"
    assert startup.probe(cells, "startup") == f"@n.xdut.xbias.{injector}.nsg13_lv_nmos[ids]"


@pytest.mark.parametrize("name, line, count", [
    ("branch", "X1 vss bn_raw bn_raw vss", 0),
    ("startup", "X16 bn_raw start_gate bp_raw vss", 0),
])
def test_no_matching_device_fails(name, line, count):
    text = "\n".join(row for row in EXTRACTED.splitlines() if not row.startswith(line))
    with pytest.raises(measure.MeasureError, match=f"^{count} devices in kutvane_bias match"):
        startup.probe(cells_of(text), name)


@pytest.mark.parametrize("name, extra", [
    ("branch", "X90 bn_raw bn_raw vss vss sg13_lv_nmos w=4u l=1u"),  # a second finger of the diode
    ("startup", "X91 bp_raw start_gate bn_raw vss sg13_lv_nmos w=0.5u l=4u"),
])
def test_two_matching_devices_fail(name, extra):
    text = EXTRACTED.replace(".ends kutvane_bias", f"{extra}\n.ends kutvane_bias")
    with pytest.raises(measure.MeasureError, match="^2 devices in kutvane_bias match"):
        startup.probe(cells_of(text), name)


def test_a_resistor_on_the_nets_is_no_branch():
    # only MOS devices count: a resistor piece from bn_raw to vss is no second branch
    text = EXTRACTED.replace(".ends kutvane_bias", "X92 bn_raw vss vss rppd l=9u w=1u b=0\n.ends kutvane_bias")
    assert startup.probe(cells_of(text), "branch") == "@n.xdut.xbias.x1.nsg13_lv_nmos[ids]"


def test_missing_bias_fails():
    with pytest.raises(measure.MeasureError):
        startup.probe(cells_of(EXTRACTED.replace("kutvane_bias", "kutvane_bias_old")), "branch")


def signoff_env(ramp="1e-05", **more):
    env = {"SIGNOFF_RAMP": ramp}
    env.update({f"SIGNOFF_{name.upper()}": value for name, value in more.items()})
    return env


def test_settings_from_signoff_and_each_setting_largest_load():
    assert startup.settings(signoff_env()) == {"ramp": "1e-05", "high_drive": 0, "cload": "500p", "rwire": "100"}
    assert startup.settings(signoff_env("0.001", high_drive="1")) == {
        "ramp": "0.001", "high_drive": 1, "cload": "2n", "rwire": "25"}
    assert startup.settings(signoff_env(high_drive="1", cload="2n", rwire="25"))["cload"] == "2n"


@pytest.mark.parametrize("env", [{}, signoff_env("0"), signoff_env(cload="big"), signoff_env(high_drive="2")])
def test_settings_without_a_ramp_or_with_a_bad_value_fail(env):
    with pytest.raises(measure.MeasureError):
        startup.settings(env)


def test_buffer_deck_probes_the_found_devices_with_the_row_values():
    cells = cells_of(EXTRACTED + CORE)
    setting = startup.settings(signoff_env(high_drive="1", cload="2n", rwire="25"))
    text = startup.deck("h.spice", "n.spice", cells, setting)
    assert ".include h.spice\n.include n.spice\n" in text
    assert "kutvane_stage1" not in text
    assert "Vdd vdd 0 pwl(0 0 1e-05 {vdd})" in text and "pwl(0 0 1e-05 {1*vdd})" in text
    assert "Vref src 0 dc 0.6" in text and "Cload load 0 2n" in text and "Rwire out load 25" in text
    assert "reltol=1e-5" in text and ".tran 200n 0.00016\n" in text
    assert "let branch = @n.xdut.xbias.x1.nsg13_lv_nmos[ids]" in text
    assert "let startup = @n.xdut.xbias.x16.nsg13_lv_nmos[ids]" in text
    assert "HEADER" not in text and "STOP" not in text and "CIRCUIT" not in text


def test_bias_deck_loads_the_bias_with_the_core_schematic():
    text = startup.deck("h.spice", "n.spice", cells_of(SCHEMATIC), startup.settings(signoff_env("0.001")), "bias")
    for path in startup.CORE:
        assert f".include {path}\n" in text
    assert text.index("n.spice") < text.index("kutvane_core.spice") < text.index(str(op.TOP))
    assert ".tran 200n 0.00115\n" in text and "Cload load 0 500p" in text


def test_deck_of_the_wrong_mode_fails():
    setting = startup.settings(signoff_env())
    with pytest.raises(measure.MeasureError):
        startup.deck("h", "n", cells_of(EXTRACTED + CORE), setting, "bias")
    with pytest.raises(measure.MeasureError):
        startup.deck("h", "n", cells_of(EXTRACTED), setting, "buffer")


def startup_table(path, load):
    time = np.linspace(0, 160e-6, 16001)
    # the branch starts at 5 us and settles with 8 us: within 1 % at 5 + 8 ln(100) = 41.84 us
    branch = np.where(time > 5e-6, 5e-6 * (1 - np.exp(-(time - 5e-6) / 8e-6)), 0.0)
    write_table(path / "tran.dat", {"time": time, "v(load)": load(time), "v(ref)": np.full_like(time, 0.6),
                                    "i(vdd)": np.full_like(time, -2e-4), "startup": np.full_like(time, 2e-9),
                                    "branch": -branch})


def test_bias_figures_from_a_known_settling(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RAMP", "10u")
    # the net never comes within 1 mV: the bias alone is still judged, the whole buffer is not
    startup_table(tmp_path, lambda time: np.full_like(time, 0.61))
    figures = measure.bench_startup(tmp_path, bias_only=True)
    assert set(figures) == {"ready_us", "leak_pct"}
    assert figures["ready_us"] == pytest.approx(5 + 8 * math.log(100) - 10, abs=0.02)
    assert figures["leak_pct"] == pytest.approx(100 * 2e-9 / 5e-6, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(tmp_path)


def test_buffer_figures_keep_the_net_and_the_bias_time(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RAMP", "10u")
    startup_table(tmp_path, lambda time: np.where(time < 25e-6, 0.65, 0.6))
    figures = measure.bench_startup(tmp_path)
    assert figures["ready_us"] == pytest.approx(15.0, abs=0.02)
    assert figures["bias_ready_us"] == pytest.approx(5 + 8 * math.log(100) - 10, abs=0.02)
    assert figures["net_peak_v"] == pytest.approx(0.65)


def run_main(tmp_path, monkeypatch, netlist, argv, header=""):
    (tmp_path / "netlist.spice").write_text(netlist)
    (tmp_path / "header.spice").write_text(header)
    for name, value in {"SIGNOFF_NETLIST": tmp_path / "netlist.spice", "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_DIR": tmp_path, "SIGNOFF_RAMP": "1e-05"}.items():
        monkeypatch.setenv(name, str(value))
    return startup.main(argv)


def test_main_without_a_device_fails_with_one_line(tmp_path, monkeypatch, capsys):
    netlist = "\n".join(row for row in EXTRACTED.splitlines() if not row.startswith("X16 "))
    assert run_main(tmp_path, monkeypatch, netlist, ["bias"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("startup.py: 0 devices in kutvane_bias match the start-up")
    assert not (tmp_path / "startup.sp").exists()


def test_main_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    # no models in the header: ngspice stops on the unknown devices
    assert run_main(tmp_path, monkeypatch, EXTRACTED, ["bias"]) == 1
    assert "ngspice failed" in capsys.readouterr().err
    assert (tmp_path / "startup.sp").exists() and (tmp_path / "startup.log").exists()


def test_main_refuses_an_unknown_mode(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, EXTRACTED, ["core"]) == 2
