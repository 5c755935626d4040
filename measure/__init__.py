# ---------------------------------------------------------------------------
# measure/__init__.py   numpy measurements of the RF benches
# ---------------------------------------------------------------------------
"""Measurements made on the transient runs of the RF benches.

A run is read from an ngspice raw file, resampled onto a uniform grid and
measured over whole periods of the input. The benches call python3 -m measure.
"""

import os

# numpy's OpenBLAS starts a thread per core at import, which costs more CPU
# than a whole measurement on a shared machine. No BLAS routine is used, so
# one thread is asked for unless the caller has chosen.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")


class MeasureError(Exception):
    """A run that can't be read, or a figure that can't be measured."""


from measure.rawfile import read
from measure.spectrum import components, dbc, dbm, resample
from measure.phase import beat, locked, lockin, phase_slices, ripple_phase, settle_time
from measure.startup import StartupFailed, startup, supply_settle
from measure.worst import all_locked, lowest_power, withhold, worst_dbc
from measure.adler import adler, pulled_range
from measure.tank import tank
