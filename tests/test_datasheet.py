import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import datasheet  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(f"{n:>18s}" for n in names)]
    lines += [" ".join(f"{x: .10e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_spectrum(path, freqs, load):
    """psrr.dat as the deck writes it: complex v(load) and v(vdd) as two columns each."""
    load = np.asarray(load, dtype=complex)
    lines = [" frequency v(load) v(load) v(vdd) v(vdd)"]
    lines += [f" {f:.10e} {v.real:.10e} {v.imag:.10e} 1.0 0.0" for f, v in zip(freqs, load)]
    path.write_text("\n".join(lines) + "\n")


def ramp_run(path, error_of_current, unloaded=0.6):
    """load.dat on the schedule of benches/load.sp, with the output error a function of the load current."""
    time = np.linspace(0, 12200e-6, 24401)
    knots = ([0, 100e-6, 2100e-6, 2110e-6, 2200e-6, 12200e-6], [0, 0, 600e-6, 0, 0, -1e-3])
    current = np.interp(time, *knots)
    write_table(path / "load.dat", {"time": time, "v(load)": unloaded + error_of_current(current), "i(vload)": current})


# PSRR
def test_psrr_of_the_stored_tt_run(tmp_path):
    for name in ("psrr.dat", "psrr_op.dat"):
        shutil.copy(CASES / "sheet_psrr_tt" / name, tmp_path)
    figures = datasheet.bench_psrr(tmp_path)
    assert figures["psrr_1k_db"] == pytest.approx(63.65, abs=0.01)
    assert figures["psrr_100k_db"] == pytest.approx(21.41, abs=0.01)
    assert figures["psrr_1m_db"] == pytest.approx(2.44, abs=0.01)


def test_psrr_of_a_single_pole(tmp_path):
    freqs = np.logspace(1, 8, 141)
    # 80 dB at DC, falling 20 dB a decade from 100 Hz
    write_spectrum(tmp_path / "psrr.dat", freqs, 1e-4 * (1 + 1j * freqs / 100))
    shutil.copy(CASES / "sheet_psrr_tt" / "psrr_op.dat", tmp_path)
    figures = datasheet.bench_psrr(tmp_path)
    assert figures["psrr_1k_db"] == pytest.approx(60, abs=0.1)
    assert figures["psrr_1m_db"] == pytest.approx(0, abs=0.1)


def test_psrr_refuses_a_wrong_operating_point(tmp_path):
    shutil.copy(CASES / "sheet_psrr_tt" / "psrr.dat", tmp_path)
    (tmp_path / "psrr_op.dat").write_text(" vdd v(load) v(ref)\n 1.2 0.45 0.6\n")
    with pytest.raises(MeasureError):
        datasheet.bench_psrr(tmp_path)


def test_operating_point_table_must_hold_one_row(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_point(tmp_path / "absent.dat")
    (tmp_path / "two.dat").write_text(" v(load) v(ref)\n 0.6 0.6\n 0.6 0.6\n")
    with pytest.raises(MeasureError):
        datasheet.read_point(tmp_path / "two.dat")
    (tmp_path / "nan.dat").write_text(" v(load) v(ref)\n nan 0.6\n")
    with pytest.raises(MeasureError):
        datasheet.read_point(tmp_path / "nan.dat")


# LOAD CURRENT
def test_load_current_of_a_resistive_output(tmp_path):
    # 4 Ohm either way: the output leaves 1 mV at 250 uA in both directions
    ramp_run(tmp_path, lambda current: -4.0 * current)
    figures = datasheet.bench_load(tmp_path)
    assert figures["load_sink_ua"] == pytest.approx(250, rel=1e-3)
    assert figures["load_source_ua"] == pytest.approx(250, rel=1e-3)


def test_load_current_where_the_output_collapses(tmp_path):
    # sinking, the output holds to 300 uA and then falls away; sourcing it is resistive
    def error(current):
        return np.where(current > 300e-6, -0.5, -2.0 * current)

    ramp_run(tmp_path, error)
    figures = datasheet.bench_load(tmp_path)
    assert figures["load_sink_ua"] == pytest.approx(300, abs=1)
    assert figures["load_source_ua"] == pytest.approx(500, rel=1e-3)


def test_load_current_fails_if_the_ramp_never_leaves_the_band(tmp_path):
    ramp_run(tmp_path, lambda current: -0.1 * current)
    with pytest.raises(MeasureError):
        datasheet.bench_load(tmp_path)



def test_load_current_of_a_short_run_fails(tmp_path):
    ramp_run(tmp_path, lambda current: -4.0 * current)
    lines = (tmp_path / "load.dat").read_text().splitlines()
    (tmp_path / "load.dat").write_text("\n".join(lines[:20000]) + "\n")
    with pytest.raises(MeasureError):
        datasheet.bench_load(tmp_path)
