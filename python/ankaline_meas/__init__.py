# ============================================================================
# __init__.py
# Measurements on Ankaline simulation results
# ============================================================================

import os

# Set before numpy loads, so that the harmonic-transfer solves take one core
# like every simulation run beside them.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from .wrdata import MeasurementError, read_wrdata  # noqa: E402

__all__ = ["MeasurementError", "read_wrdata"]
