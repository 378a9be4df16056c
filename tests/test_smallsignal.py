import json
import math
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import smallsignal as ss  # noqa: E402

# chosen point of the compensation, typical corner
CHOSEN = ss.Point()


def dc_gain_by_hand(p):
    # half of gm1 through the PMOS cascode, the other half through the mirror and the buffer as well
    fold = p.gmc / (p.gmc + p.gfold)
    buffer = (p.gmb + p.gdsb) / (p.gmb + p.gbuf + p.gdsb)
    stage1 = p.gm1 / 2 * fold * (1 + p.gmm / p.gmi * buffer) / ss.v1_conductance(p)
    later = (p.gmf + p.gm2 * p.gm11 * p.gm3 / (p.g2 * (p.gm12 + p.g12))) / p.g3
    return stage1 * later


def test_dc_gain_matches_hand_value():
    # v1 sees 50n + 54u 24u / 1.138m = 1.189 uA/V, so stage 1 gives 150u * 1m / 1.02m * (1 + 1.114m / 1.138m)
    # / 1.189u = 244.8, and the later stages (480u + 120u^2 * 600u / (40u * 150u)) / 24u = 80
    result = ss.evaluate(replace(CHOSEN, cload=500e-12))
    assert result["gain_db"] == pytest.approx(20 * math.log10(244.79 * 80.0), abs=0.01)
    assert result["gain_db"] == pytest.approx(20 * math.log10(dc_gain_by_hand(CHOSEN)), abs=0.01)


def test_unity_gain_frequency_is_the_miller_integrator():
    # above the dominant pole the output follows gm1 vd / (s Cm): 300u / (2 pi 60p) = 795.8 kHz
    result = ss.evaluate(replace(CHOSEN, cload=500e-12))
    assert result["ugf_khz"] == pytest.approx(795.8, rel=0.03)


def test_factor_of_two_in_cm_halves_the_unity_gain_frequency():
    single = ss.evaluate(replace(CHOSEN, cload=500e-12))["ugf_khz"]
    double = ss.evaluate(replace(CHOSEN, cm=2 * CHOSEN.cm, cload=500e-12))["ugf_khz"]
    assert double == pytest.approx(single / 2, rel=0.05)
    assert double != pytest.approx(795.8, rel=0.2)


def test_gm2_and_gm3_swapped_moves_the_gain():
    swapped = replace(CHOSEN, gm2=CHOSEN.gm3, gm11=CHOSEN.gm3, gm3=CHOSEN.gm2)
    right = ss.evaluate(replace(CHOSEN, cload=500e-12))["gain_db"]
    wrong = ss.evaluate(replace(swapped, cload=500e-12))["gain_db"]
    assert abs(wrong - right) > 3.0
    assert wrong == pytest.approx(20 * math.log10(dc_gain_by_hand(swapped)), abs=0.01)


def test_wire_to_the_load_costs_its_pole_in_phase():
    # the wire and the load make a pole at 1 / (2 pi 100 500p) = 3.18 MHz inside the outer loop,
    # which costs atan(ugf / 3.18 MHz) of phase at the crossover
    short = ss.evaluate(replace(CHOSEN, cload=500e-12))
    wired = ss.evaluate(replace(CHOSEN, cload=500e-12, rwire=100.0, cout=50e-15))
    expected = math.degrees(math.atan(wired["ugf_khz"] * 1e3 * 2 * math.pi * 100.0 * 500e-12))
    assert short["pm_deg"] - wired["pm_deg"] == pytest.approx(expected, abs=2.0)
    assert wired["gain_db"] == pytest.approx(short["gain_db"], abs=0.01)


def test_level_shifted_mirror_keeps_unity_gain_at_dc():
    # through rs the diode XMSG takes gms, the mirror gates pass gmi + gms = gmm: the gain stays
    plain = ss.evaluate(replace(CHOSEN, cload=500e-12))
    shifted = ss.evaluate(replace(CHOSEN, cload=500e-12, rs=137e3, cs=4e-12, cgate=3e-12, gms=20e-6, gmi=380e-6))
    assert shifted["gain_db"] == pytest.approx(plain["gain_db"], abs=0.01)
    assert ss.stable(shifted)


def test_wire_needs_the_pin_capacitance():
    values = asdict(replace(CHOSEN, rwire=100.0))
    with pytest.raises(ValueError, match="cout"):
        ss.Point.from_dict(values)


def test_chosen_point_is_stable_over_the_spread():
    summary = ss.worst(CHOSEN)
    assert summary["stable"]
    assert summary["pm_deg"] > 55 and summary["gm_db"] > 10
    assert summary["inner_pm_deg"] > 55 and summary["inner_gm_db"] > 10


def test_first_cut_without_damping_is_unstable():
    # the plain first cut of the plan: a grounded capacitor at v1 and a high stage-2 gain. The plan took the
    # buffer as an ideal cascode, so its drain conductance is left out here, because at 54 uA/V it would
    # damp v1 enough to move the 500 pF poles back into the left half-plane.
    first_cut = replace(ss.Point(), cm=10e-12, r1=0.0, c1r=0.0, g2=6e-6, gdsb=0.0)
    for load in (100e-12, 500e-12):
        result = ss.evaluate(replace(first_cut, cload=load))
        assert result["open_max_real_hz"] > 0
        # the outer loop alone still reads a healthy phase margin
        assert result["pm_deg"] > 55


def test_margins_of_known_loops():
    freqs = np.logspace(-3, 3, 6001)
    s = 2j * np.pi * freqs
    # integrator with a pole at its own crossover: x^2 (1 + x^2) = 1, x = 0.786, PM = 90 - atan(x)
    loop = 1.0 / (s / (2 * np.pi)) / (1 + s / (2 * np.pi))
    result = ss.margins(loop, freqs)
    assert result["ugf_hz"] == pytest.approx(0.786, rel=0.002)
    assert result["pm_deg"] == pytest.approx(51.83, abs=0.05)
    # three equal poles, gain 4: -180 degrees at sqrt(3), |T| = 4 / 8
    loop = 4.0 / (1 + s / (2 * np.pi)) ** 3
    result = ss.margins(loop, freqs)
    assert result["gm_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)


def test_tian_returns_the_unilateral_return_ratio():
    rng = np.random.default_rng(7)
    y11, y12, y22 = rng.normal(size=3) + 1j * rng.normal(size=3)
    total = y11 + y12 + y22
    # voltage run and current run of the probe, with the current counted from load side to driver
    v_voltage, i_voltage = y11 / total, -y11 * y22 / total
    v_current, i_current = 1 / total, (y11 + y12) / total
    assert ss.tian(v_voltage, i_voltage, v_current, i_current) == pytest.approx(y12 / (y11 + y22))


def test_missing_input_fails(tmp_path):
    values = asdict(CHOSEN)
    del values["cm"]
    with pytest.raises(KeyError, match="cm"):
        ss.Point.from_dict(values)
    point_file = tmp_path / "point.json"
    point_file.write_text(json.dumps(values))
    with pytest.raises(KeyError):
        ss.main(["--point", str(point_file)])
    with pytest.raises(FileNotFoundError):
        ss.main(["--point", str(tmp_path / "absent.json")])


def test_garbled_input_fails():
    values = asdict(CHOSEN)
    values["gm1"] = -1.0
    with pytest.raises(ValueError):
        ss.Point.from_dict(values)


def test_second_pair_triples_the_output_stage_and_keeps_the_gain():
    # gm3, gmf and g3 all triple, so the later stages keep (gmf + gm2 gm11 gm3 / (g2 gm12)) / g3 = 80
    high = ss.in_setting(CHOSEN, 1)
    assert (high.gm3, high.gmf, high.g3) == pytest.approx((1800e-6, 1440e-6, 72e-6))
    assert ss.in_setting(CHOSEN, 0) == CHOSEN
    base = ss.evaluate(replace(CHOSEN, cload=500e-12))
    wide = ss.evaluate(replace(high, cload=2e-9))
    assert wide["gain_db"] == pytest.approx(base["gain_db"], abs=0.01)
    # the inner loop is gmb Rd Gout / (s CL): three times Gout into four times CL, three quarters of
    # the base crossover; the pole pair at the damping network takes another tenth
    assert wide["inner_ugf_mhz"] / base["inner_ugf_mhz"] == pytest.approx(0.81, abs=0.03)
    assert wide["inner_ugf_mhz"] / base["inner_ugf_mhz"] != pytest.approx(0.25, abs=0.1)


def test_high_drive_point_is_stable_over_the_spread_up_to_2n(capsys):
    summary = ss.worst(ss.in_setting(CHOSEN, 1), loads=ss.SETTING_LOADS[1])
    assert summary["stable"]
    assert summary["pm_deg"] > 55 and summary["inner_pm_deg"] > 55
    assert ss.main(["--high-drive"]) == 0
    assert "cload=2000p" in capsys.readouterr().out
