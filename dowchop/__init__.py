# =============================================================================
# dowchop/__init__.py
# Measurement package of the dowchop slicer
# =============================================================================

from .measure import (
    BisectionReadout,
    MeasureError,
    PhaseOffsets,
    Threshold,
    bisection_readout,
    bisection_steps,
    bisection_threshold,
    crossing_time,
    edge_delay,
    phase_offsets,
    staircase_threshold,
    worst_case,
)
from .rawfile import Plot, RawFile, RawFileError, read_raw

__all__ = [
    "BisectionReadout",
    "MeasureError",
    "PhaseOffsets",
    "Plot",
    "RawFile",
    "RawFileError",
    "Threshold",
    "bisection_readout",
    "bisection_steps",
    "bisection_threshold",
    "crossing_time",
    "edge_delay",
    "phase_offsets",
    "read_raw",
    "staircase_threshold",
    "worst_case",
]
