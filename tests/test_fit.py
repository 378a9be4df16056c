import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import fit  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
from test_measure import write_table  # noqa: E402

TWO_PI = 2 * math.pi

# Round numbers near the buffer at typical: 88 dB, 50 Hz, a pair at 30 MHz, zeros at 8 and 400 MHz.
KNOWN = {"a0": 25000.0, "p1": TWO_PI * 50, "w0": TWO_PI * 30e6, "zeta": 0.8,
         "z1": TWO_PI * 8e6, "z2": TWO_PI * 400e6}
FREQ = np.logspace(-2, 8, 401)


def fitted(params, fmax=21e6):
    result = fit.fit_pole_zero(FREQ, fit.internal_response(FREQ, params), fmax=fmax)
    result.pop("rms_log_error")
    return result


def agrees(found, expected, share):
    return all(abs(found[key] / expected[key] - 1) <= share for key in fit.POLE_ZERO)


# OPEN LOOP

def test_known_poles_and_zeros_come_back_within_one_percent():
    assert agrees(fitted(KNOWN, fmax=1e9), KNOWN, 0.01)


def test_response_with_a_pole_doubled_is_told_apart():
    doubled = dict(KNOWN, w0=2 * KNOWN["w0"])
    found = fitted(doubled, fmax=1e9)
    assert agrees(found, doubled, 0.01)
    assert not agrees(found, KNOWN, 0.2)


def test_zeros_come_back_in_order_and_a_swapped_pair_is_caught():
    found = fitted(KNOWN, fmax=1e9)
    assert found["z1"] < found["z2"]
    swapped = dict(KNOWN, z1=KNOWN["z2"], z2=KNOWN["z1"])
    assert not agrees(found, swapped, 0.2)


def test_unity_gain_frequency_of_a_single_pole():
    response = 1000 / (1 + 1j * FREQ / 1e3)
    assert fit.unity_gain_frequency(FREQ, response) == pytest.approx(1e6, rel=1e-3)


def test_output_resistance_recovered_from_the_closed_loop():
    loop = fit.open_loop(FREQ, KNOWN, 50, 100, 500e-12)
    s = 1j * TWO_PI * FREQ
    zopen = 150 / (1 + s * 150 * 500e-12)
    ro = fit.output_resistance(FREQ, zopen / (1 + loop), loop, 100, 500e-12, (1e5, 2e6))
    assert ro == pytest.approx(50, rel=1e-3)


def test_loop_with_no_crossing_fails():
    with pytest.raises(fit.FitError):
        fit.unity_gain_frequency(FREQ, 0.5 / (1 + 1j * FREQ))


# NOISE

def test_noise_levels_come_back():
    freq = np.logspace(2, 7, 101)
    resistor = fit.resistor_density(1e3, 27)
    density = np.sqrt(4e-16 + 3e-11 / freq + resistor)
    white, flicker = fit.fit_noise(freq, density, (100, 1e6), resistor)
    assert white == pytest.approx(4e-16, rel=1e-6)
    assert flicker == pytest.approx(3e-11, rel=1e-6)


def test_noise_below_the_source_resistor_fails():
    freq = np.logspace(2, 7, 101)
    with pytest.raises(fit.FitError):
        fit.fit_noise(freq, np.full_like(freq, 1e-9), (100, 1e6), fit.resistor_density(1e3, 27))


# SLEW

def test_slew_rates_of_a_ramp_each_way():
    time = np.linspace(0, 10e-6, 2001)
    value = np.interp(time, [0, 1e-6, 1.2e-6, 5e-6, 5.5e-6, 10e-6], [0.5, 0.5, 0.7, 0.7, 0.5, 0.5])
    rise, fall = fit.slew_rates(time, value, (0.5e-6, 3e-6), (4.5e-6, 7e-6))
    assert rise == pytest.approx(1e6, rel=1e-2)
    assert fall == pytest.approx(0.4e6, rel=1e-2)


# RUN FILES

def test_missing_run_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.response(tmp_path)


def test_garbled_run_file_fails(tmp_path):
    (tmp_path / "open.dat").write_text("frequency v(load) v(load) v(ref) v(ref)\n1 2 3 4\n2 x 3 4 5\n")
    with pytest.raises(measure.MeasureError):
        model.response(tmp_path)


def test_truncated_run_file_fails(tmp_path):
    (tmp_path / "open.dat").write_text("frequency v(load) v(load) v(ref) v(ref)\n1 2 3 4 5\n")
    with pytest.raises(measure.MeasureError):
        model.response(tmp_path)


def test_run_file_without_its_vector_fails(tmp_path):
    write_table(tmp_path / "open.dat", {"frequency": [1, 2, 3], "v(load)": np.array([2, 1, 0.5]) + 0j})
    with pytest.raises(measure.MeasureError):
        model.response(tmp_path)


# KICKS

def test_kick_pattern_is_fixed_and_leaves_pauses():
    times = model.kick_times()
    assert np.array_equal(times, model.kick_times())
    assert 0.7 * model.TRAIN_KICKS < len(times) < 0.9 * model.TRAIN_KICKS
    assert np.diff(times).max() > model.KICK_PERIOD


def test_kick_error_reads_the_net_before_each_kick():
    time = np.linspace(0, 20e-6, 20001)
    load = np.full_like(time, 0.6)
    load[(time > 12e-6 - 0.2e-6) & (time < 12e-6)] = 0.6 - 50e-6
    assert model.kick_error(time, load, np.array([11e-6, 12e-6])) == pytest.approx(50e-6, rel=1e-3)


# DRIVE SETTING

def test_drive_setting_defaults_to_the_base_setting():
    assert model.drive_setting({}) == model.Drive(0, 500e-12, 100.0)
    assert model.drive_setting({"SIGNOFF_HIGH_DRIVE": "1.0"}) == model.Drive(1, 2e-9, 25.0)
    drive = model.drive_setting({"SIGNOFF_HIGH_DRIVE": "1", "SIGNOFF_CLOAD": "2n", "SIGNOFF_RWIRE": "25.0"})
    assert drive.cload == pytest.approx(2e-9)
    assert drive.rwire == 25.0


@pytest.mark.parametrize("environ", [{"SIGNOFF_HIGH_DRIVE": "2"}, {"SIGNOFF_HIGH_DRIVE": "high"},
                                     {"SIGNOFF_CLOAD": "500 pF"}, {"SIGNOFF_CLOAD": "0"}, {"SIGNOFF_RWIRE": "25 Ohm"}])
def test_a_garbled_drive_setting_fails(environ):
    with pytest.raises(model.BenchError):
        model.drive_setting(environ)


def test_transistor_decks_drive_the_pin_and_the_model_has_none():
    drive = model.Drive(1, 2e-9, 25.0)
    for deck in (model.open_loop_deck("transistor", [], 1.08, drive),
                 model.closed_loop_deck("transistor", [], 1.08, drive, 10e6),
                 model.transient_deck("transistor", [], 1.08, drive)):
        assert "Vdrive drive_src 0 1.08" in deck
        assert "Rdrive drive_src drive 1000" in deck
        assert "Rwire out load 25" in deck and "Cload load 0 2e-09" in deck
    assert "xdut vdd 0 ref sense out drive enable kutvane" in model.open_loop_deck("transistor", [], 1.08, drive)
    base = model.transient_deck("transistor", [], 1.2, model.Drive(0, 500e-12, 100.0))
    assert "Vdrive drive_src 0 0" in base and "Rwire out load 100" in base
    train = model.train_deck([], 1.2, drive, model.kick_times()[:3])
    assert "Ndut vdd 0 ref load out enable kmodel" in train
    assert not any(line.startswith("Vdrive") for line in train)
    assert "Cload load 0 2e-09" in train


def test_every_deck_holds_en_on_through_its_resistor():
    drive = model.Drive(0, 500e-12, 100.0)
    for kind in ("transistor", "model"):
        for deck in (model.open_loop_deck(kind, [], 1.2, drive),
                     model.closed_loop_deck(kind, [], 1.2, drive, 10e6),
                     model.transient_deck(kind, [], 1.2, drive)):
            assert "Venable enable_src 0 1.2" in deck
            assert "Renable enable_src enable 1000" in deck


# WAKE

def test_wake_decks_ramp_the_supply_and_raise_en_with_the_net_at_0_v():
    drive = model.Drive(1, 2e-9, 25.0)
    transistor = model.wake_deck("transistor", ["* head"], 1.08, drive)
    fitted = model.wake_deck("model", [".model kmodel kutvane twake=2e-05"], 1.08, drive)
    for deck in (transistor, fitted):
        assert "Vdd vdd 0 pwl(0 0 1e-05 1.08)" in deck
        assert "Venable enable_src 0 pwl(0 0 6e-05 0 6.001e-05 1.08)" in deck
        assert "Renable enable_src enable 1000" in deck
        assert "Rwire out load 25" in deck and "Cload load 0 2e-09" in deck
        assert not any(line.startswith(".ic") or line.startswith(".nodeset") for line in deck)
        assert "tran 200n 0.00012" in deck
    assert "xdut vdd 0 ref load out drive enable kutvane" in transistor
    assert "Vdrive drive_src 0 pwl(0 0 1e-05 1.08)" in transistor
    assert "Ndut vdd 0 ref load out enable kmodel" in fitted
    assert not any(line.startswith("Vdrive") for line in fitted)
    assert any(line.startswith("pre_osdi") for line in fitted)


def wake_record(folder, settle=26e-6, start=0.0, rises=(60e-6,), end=120e-6):
    time = np.linspace(0, end, 12001)
    enable = np.zeros_like(time)
    for at in rises:
        enable[time >= at] = 1.2 - enable[time >= at]
    write_table(folder / "wake.dat", {"time": time,
                                      "v(load)": np.where(time < 60e-6 + settle, start, 0.6),
                                      "v(ref)": np.full_like(time, 0.6),
                                      "v(enable)": enable,
                                      "i(vdd)": np.where(time < 60e-6, -20e-9, -240e-6)})


def test_wake_reads_the_time_to_the_reference_and_the_sleep_current(tmp_path):
    wake_record(tmp_path)
    awake, idle = model.wake(tmp_path)
    assert awake == pytest.approx(26e-6, abs=0.02e-6)
    assert idle == pytest.approx(20e-9, rel=1e-6)


@pytest.mark.parametrize("record", [{"start": 0.3}, {"rises": (60e-6, 80e-6, 90e-6)}, {"rises": ()},
                                    {"settle": 70e-6}])
def test_wake_without_its_edge_or_level_fails(tmp_path, record):
    wake_record(tmp_path, **record)
    with pytest.raises((model.BenchError, measure.MeasureError)):
        model.wake(tmp_path)


def test_wake_delay_moves_one_for_one():
    assert fit.wake_delay(26e-6, 28e-6, 26e-6) == pytest.approx(24e-6)
    assert fit.wake_delay(20e-6, 22e-6, 30e-6) == pytest.approx(28e-6)


@pytest.mark.parametrize("values", [(26e-6, 60e-6, 26e-6), (26e-6, float("nan"), 26e-6), (0.0, 2e-6, 26e-6)])
def test_wake_delay_out_of_reach_fails(values):
    with pytest.raises(fit.FitError):
        fit.wake_delay(*values)
