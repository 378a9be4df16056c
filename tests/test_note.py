import importlib.util
import json
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "design"))
import measure  # noqa: E402
import note  # noqa: E402
import note_table  # noqa: E402
import smallsignal as ss  # noqa: E402

# the bench shares its module name with the note, so it is loaded under another one
_spec = importlib.util.spec_from_file_location("note_bench", ROOT / "benches" / "note.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

CASES = Path(__file__).resolve().parent / "cases"
ROUND = CASES / "note_round.json"

# HAND-WORKED CASE (tests/cases/note_round.json)
# gm1 300 uA/V, gmb = gmc = 1 mA/V with 20 uA/V beside each (gbuf, gfold) and no drain conductance of
# the buffer, gm2 = gm11 = gm12 = 100 uA/V, gm13 = gmf = 500 uA/V, so the paper's gm3 = gm11 gm13 / gm12
# = 500 uA/V. R1 = 1 / g1 = 1 MOhm, C2 = 95 + 5 fF = 100 fF, Cm 50 pF, CL 500 pF (no wire, no pin
# capacitance). Each half of gm1 reaches v1 through 1m / 1.02m, one by the PMOS cascode, the other by
# the mirror and the buffer.
#
# | figure            | hand working                                     | value        |
# |-------------------|--------------------------------------------------|--------------|
# | GBW, eq. (2)      | 3 x 300u / (2 x 50p) = 9e6 rad/s                 | 1432.4 kHz   |
# | Miller UGF        | 300u / 50p = 6e6 rad/s                           | 954.9 kHz    |
# | z1, eq. (4)       | 3 x 1m / (2 x 50p) = 3e7 rad/s                   | 4.775 MHz    |
# | z2, eq. (5)       | 100u / 100f = 1e9 rad/s                          | 159.15 MHz   |
# | pair, eq. (6)     | s^2 term 100f 500p / (100u 500u 1m 1M) = 1e-18,  | 159.15 MHz,  |
# |                   | s term 500u 100f / (100u 500u) = 1e-9            | damping 0.5  |
# | bound, eq. (9)    | 500u 1m 1M / 500p = 1e9, over 9e6                | 111.1        |
# | Cm, eq. (7)       | 3 x 300u x 100f / 100u                           | 0.9 pF       |
# | gm3, eq. (8)      | 2 x 100u x 500p / (1m x 100f x 1M)               | 1000 uA/V    |
# | gm3 at 100 pF     | a fifth of that                                  | 200 uA/V     |
# | least gm3, (9)    | 9e6 x 500p / (1m x 1M)                           | 4.5 uA/V     |
# | gmb / gm1         | 1m / 300u                                        | 3.333        |
# | DC gain           | 300u 1m / 1.02m / 1u = 294.1, times              | 91.31 dB     |
# |                   | (500u + 100u 100u 500u / (25u 100u)) / 20u = 125 |              |
HAND = {
    "paper_gbw_khz": 1432.4,
    "ugf_miller_khz": 954.93,
    "paper_z1_mhz": 4.7746,
    "paper_z2_mhz": 159.15,
    "paper_pair_mhz_500p": 159.15,
    "paper_pair_damping_500p": 0.5,
    "paper_bound_ratio_500p": 111.11,
    "paper_cm_butterworth_pf": 0.9,
    "paper_gm3_butterworth_us_500p": 1000.0,
    "paper_gm3_butterworth_us_100p": 200.0,
    "paper_gm3_least_us_500p": 4.5,
    "gmb_gm1": 3.3333,
    "model_gain_db_500p_r0": 20 * math.log10(294.1176 * 125),
}


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def run_note(capsys, *argv):
    code = note.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


def changed(tmp_path, **values):
    data = json.loads(ROUND.read_text())
    data["point"].update(values)
    path = tmp_path / "point.json"
    path.write_text(json.dumps(data))
    return path


def test_hand_worked_case(capsys):
    code, found, _ = run_note(capsys, ROUND)
    assert code == 0
    for name, value in HAND.items():
        assert found[name] == pytest.approx(value, rel=0.01), name
    assert found["paper_routh_rhp_500p"] == 0
    assert found["rhp_poles"] == 0
    # the nodal model crosses over near the Miller integrator
    assert found["model_ugf_khz_500p_r0"] == pytest.approx(954.9, rel=0.03)


def test_gm2_and_gm3_swapped_is_told_apart(tmp_path, capsys):
    # the stage-2 zero moves from 159 to 796 MHz, the gm3 of eq. (8) from 1000 to 5000 uA/V
    _, right, _ = run_note(capsys, ROUND)
    code, swapped, _ = run_note(capsys, changed(tmp_path, gm2=500e-6, gm3=100e-6))
    assert code == 0
    assert swapped["paper_z2_mhz"] == pytest.approx(795.8, rel=0.01)
    assert swapped["paper_gm3_butterworth_us_500p"] == pytest.approx(5000.0, rel=0.01)
    assert swapped["paper_z2_mhz"] != pytest.approx(right["paper_z2_mhz"], rel=0.1)


def test_doubled_cm_is_told_apart(tmp_path, capsys):
    # 9e6 rad/s halves to 4.5e6: 716.2 kHz; the Miller UGF falls from 954.9 to 477.5 kHz
    code, doubled, _ = run_note(capsys, changed(tmp_path, cm=100e-12))
    assert code == 0
    assert doubled["paper_gbw_khz"] == pytest.approx(716.2, rel=0.01)
    assert doubled["ugf_miller_khz"] == pytest.approx(477.5, rel=0.01)
    assert doubled["paper_gbw_khz"] != pytest.approx(HAND["paper_gbw_khz"], rel=0.1)


def test_routh_counts_right_half_plane_roots():
    # s^3 + 2 s^2 + 3 s + 10: column 1, 2, (2 x 3 - 10) / 2 = -2, 10, two changes
    assert note.routh([1, 2, 3, 10]) == pytest.approx([1, 2, -2, 10])
    assert note.sign_changes(note.routh([1, 2, 3, 10])) == 2
    assert sum(np.roots([1, 2, 3, 10]).real > 0) == 2
    # s^3 + 2 s^2 + 3 s + 4: (6 - 4) / 2 = 1, none
    assert note.sign_changes(note.routh([1, 2, 3, 4])) == 0


def test_unstable_point_exits_non_zero(tmp_path, capsys):
    # the plan's first cut: grounded capacitance at v1, Cm 10 pF, stage-2 conductance 6 uA/V
    code, found, _ = run_note(capsys, changed(tmp_path, cm=10e-12, r1=0.0, c1r=0.0, g2=6e-6))
    assert code == 1
    assert found["rhp_poles"] > 0


def test_missing_operating_point_fails(tmp_path, capsys):
    code, found, error = run_note(capsys, tmp_path / "absent.json")
    assert code == 1
    assert not found
    assert "no operating point" in error


def test_truncated_operating_point_fails():
    run = subprocess.run([sys.executable, str(ROOT / "design" / "note.py"), str(CASES / "note_truncated.json")],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "truncated or garbled" in run.stderr
    assert " = " not in run.stdout


def test_operating_point_without_an_input_fails(tmp_path):
    data = json.loads(ROUND.read_text())
    del data["point"]["cgd14"]
    path = tmp_path / "point.json"
    path.write_text(json.dumps(data))
    with pytest.raises(note.NoteError, match="cgd14"):
        note.load_operating_point(path)


def test_ac_figures_are_compared_as_ratios_and_differences(tmp_path, capsys):
    model = note.predict(ss.Point.from_dict(json.loads(ROUND.read_text())["point"]))
    names = [figure for figure, *_ in note.COMPARED] + list(note.CROSSING.values())
    ac = {"500p_r0": {"cload": 500e-12, "rwire": 0.0, **{name: model[name] for name in names}}}
    ac["500p_r0"]["ugf_khz"] *= 1.25
    ac["500p_r0"]["pm_deg"] -= 4.0
    # an inner gain margin read at 2 GHz is left out of the comparison
    ac["500p_r0"]["inner_gm_mhz"] = 2000.0
    (tmp_path / "ac.json").write_text(json.dumps(ac))
    code, found, _ = run_note(capsys, ROUND, "--ac", tmp_path / "ac.json", "--csv", tmp_path / "note.csv")
    assert code == 0
    assert found["ugf_ratio_500p_r0"] == pytest.approx(0.8)
    assert found["pm_diff_deg_500p_r0"] == pytest.approx(4.0, abs=0.01)
    assert found["inner_pm_diff_deg_500p_r0"] == pytest.approx(0.0, abs=0.01)
    assert found["gm_diff_db_500p_r0"] == pytest.approx(0.0, abs=0.01)
    assert "inner_gm_diff_db_500p_r0" not in found
    rows = (tmp_path / "note.csv").read_text().splitlines()
    assert rows[0] == "corner,case,figure,model,ac,compare,kind"
    assert len(rows) == 1 + len(note.COMPARED)
    assert rows[-1].split(",")[5] == ""


# HIGH DRIVE
# The second output pair triples gm3, gmf and the output conductance of the round case. The model's own
# figures at 2 nF and 500 pF, with 25 and 1 Ohm, stand in for its .ac.
def high_drive_op(tmp_path, name, factor):
    data = json.loads(ROUND.read_text())
    point = data["point"]
    point.update(gm3=factor * point["gm3"], gmf=factor * point["gmf"], g3=factor * point["g3"],
                 rwire=25.0, cout=50e-15, cload=2e-9)
    data["high_drive"] = 1
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def high_drive_ac(tmp_path):
    _, point, _ = note.load_operating_point(high_drive_op(tmp_path, "full.json", 3.0))
    names = [figure for figure, *_ in note.COMPARED] + list(note.CROSSING.values())
    ac = {}
    for label, case in note.default_cases(point, ss.SETTING_LOADS[1]).items():
        model = note.predict(replace(point, **case))
        ac[label] = {**case, **{name: model[name] for name in names}}
    path = tmp_path / "ac.json"
    path.write_text(json.dumps(ac))
    return path


def test_high_drive_cases_are_named_by_load_and_wire(tmp_path, capsys):
    code, found, _ = run_note(capsys, high_drive_op(tmp_path, "full.json", 3.0), "--ac", high_drive_ac(tmp_path))
    assert code == 0
    assert found["rhp_poles"] == 0
    for label in ("2n_r25", "500p_r25", "2n_r1", "500p_r1"):
        assert found[f"ugf_ratio_{label}"] == pytest.approx(1.0)
        assert found[f"pm_diff_deg_{label}"] == pytest.approx(0.0, abs=1e-6)
    # eq. (9) at 2 nF: 1500u 1m 1M / 2n = 7.5e8 rad/s over the GBW of 9e6
    assert found["paper_bound_ratio_2n"] == pytest.approx(83.33, rel=0.01)
    assert "ugf_ratio_500p_r100" not in found and "paper_bound_ratio_100p" not in found


def test_high_drive_note_without_the_second_pair_disagrees_with_the_ac(tmp_path, capsys):
    # gm3 and gmf back at a third: Gout = gmf + 4 gm3 falls threefold, so into 2 nF with 25 Ohm the
    # inner crossover falls from 9.3 to 1.9 MHz and the outer phase margin from 72.5 to 59.7 degrees
    ac = high_drive_ac(tmp_path)
    code, found, _ = run_note(capsys, high_drive_op(tmp_path, "first_pair.json", 1.0), "--ac", ac)
    assert code == 0
    assert found["pm_diff_deg_2n_r25"] == pytest.approx(-12.8, abs=0.5)
    assert found["pm_diff_deg_2n_r25"] < -5
    assert found["inner_ugf_ratio_2n_r25"] == pytest.approx(0.203, rel=0.05)


def test_operating_point_of_an_unknown_setting_fails(tmp_path):
    data = json.loads(ROUND.read_text())
    data["high_drive"] = 2
    path = tmp_path / "point.json"
    path.write_text(json.dumps(data))
    with pytest.raises(note.NoteError, match="high_drive"):
        note.load_operating_point(path)


def test_second_pair_without_its_switch_fails(tmp_path, capsys):
    data = json.loads(ROUND.read_text())
    data["second_pair"] = {"gm13": 5e-4, "gm14": 5e-4, "gm13x": 1e-3, "gm14x": 1e-3, "gsu": 0.05}
    path = tmp_path / "point.json"
    path.write_text(json.dumps(data))
    code, _, error = run_note(capsys, path)
    assert code == 1
    assert "gsd" in error


def test_ac_figures_with_a_missing_figure_fail(tmp_path):
    (tmp_path / "ac.json").write_text(json.dumps({"500p_r0": {"cload": 500e-12, "rwire": 0.0, "ugf_khz": 900}}))
    with pytest.raises(note.NoteError, match="pm_deg"):
        note.load_ac(tmp_path / "ac.json")


# BENCH: NETLIST READING
def canonical(found):
    """Devices by what they are and where they sit, with drain and source unordered."""
    mos = sorted((polarity, gate, tuple(sorted((drain, source)))) for _, polarity, drain, gate, source in found["mos"])
    kit = sorted((cell, tuple(sorted(nets))) for _, cell, *nets in found["kit"])
    return mos, kit


def test_schematic_and_extracted_core_give_the_same_nets():
    schematic = bench.flatten((CASES / "note_core_schematic.spice").read_text())
    extracted = bench.flatten((CASES / "note_core_extracted.spice").read_text())
    mos, kit = canonical(schematic)
    assert ("n", "v1", ("v2", "xstage2_mid")) in mos
    assert canonical(extracted)[0] == sorted(mos + [("n", "vss", ("vss", "vss"))])
    assert ("cap_cmim", ("cbuf", "cmo")) in kit
    assert ("p", "vbpc", ("v1", "xstage1_fold_a")) in mos
    assert ("n", "vbnc", ("cbuf", "v1")) in mos
    assert schematic["spice"]["xstage1_fold_a"] == "xcore.xstage1.fold_a"
    assert extracted["spice"]["cbuf"] == schematic["spice"]["cbuf"] == "xcore.cbuf"
    assert schematic["wires"] == [("xstage2_mid", "vss", 2e-15)]
    assert ("xstage2_mid", "vss", 2e-15) in extracted["wires"]
    assert schematic["spice"]["xstage2_mid"] == "xcore.xstage2.mid"
    assert extracted["spice"]["xstage2_mid"] == "xcore.xstage2_mid"
    assert ("xcore.xstage2.xm10", "n", "v2", "v1", "xstage2_mid") in schematic["mos"]


def test_a_core_without_every_device_fails():
    found, _ = one_device_a_role(False)
    m14 = f"xcore.x{list(bench.ROLES).index('m14')}"
    without_m14 = [device for device in found["mos"] if device[0] != m14]
    with pytest.raises(measure.MeasureError, match="no device found for m14"):
        bench.assign_roles(without_m14)


def test_a_stray_device_fails():
    # M10 of this case has its source on a stage net, where no device of the core sits
    found = bench.flatten((CASES / "note_core_schematic.spice").read_text())
    with pytest.raises(measure.MeasureError, match="xm10 .*has no role"):
        bench.assign_roles(found["mos"])


def test_resistor_in_pieces():
    # 1k + 1k in series, beside 2k: 1 kOhm from a to c; the damping resistor elsewhere stays out
    pieces = [("a", "b", 1e3), ("b", "c", 1e3), ("a", "c", 2e3), ("v1", "v1r", 5e3)]
    assert bench.resistance(pieces, "a", "c") == pytest.approx(1e3)
    assert bench.resistance(pieces, "v1", "v1r") == pytest.approx(5e3)
    with pytest.raises(measure.MeasureError):
        bench.resistance(pieces, "a", "v1")


def one_device_a_role(reversed_m10):
    mos, values = [], {}
    for index, (role, (polarity, gate, (first, second))) in enumerate(bench.ROLES.items()):
        name = f"xcore.x{index}"
        drain, source = (second, first) if role == "m10" and reversed_m10 else (first, second)
        mos.append((name, polarity, drain, gate, source))
        for key in bench.MOS_VALUES:
            values[bench.vector(name, polarity, key).lower()] = {"gm": 1e-4, "gds": 1e-6}.get(key, 0.0)
        values[bench.vector(name, polarity, "sdint").lower()] = -1.0 if role == "m10" and reversed_m10 else 1.0
        if role == "m10":
            values[bench.vector(name, polarity, "cdd").lower()] = 1e-15
            values[bench.vector(name, polarity, "css").lower()] = 2e-15
    kit = [("xcore.xr1", "rppd", "v1", "v1r"), ("xcore.xrs", "rppd", "xstage1_mirror", "xstage1_gate")]
    values["@n.xcore.xr1.nr1[r_ac]"] = 5e3
    values["@n.xcore.xrs.nr1[r_ac]"] = 137e3
    return {"mos": mos, "kit": kit, "wires": [], "spice": {}}, values


@pytest.mark.parametrize("reversed_m10", [False, True])
def test_a_device_that_runs_source_for_drain_keeps_its_drain_capacitance_on_v2(reversed_m10):
    # PSP reports a reversed device in its own orientation (sdint = -1): its cdd belongs on v2
    found, values = one_device_a_role(reversed_m10)
    point, _, _ = bench.small_signal(found, bench.assign_roles(found["mos"]), values)
    assert point["c2"] == pytest.approx(1e-15)
    assert point["r1"] == pytest.approx(5e3)
    assert point["rs"] == pytest.approx(137e3)
    assert point["gm2"] == pytest.approx(1e-4)


def test_buffer_is_the_nmos_cascode():
    # gmb and the drain conductance come from XM5A alone, the PMOS cascodes go to gmc
    found, values = one_device_a_role(False)
    roles = bench.assign_roles(found["mos"])
    for name, polarity, *_ in found["mos"]:
        if roles[name] == "m5a":
            values[bench.vector(name, polarity, "gm").lower()] = 8e-4
            values[bench.vector(name, polarity, "gmb").lower()] = 2e-4
            values[bench.vector(name, polarity, "gds").lower()] = 5e-5
    point, _, _ = bench.small_signal(found, roles, values)
    assert point["gmb"] == pytest.approx(1e-3)
    assert point["gdsb"] == pytest.approx(5e-5)
    assert point["gmc"] == pytest.approx(1e-4)
    assert point["gbuf"] == pytest.approx(1e-6)


def test_second_pair_counts_through_its_switch():
    # XM13X: 1.2m into a switch of 18.5 mS beside gm + gmbs + gds = 1.5m, so 18.5 / 20 of its gm and gds
    # reach out; XM14X: 1m into 9 mS, nine tenths. gm3 = 0.1m + 1.11m, gmf = 0.1m + 0.9m.
    found, values = one_device_a_role(False)
    roles = bench.assign_roles(found["mos"])
    device = {roles[name]: (name, polarity) for name, polarity, *_ in found["mos"]}

    def set_value(role, key, value):
        values[bench.vector(*device[role], key).lower()] = value

    for key, value in (("gm", 1.2e-3), ("gmb", 0.2e-3), ("gds", 0.1e-3)):
        set_value("m13x", key, value)
    for key, value in (("gm", 1e-3), ("gds", 0.0), ("cgd", 3e-15)):
        set_value("m14x", key, value)
    set_value("msu", "gds", 18.5e-3)
    set_value("msd", "gds", 9e-3)
    set_value("msdm", "gds", 1e6)  # M14's own switch, in triode: all of M14 reaches out
    point, _, second = bench.small_signal(found, roles, values)
    assert point["gm3"] == pytest.approx(1.21e-3)
    assert point["gmf"] == pytest.approx(1.0e-3)
    assert point["g3"] == pytest.approx(2e-6 + 92.5e-6)
    assert point["cgd14"] == pytest.approx(3e-15)
    assert second["gm13x"] == pytest.approx(1.11e-3)

    # switches off: the pair reaches out no more
    set_value("msu", "gds", 1e-12)
    set_value("msd", "gds", 1e-12)
    point, _, _ = bench.small_signal(found, roles, values)
    assert point["gm3"] == pytest.approx(1e-4, rel=1e-6)
    assert point["gmf"] == pytest.approx(1e-4, rel=1e-6)


# BENCH: DRIVE SETTING
def test_drive_setting_defaults_to_the_base_setting():
    assert bench.drive_setting({}) == (0, (500e-12, 100e-12), 100.0)
    assert bench.drive_setting({"SIGNOFF_HIGH_DRIVE": "1.0"}) == (1, (2e-9, 500e-12), 25.0)
    assert bench.drive_setting({"SIGNOFF_HIGH_DRIVE": "1", "SIGNOFF_CLOAD": "2n", "SIGNOFF_RWIRE": "1"}) == (
        1, (pytest.approx(2e-9),), 1.0)
    assert list(bench.cases((2e-9, 500e-12), 25.0)) == ["2n_r25", "500p_r25", "2n_r1", "500p_r1"]


@pytest.mark.parametrize("environ", [{"SIGNOFF_HIGH_DRIVE": "0.5"}, {"SIGNOFF_HIGH_DRIVE": "on"},
                                     {"SIGNOFF_CLOAD": "two nF"}, {"SIGNOFF_CLOAD": "-2n"}])
def test_a_garbled_drive_setting_fails(environ):
    with pytest.raises(measure.MeasureError):
        bench.drive_setting(environ)


def test_deck_drives_the_pin_at_the_setting():
    found = bench.flatten((CASES / "note_core_schematic.spice").read_text())
    text = bench.deck("header.spice", "cells.spice", found, 0.6, 25.0, (2e-9, 500e-12), 1.2)
    assert "xcore vdd 0 ref sense out cmo vbn vbp vbpc vbnc drive enable kutvane_core" in text
    assert "Vdrive drive_src 0 dc 1.2 pwl(0 0 10u 1.2)" in text
    assert "Rdrive drive_src drive 1k" in text
    assert "Cload load 0 2e-09" in text and "Rwire out load 25" in text
    assert "wrdata ac_500p_r1/outer.dat" in text


# TABLES OF THE DOCUMENT
def note_run(top, corners, high_drive):
    for corner in corners:
        folder = top / "spec" / "note" / (f"{corner}_high_drive_1.0_rwire_25.0" if high_drive else corner)
        folder.mkdir(parents=True)
        data = json.loads(ROUND.read_text())
        data.update(corner=corner, high_drive=high_drive)
        (folder / "note_op.json").write_text(json.dumps(data))
        (folder / "note.csv").write_text("corner,case,figure,model,ac,compare,kind\n"
                                         f"{corner},500p_r0,ugf_khz,955,960,0.995,ratio\n")


def test_tables_take_each_setting_from_its_own_run(tmp_path):
    note_run(tmp_path / "base", note_table.CORNERS, 0)
    note_run(tmp_path / "high", reversed(note_table.CORNERS), 1)
    settings = note_table.read_runs([tmp_path / "base", tmp_path / "high"])
    assert sorted(settings) == [0, 1]
    assert [folder.name for folder in settings[1]][:2] == ["tt_high_drive_1.0_rwire_25.0",
                                                          "ss_cold_high_drive_1.0_rwire_25.0"]
    assert [folder.name for folder in settings[0]] == list(note_table.CORNERS)


def test_tables_of_a_setting_short_of_a_corner_fail(tmp_path):
    note_run(tmp_path / "high", note_table.CORNERS[:-1], 1)
    with pytest.raises(note.NoteError, match="drive setting 1: no note run at ff_hot"):
        note_table.read_runs([tmp_path / "high"])
    with pytest.raises(note.NoteError, match="are both corner ff_cold of drive setting 1"):
        note_table.read_runs([tmp_path / "high", tmp_path / "high"])
