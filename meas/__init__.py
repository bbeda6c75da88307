"""Measurement code of the lpf filter: reads ngspice raw files and computes the
figures that the benches print (cutoff, signed DC gain, THD, tone amplitudes).

Every failure to measure raises MeasError; a figure is never made up from
partial data.
"""

import os

# One thread for numpy's linear algebra, unless the caller set it: benches run
# side by side on shared cores, and these figures are small.
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")


class MeasError(Exception):
    """A measurement that cannot be made (bad input, no crossing, short record)."""


from meas.raw import Raw, read  # noqa: E402  (MeasError must exist first)

__all__ = ["MeasError", "Raw", "read"]
