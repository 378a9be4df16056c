import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import datasheet  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(f"{n:>18s}" for n in names)]
    lines += [" ".join(f"{x: .10e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ramp_run(path, error_of_current, unloaded=0.6):
    """load.dat on the schedule of benches/load.sp, with the output error a function of the load current."""
    time = np.linspace(0, 12200e-6, 24401)
    knots = ([0, 100e-6, 2100e-6, 2110e-6, 2200e-6, 12200e-6], [0, 0, 600e-6, 0, 0, -1e-3])
    current = np.interp(time, *knots)
    write_table(path / "load.dat", {"time": time, "v(load)": unloaded + error_of_current(current), "i(vload)": current})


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
