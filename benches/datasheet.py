"""Datasheet figures of the Kutvane benches that the locked rows do not read."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, column, interpolate_log, mean_between, read_table, run_post  # noqa: E402


def read_point(path):
    """The one row that wrdata writes from an operating point, by vector name."""
    table = read_table(path, least_rows=1)
    if any(len(values) != 1 for values in table.values()):
        raise MeasureError(f"{path}: expected a name line and one row")
    return {name: float(values[0].real) for name, values in table.items()}


# PSRR
PSRR_FREQUENCIES = {"psrr_1k_db": 1e3, "psrr_100k_db": 100e3, "psrr_1m_db": 1e6}


def bench_psrr(folder, op_band=5e-3):
    # an operating point off the follower's would give a rejection of some other circuit
    point = read_point(folder / "psrr_op.dat")
    error = abs(point.get("v(load)", math.nan) - point.get("v(ref)", math.nan))
    if not error <= op_band:
        raise MeasureError(f"operating point: load is {error * 1e3:.3g} mV from ref")

    table = read_table(folder / "psrr.dat")
    freqs = column(table, "frequency").real
    load = np.abs(column(table, "v(load)"))
    supply = np.abs(column(table, "v(vdd)"))
    if np.any(load <= 0) or np.any(supply <= 0):
        raise MeasureError("psrr.dat: a zero ripple")
    rejection = supply / load
    return {name: 20 * math.log10(interpolate_log(freqs, rejection, f)) for name, f in PSRR_FREQUENCIES.items()}


# LOAD CURRENT
# schedule of benches/load.sp: power-up, unloaded hold, sink ramp, recovery, source ramp
LOAD_UNLOADED = (80e-6, 100e-6)
LOAD_SINK = (100e-6, 2100e-6)
LOAD_SOURCE = (2200e-6, 12200e-6)


def largest_current(time, out, current, ramp, reference, band):
    """Load current where the output first leaves +-band of its unloaded value during a ramp.

    Raises if the output never leaves the band: the ramp was too short to find the limit.
    """
    if time[0] > ramp[0] or time[-1] < ramp[1] - 1e-12:
        raise MeasureError(f"ramp {ramp[0]:g} to {ramp[1]:g} s lies outside the run")
    inside = (time >= ramp[0]) & (time <= ramp[1])
    v, i = out[inside], current[inside]
    error = np.abs(v - reference)
    if error[0] > band:
        raise MeasureError(f"output is {error[0] * 1e3:.3g} mV off at the start of the ramp at {ramp[0]:g} s")
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        raise MeasureError(f"output stays within the band over the ramp ending at {ramp[1]:g} s; ramp further")
    k = outside[0]
    fraction = (band - error[k - 1]) / (error[k] - error[k - 1])
    return float(abs(i[k - 1] + fraction * (i[k] - i[k - 1])))


def bench_load(folder, band=1e-3):
    table = read_table(folder / "load.dat")
    time = column(table, "time").real
    out = column(table, "v(load)").real
    current = column(table, "i(vload)").real
    unloaded = mean_between(time, out, *LOAD_UNLOADED)
    return {
        "load_sink_ua": largest_current(time, out, current, LOAD_SINK, unloaded, band) * 1e6,
        "load_source_ua": largest_current(time, out, current, LOAD_SOURCE, unloaded, band) * 1e6,
    }


BENCHES = {"psrr": bench_psrr, "load": bench_load}


def main(argv=None):
    return run_post(BENCHES, "datasheet.py", argv)


if __name__ == "__main__":
    sys.exit(main())
