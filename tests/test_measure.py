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


def test_main_fails_without_tables(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in measure.BENCHES:
        assert measure.main([bench]) != 0
    assert measure.main(["nokit"]) == 2
