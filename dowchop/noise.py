# =============================================================================
# dowchop/noise.py
# Load-resistor share of the noise estimate
# =============================================================================

"""Noise of every resistor body in a noise bench's source plot.

Extraction renumbers devices, so the load resistors are found by the body
element that every res_high_po holds (NAME.rbody), not by their names.
"""

from __future__ import annotations

import re

import numpy as np

from .measure import MeasureError
from .rawfile import read_raw

BODY = re.compile(r"^(?:v\()?onoise_total_r\.(?P<device>.+)\.rbody\)?$", re.IGNORECASE)


def resistor_body_noise(path):
    """Root sum of squares of every resistor-body noise total in the plot, in V rms."""
    plot = read_raw(path).plot()
    bodies = [name for name in plot.names if BODY.match(name)]
    if not bodies:
        raise MeasureError(f"{path}: the plot holds no resistor-body noise")
    return float(np.sqrt(sum(float(np.abs(plot[name][0])) ** 2 for name in bodies))), len(bodies)
