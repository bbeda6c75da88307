# ---------------------------------------------------------------------------
# __init__.py  measurement code of the lpf benches
# ---------------------------------------------------------------------------

import os

# Hold numpy's BLAS to one thread unless the caller set it, because benches run
# side by side on shared cores and these figures are small.
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")


class MeasError(Exception):
    """A measurement that cannot be made; no figure is given from partial data."""


from meas.raw import Raw, read  # noqa: E402  (MeasError must exist first)

__all__ = ["MeasError", "Raw", "read"]
