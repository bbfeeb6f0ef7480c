# ==============================================================================
# __init__.py  Figures from ngspice output files
# ==============================================================================
"""Noise figure, stability factors, S-parameter figures, IIP3 and the rest.

The modules sparams, noise and iip3 run as post scripts of the sp, nf and
tone benches and print `name = value` figures. model fits the behavioural
model's parameters, timer judges the timer's co-simulation, flow reads the
timer's routed timing, and datasheet and plots write the datasheet.
"""

from measure.common import MeasurementError

__all__ = ["MeasurementError"]
