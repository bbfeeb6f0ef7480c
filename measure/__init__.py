# ==============================================================================
# __init__.py  Figures from ngspice output files
# ==============================================================================
"""Noise figure, stability factors, S-parameter figures and IIP3.

The modules sparams and noise run as post scripts of the sp and nf
benches and print `name = value` figures. iip3 serves the model bench.
"""

from measure.common import MeasurementError

__all__ = ["MeasurementError"]
