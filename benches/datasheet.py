"""Datasheet figures of the Kutvane benches that the locked rows do not read."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, column, mean_between, read_table, run_post  # noqa: E402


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


BENCHES = {"load": bench_load}


def main(argv=None):
    return run_post(BENCHES, "datasheet.py", argv)


if __name__ == "__main__":
    sys.exit(main())
