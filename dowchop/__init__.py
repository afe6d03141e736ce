# =============================================================================
# dowchop/__init__.py
# Measurement package of the dowchop slicer
# =============================================================================

from importlib import import_module

_EXPORTS = {
    "BisectionReadout":    "measure",
    "MeasureError":        "measure",
    "PhaseOffsets":        "measure",
    "Threshold":           "measure",
    "bisection_readout":   "measure",
    "bisection_steps":     "measure",
    "bisection_threshold": "measure",
    "crossing_time":       "measure",
    "edge_delay":          "measure",
    "phase_offsets":       "measure",
    "staircase_threshold": "measure",
    "worst_case":          "measure",
    "Plot":                "rawfile",
    "RawFile":             "rawfile",
    "RawFileError":        "rawfile",
    "read_raw":            "rawfile",
}

__all__ = sorted(_EXPORTS)


# Names are imported on first use, so that `python3 -m dowchop.measure`
# does not find its own module already loaded by the package.
def __getattr__(name):
    if name not in _EXPORTS:
        raise AttributeError(f"module 'dowchop' has no attribute '{name}'")
    return getattr(import_module(f".{_EXPORTS[name]}", __name__), name)
