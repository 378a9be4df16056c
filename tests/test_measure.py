import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def write_table(path, columns):
    """A wrdata table: one x column, then each vector (complex ones as two columns of one name)."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = np.column_stack(data)
    lines = [" ".join(f"{n:>18s}" for n in names)]
    lines += [" ".join(f"{x: .10e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def step_response(time, edges, levels, taus, start=0.55):
    """First-order steps: after each edge the output moves to its level with its own time constant."""
    out = np.full_like(time, start)
    level = start
    for edge, target, tau in zip(edges, levels, taus):
        after = time >= edge
        out[after] = target + (level - target) * np.exp(-(time[after] - edge) / tau)
        level = target
    return out


def test_read_table_pairs_complex_columns(tmp_path):
    write_table(tmp_path / "t.dat", {"frequency": [1.0, 2.0, 3.0], "v(out)": np.array([1 + 2j, 3 - 1j, 0.5j])})
    table = measure.read_table(tmp_path / "t.dat")
    assert table["v(out)"][1] == 3 - 1j
    assert table["frequency"][2] == 3.0


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.dat")
    (tmp_path / "bad.dat").write_text(" time v(load)\n 0.0 0.6\n 1e-6 nan\n 2e-6 0.6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "bad.dat")
    (tmp_path / "short.dat").write_text(" time v(load)\n 0.0 0.6 7\n 1e-6 0.6\n 2e-6 0.6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "short.dat")


def test_settle_picks_the_slower_edge_in_either_order(tmp_path, monkeypatch):
    time = np.linspace(0, 42e-6, 42001)
    edges = measure.STEP_EDGES
    # 0.1 % of 100 mV from a first-order step: tau * ln(1000)
    for taus in ((0.5e-6, 0.3e-6), (0.3e-6, 0.5e-6)):
        out = step_response(time, edges, (0.65, 0.55), taus)
        write_table(tmp_path / "step.dat", {"time": time, "v(load)": out})
        figures = measure.bench_settle(tmp_path)
        assert figures["settle_us"] == pytest.approx(0.5 * math.log(1000), rel=0.01)


def test_settle_band_follows_each_edge_final_value(tmp_path):
    time = np.linspace(0, 42e-6, 42001)
    # the output settles 0.3 mV away from the reference: the band is centred on where it settles
    out = step_response(time, measure.STEP_EDGES, (0.6503, 0.5503), (0.4e-6, 0.4e-6))
    write_table(tmp_path / "step.dat", {"time": time, "v(load)": out})
    assert measure.bench_settle(tmp_path)["settle_us"] == pytest.approx(0.4 * math.log(1000), rel=0.02)


def test_ring_residual_of_a_decaying_ring(tmp_path):
    time = np.linspace(0, 42e-6, 84001)
    out = np.full_like(time, 0.55)
    for edge, level, sign in ((2e-6, 0.65, 1.0), (22e-6, 0.55, -1.0)):
        after = time >= edge
        out[after] = level
    # a 1 MHz ring that has 4 mV amplitude (8 mV peak to peak, 8 %) 18 us after the second edge only
    late = (time >= 40e-6)
    out[late] += 4e-3 * np.sin(2 * np.pi * 1e6 * (time[late] - 40e-6))
    write_table(tmp_path / "step.dat", {"time": time, "v(load)": out})
    assert measure.bench_ring(tmp_path)["residual_pct"] == pytest.approx(8.0, rel=0.01)


def test_ready_time_counts_from_full_supply(tmp_path, monkeypatch):
    time = np.linspace(0, 200e-6, 20001)
    ref = np.full_like(time, 0.6)
    # out reaches the reference during the ramp, leaves the band at 30 us and comes back at 40 us
    out = np.where(time < 5e-6, 0.0, 0.6)
    out = np.where((time > 30e-6) & (time < 40e-6), 0.61, out)
    branch = np.full_like(time, 5e-6)
    startup = np.full_like(time, 20e-9)
    write_table(tmp_path / "tran.dat", {"time": time, "v(load)": out, "v(ref)": ref, "startup": startup,
                                        "branch": branch})
    monkeypatch.setenv("SIGNOFF_RAMP", "10e-6")
    figures = measure.bench_startup(tmp_path)
    assert figures["ready_us"] == pytest.approx(30.0, abs=0.02)
    assert figures["leak_pct"] == pytest.approx(0.4)
    monkeypatch.setenv("SIGNOFF_RAMP", "45e-6")
    assert measure.bench_startup(tmp_path)["ready_us"] == 0.0
    monkeypatch.delenv("SIGNOFF_RAMP")
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(tmp_path)


def startup_run(path, time, load, branch):
    write_table(path / "tran.dat", {"time": time, "v(load)": load, "v(ref)": np.full_like(time, 0.6),
                                    "startup": np.full_like(time, 1e-9), "branch": branch})


def test_bias_ready_of_an_exponential_settling(tmp_path, monkeypatch):
    time = np.linspace(0, 160e-6, 16001)
    # the branch starts at 5 us and settles with 8 us: within 1 % at 5 + 8 ln(100) = 41.84 us
    branch = np.where(time > 5e-6, 5e-6 * (1 - np.exp(-(time - 5e-6) / 8e-6)), 0.0)
    startup_run(tmp_path, time, np.full_like(time, 0.6), -branch)
    monkeypatch.setenv("SIGNOFF_RAMP", "10e-6")
    figures = measure.bench_startup(tmp_path)
    assert figures["bias_ready_us"] == pytest.approx(5 + 8 * math.log(100) - 10, abs=0.02)
    monkeypatch.setenv("SIGNOFF_RAMP", "50e-6")
    assert measure.bench_startup(tmp_path)["bias_ready_us"] == 0.0


def test_bias_ready_is_the_last_entry_in_either_order(tmp_path, monkeypatch):
    time = np.linspace(0, 160e-6, 16001)
    monkeypatch.setenv("SIGNOFF_RAMP", "10e-6")
    # two excursions out of the 1 % band, the larger one first and then last
    for early, late in ((0.05, 0.02), (0.02, 0.05)):
        branch = np.full_like(time, 5e-6)
        branch[(time >= 30e-6) & (time < 35e-6)] *= 1 + early
        branch[(time >= 70e-6) & (time < 75e-6)] *= 1 - late
        startup_run(tmp_path, time, np.full_like(time, 0.6), branch)
        assert measure.bench_startup(tmp_path)["bias_ready_us"] == pytest.approx(65.0, abs=0.02)


def test_bias_still_moving_at_the_end_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 160e-6, 16001)
    # 2 uA over 5 us at the end: the last point lies 1.6 % above the mean of the last 5 us
    branch = np.where(time > 155e-6, 5e-6 + 0.4 * (time - 155e-6), 5e-6)
    startup_run(tmp_path, time, np.full_like(time, 0.6), branch)
    monkeypatch.setenv("SIGNOFF_RAMP", "10e-6")
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(tmp_path)


def test_net_peak_in_either_order(tmp_path, monkeypatch):
    time = np.linspace(0, 160e-6, 16001)
    monkeypatch.setenv("SIGNOFF_RAMP", "10e-6")

    def bump(centre, height):
        return height * np.exp(-(((time - centre) / 2e-6) ** 2))

    # bumps centred on samples, so the peak is their height over 0.6 V
    for first, second in ((0.19, 0.05), (0.05, 0.19)):
        load = 0.6 + bump(20e-6, first) + bump(120e-6, second)
        startup_run(tmp_path, time, load, np.full_like(time, 5e-6))
        assert measure.bench_startup(tmp_path)["net_peak_v"] == pytest.approx(0.79, abs=1e-6)


def test_startup_without_a_column_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 160e-6, 16001)
    monkeypatch.setenv("SIGNOFF_RAMP", "10e-6")
    full = {"time": time, "v(load)": np.full_like(time, 0.6), "v(ref)": np.full_like(time, 0.6),
            "startup": np.full_like(time, 1e-9), "branch": np.full_like(time, 5e-6)}
    for missing in ("v(load)", "v(ref)", "startup", "branch"):
        write_table(tmp_path / "tran.dat", {name: values for name, values in full.items() if name != missing})
        with pytest.raises(measure.MeasureError):
            measure.bench_startup(tmp_path)


def test_offset_keeps_its_sign_and_follower_takes_the_magnitude(tmp_path):
    time = np.linspace(0, 100e-6, 1001)
    write_table(tmp_path / "tran.dat", {"time": time, "v(load)": np.full_like(time, 0.5988),
                                        "v(ref)": np.full_like(time, 0.6), "i(vdd)": np.full_like(time, -250e-6)})
    assert measure.bench_offset(tmp_path)["vos_mv"] == pytest.approx(-1.2)
    assert measure.bench_follower(tmp_path)["error_mv"] == pytest.approx(1.2)
    assert measure.bench_supply(tmp_path)["idd_ua"] == pytest.approx(250.0)


def test_ac_figures_of_a_known_loop(tmp_path):
    freqs = np.logspace(-2, 9, 441)
    s = 2j * np.pi * freqs
    # A0 = 1e5 with poles at 10 Hz and 1.2 MHz: the integrator alone crosses at 1 MHz
    gain = 1e5 / (1 + s / (2 * np.pi * 10)) / (1 + s / (2 * np.pi * 1.2e6))
    write_table(tmp_path / "outer.dat", {"frequency": freqs, "v(load)": gain, "v(ref)": np.ones_like(s)})
    # inner loop: unilateral probe with y12 / (y11 + y22) = 1e7 / s (crossing at 1.59 MHz, 90 degrees)
    y11, y22 = np.ones_like(s), np.ones_like(s)
    y12 = 2e7 / s
    total = y11 + y12 + y22
    write_table(tmp_path / "inner_v.dat", {"frequency": freqs, "v(cmo)": y11 / total, "i(vprobe)": -y11 * y22 / total})
    write_table(tmp_path / "inner_i.dat", {"frequency": freqs, "v(cmo)": 1 / total, "i(vprobe)": (y11 + y12) / total})
    figures = measure.bench_ac(tmp_path)
    x = 1e6 / 1.2e6
    # |A| = 1: (1e6 / f) / sqrt(1 + (f / 1.2e6)^2) = 1
    f = 1.2e6 * math.sqrt((-1 + math.sqrt(1 + 4 * x**2)) / 2)
    assert figures["gain_db"] == pytest.approx(100.0, abs=0.01)
    assert figures["ugf_khz"] == pytest.approx(f / 1e3, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(f / 1.2e6)), abs=0.3)
    assert figures["inner_ugf_mhz"] == pytest.approx(1e7 / (2 * np.pi) / 1e6, rel=0.01)
    assert figures["inner_pm_deg"] == pytest.approx(90.0, abs=0.5)


# SUPPLY REJECTION
# the deck's sweep: 20 points a decade from 10 Hz to 100 MHz
SWEEP = np.logspace(1, 8, 141)


def flat_with_dips(dips, floor_db=80.0, freqs=SWEEP):
    """Load ripple for a unit supply ripple: floor_db of rejection with dips (frequency, dB) centred on samples."""
    rejection_db = np.full_like(freqs, floor_db)
    for frequency, depth_db in dips:
        shape = np.exp(-(((np.log10(freqs) - np.log10(frequency)) / 0.1) ** 2))
        rejection_db = np.minimum(rejection_db, floor_db - (floor_db - depth_db) * shape)
    return 10 ** (-rejection_db / 20) * np.exp(0.3j)


def write_point(path, load=0.6001, ref=0.6):
    path.write_text(f" load v(load) v(ref)\n {load:.10e} {load:.10e} {ref:.10e}\n")


def psrr_run(path, vdd_load, vss_load, vdd_freqs=SWEEP, vss_freqs=SWEEP, vdd_ripple=1.0, vss_ripple=1.0):
    write_point(path / "psrr_op.dat")
    write_table(path / "psrr.dat", {"frequency": vdd_freqs, "v(load)": np.asarray(vdd_load, dtype=complex),
                                    "v(vdd)": np.ones(len(vdd_freqs)) * vdd_ripple + 0j})
    write_table(path / "psrr_vss.dat", {"frequency": vss_freqs, "v(load)": np.asarray(vss_load, dtype=complex),
                                        "v(vssb)": np.ones(len(vss_freqs)) * vss_ripple + 0j})


def test_psrr_of_a_few_typed_in_points(tmp_path, capsys):
    # Load ripple for a unit ripple on vdd: 80 dB to 100 Hz, 60 dB at 10 kHz and 100 kHz, 53.98 dB (2e-3) at
    # 200 kHz, 66.02 dB (5e-4) at 1 MHz; on vss: 20 dB at 100 kHz, 6.02 dB (0.5) at 1.5 MHz. The load and the
    # ripple carry phases, so only their magnitudes give these figures.
    write_point(tmp_path / "psrr_op.dat")
    write_table(tmp_path / "psrr.dat", {
        "frequency": np.array([10, 100, 10e3, 100e3, 200e3, 1e6, 100e6]),
        "v(load)": np.array([1e-4 * (0.6 + 0.8j), -1e-4, 1e-3j, 1e-3 * (-0.6 + 0.8j), 2e-3 * (0.8 - 0.6j), -5e-4j,
                             1e-5 * (0.6 - 0.8j)]),
        "v(vdd)": np.array([1, 1, 0.6 + 0.8j, 1, -1j, 1, 1], dtype=complex)})
    write_table(tmp_path / "psrr_vss.dat", {
        "frequency": np.array([10, 10e3, 100e3, 1.5e6, 100e6]),
        "v(load)": np.array([1e-3, -1e-2j, 0.1 * (0.8 + 0.6j), -0.5, 0.1j]),
        "v(vssb)": np.array([1, 1, -1, 0.6 - 0.8j, 1], dtype=complex)})
    figures = measure.bench_psrr(tmp_path)
    assert figures["psrr_1k_db"] == pytest.approx(70.0, abs=0.01)  # halfway on a log scale from 100 Hz to 10 kHz
    assert figures["psrr_100k_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["psrr_1m_db"] == pytest.approx(66.02, abs=0.01)
    assert figures["psrr_min_db"] == pytest.approx(53.98, abs=0.01)
    assert figures["vss_psrr_100k_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["vss_psrr_min_db"] == pytest.approx(6.02, abs=0.01)
    log = capsys.readouterr()
    assert "least vdd rejection 53.98 dB at 200 kHz" in log.err
    assert "least vss rejection 6.02 dB at 1.5 MHz" in log.err
    assert "=" not in log.err


def test_psrr_of_a_single_pole(tmp_path):
    # 80 dB at DC, falling 20 dB a decade from 100 Hz, on vdd; 70 dB flat on vss
    psrr_run(tmp_path, 1e-4 * (1 + 1j * SWEEP / 100), flat_with_dips([], 70.0))
    figures = measure.bench_psrr(tmp_path)
    assert figures["psrr_1k_db"] == pytest.approx(80 - 10 * math.log10(101), abs=0.02)
    assert figures["psrr_100k_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["psrr_1m_db"] == pytest.approx(0.0, abs=0.02)
    assert figures["psrr_min_db"] == pytest.approx(-40.0, abs=0.02)
    assert figures["vss_psrr_100k_db"] == pytest.approx(70.0, abs=0.02)
    assert figures["vss_psrr_min_db"] == pytest.approx(70.0, abs=0.02)


def test_least_rejection_in_either_order(tmp_path, capsys):
    early, late = 10 ** 3.0, 10 ** 6.3
    # the deeper dip first, then last; vss holds the other order, so crossed tables would show
    psrr_run(tmp_path, flat_with_dips([(early, 30.0), (late, 45.0)]), flat_with_dips([(early, 50.0), (late, 35.0)]))
    figures = measure.bench_psrr(tmp_path)
    assert figures["psrr_min_db"] == pytest.approx(30.0, abs=1e-3)
    assert figures["vss_psrr_min_db"] == pytest.approx(35.0, abs=1e-3)
    log = capsys.readouterr().err
    assert "least vdd rejection 30.00 dB at 1 kHz" in log
    assert "least vss rejection 35.00 dB at 2 MHz" in log

    psrr_run(tmp_path, flat_with_dips([(early, 45.0), (late, 30.0)]), flat_with_dips([(early, 35.0), (late, 50.0)]))
    figures = measure.bench_psrr(tmp_path)
    assert figures["psrr_min_db"] == pytest.approx(30.0, abs=1e-3)
    assert figures["vss_psrr_min_db"] == pytest.approx(35.0, abs=1e-3)
    log = capsys.readouterr().err
    assert "least vdd rejection 30.00 dB at 2 MHz" in log
    assert "least vss rejection 35.00 dB at 1 kHz" in log


def test_least_rejection_at_the_ends_of_the_sweep(tmp_path):
    # the least may fall on the first or the last point
    psrr_run(tmp_path, flat_with_dips([(10.0, 40.0)]), flat_with_dips([(1e8, 20.0)]))
    figures = measure.bench_psrr(tmp_path)
    assert figures["psrr_min_db"] == pytest.approx(40.0, abs=1e-3)
    assert figures["vss_psrr_min_db"] == pytest.approx(20.0, abs=1e-3)


@pytest.mark.parametrize("table", ["vdd", "vss"])
@pytest.mark.parametrize("freqs", [np.logspace(1, math.log10(50e6), 135), np.logspace(2, 8, 121)],
                         ids=["to 50 MHz", "from 100 Hz"])
def test_psrr_of_a_short_sweep_fails(tmp_path, table, freqs):
    load = flat_with_dips([], freqs=freqs)
    if table == "vdd":
        psrr_run(tmp_path, load, flat_with_dips([]), vdd_freqs=freqs)
    else:
        psrr_run(tmp_path, flat_with_dips([]), load, vss_freqs=freqs)
    with pytest.raises(measure.MeasureError):
        measure.bench_psrr(tmp_path)


@pytest.mark.parametrize("table", ["vdd", "vss"])
@pytest.mark.parametrize("ripple", [0.5, 2.0, 1 + 1e-5])
def test_psrr_of_a_ripple_other_than_one_fails(tmp_path, table, ripple):
    flat = flat_with_dips([])
    psrr_run(tmp_path, flat, flat, **{f"{table}_ripple": ripple})
    with pytest.raises(measure.MeasureError):
        measure.bench_psrr(tmp_path)


def test_psrr_ripple_off_at_one_point_fails(tmp_path):
    flat = flat_with_dips([])
    psrr_run(tmp_path, flat, flat)
    lines = (tmp_path / "psrr_vss.dat").read_text().splitlines()
    # the real part of the vss ripple at 10 kHz
    fields = lines[61].split()
    fields[3] = "5.0000000000e-01"
    lines[61] = " ".join(fields)
    (tmp_path / "psrr_vss.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_psrr(tmp_path)


@pytest.mark.parametrize("name", ["psrr.dat", "psrr_vss.dat", "psrr_op.dat"])
def test_psrr_without_a_table_fails(tmp_path, name):
    flat = flat_with_dips([])
    psrr_run(tmp_path, flat, flat)
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_psrr(tmp_path)


def test_psrr_of_a_truncated_table_fails(tmp_path):
    flat = flat_with_dips([])
    psrr_run(tmp_path, flat, flat)
    text = (tmp_path / "psrr.dat").read_text()
    (tmp_path / "psrr.dat").write_text(text[: len(text) // 2])
    with pytest.raises(measure.MeasureError):
        measure.bench_psrr(tmp_path)


def test_psrr_refuses_a_wrong_operating_point(tmp_path):
    flat = flat_with_dips([])
    psrr_run(tmp_path, flat, flat)
    (tmp_path / "psrr_op.dat").write_text(" vdd v(load) v(ref)\n 1.2 0.45 0.6\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_psrr(tmp_path)


def test_operating_point_table_must_hold_one_row(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_point(tmp_path / "absent.dat")
    (tmp_path / "two.dat").write_text(" v(load) v(ref)\n 0.6 0.6\n 0.6 0.6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_point(tmp_path / "two.dat")
    (tmp_path / "nan.dat").write_text(" v(load) v(ref)\n nan 0.6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_point(tmp_path / "nan.dat")


def test_main_fails_without_tables(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in measure.BENCHES:
        assert measure.main([bench]) != 0
    assert measure.main(["nokit"]) == 2


# DRIVE-SETTING CHANGE
def mode_table(path, bumps, drive=None, offset=0.1e-3, tau=0.5e-6):
    """Net at 0.6 V plus a fixed offset; at each change of high_drive it jumps by bump and decays."""
    time = np.linspace(0, 50e-6, 20001)
    load = np.full_like(time, 0.6 + offset)
    for edge, bump in zip(measure.MODE_EDGES, bumps):
        after = time >= edge
        load[after] += bump * np.exp(-(time[after] - edge) / tau)
    if drive is None:
        drive = np.where((time >= measure.MODE_EDGES[0]) & (time < measure.MODE_EDGES[1]), 1.2, 0.0)
    write_table(path / "mode.dat", {"time": time, "v(load)": load, "v(ref)": np.full_like(time, 0.6), "v(drive)": drive})


@pytest.mark.parametrize("bumps", [(2e-3, -0.5e-3), (0.5e-3, -2e-3)])
def test_mode_change_takes_the_larger_bump_in_either_order(tmp_path, bumps):
    mode_table(tmp_path, bumps)
    figures = measure.bench_mode(tmp_path)
    assert figures["deviation_mv"] == pytest.approx(2.0, rel=5e-3)
    # back within 0.6 mV of the reference with a 0.1 mV offset: a rise decays to 0.5 mV, a fall to 0.7 mV
    rest = 0.5e-3 if max(bumps, key=abs) > 0 else 0.7e-3
    assert figures["back_us"] == pytest.approx(0.5 * math.log(2e-3 / rest), rel=1e-2)


def test_mode_change_inside_the_band_is_back_at_once(tmp_path):
    mode_table(tmp_path, (0.3e-3, -0.3e-3))
    figures = measure.bench_mode(tmp_path)
    assert figures["deviation_mv"] == pytest.approx(0.3, rel=5e-3)
    assert figures["back_us"] == 0.0


def test_mode_change_without_a_toggle_fails(tmp_path):
    mode_table(tmp_path, (1e-3, -1e-3), drive=np.zeros(20001))
    with pytest.raises(measure.MeasureError):
        measure.bench_mode(tmp_path)


def test_mode_change_with_swapped_edges_fails(tmp_path):
    time = np.linspace(0, 50e-6, 20001)
    inverted = np.where((time >= measure.MODE_EDGES[0]) & (time < measure.MODE_EDGES[1]), 0.0, 1.2)
    mode_table(tmp_path, (1e-3, -1e-3), drive=inverted)
    with pytest.raises(measure.MeasureError):
        measure.bench_mode(tmp_path)


def test_mode_change_still_off_at_the_end_fails(tmp_path):
    mode_table(tmp_path, (1e-3, 5e-3), tau=50e-6)
    with pytest.raises(measure.MeasureError):
        measure.bench_mode(tmp_path)


def test_mode_change_without_a_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bench_mode(tmp_path)


# POWER-DOWN
def sleep_run(path, edge=10e-9, enable=None):
    """A typed sleep and wake: en rises at 60 us with the net at 0 V, falls at 120 us, rises at 140 us.
    The net reaches the reference 20 us after the first rise, steps 2 mV down at the fall, and rises
    3 mV above the reference 10 us after the second rise; the supply draws 30 nA in sleep."""
    time = np.arange(0, 200e-6, 20e-9)
    if enable is None:
        enable = np.interp(time, [0, 60e-6, 60e-6 + edge, 120e-6, 120e-6 + edge, 140e-6, 140e-6 + edge],
                           [0, 0, 1.2, 1.2, 0, 0, 1.2])
    load = np.where(time < 80e-6, 0.0, 0.6)
    load = np.where((time >= 120e-6 + edge) & (time < 150e-6), 0.598, load)
    load = np.where((time >= 150e-6) & (time < 151e-6), 0.603, load)
    current = np.where(time < 60e-6 + edge / 2, -30e-9, -200e-6)
    write_table(path / "sleep.dat", {"time": time, "v(load)": load, "v(ref)": np.full_like(time, 0.6),
                                     "v(enable)": enable, "i(vdd)": current})


@pytest.mark.parametrize("edge", [10e-9, 1e-6])
def test_sleep_figures_of_a_typed_run(tmp_path, edge):
    sleep_run(tmp_path, edge)
    figures = measure.bench_sleep(tmp_path)
    assert figures["pd_current_na"] == pytest.approx(30)
    assert figures["wake_us"] == pytest.approx(20 - edge / 2 * 1e6, abs=0.05)
    assert figures["sleep_edge_mv"] == pytest.approx(2, rel=1e-6)
    assert figures["wake_held_mv"] == pytest.approx(3 - 2, rel=1e-6)
    assert figures["held_peak_mv"] == pytest.approx(3, rel=1e-6)


def test_sleep_without_its_three_edges_fails(tmp_path):
    time = np.arange(0, 200e-6, 20e-9)
    sleep_run(tmp_path, enable=np.interp(time, [0, 60e-6, 60.01e-6], [0, 0, 1.2]))
    with pytest.raises(measure.MeasureError, match="edges"):
        measure.bench_sleep(tmp_path)
