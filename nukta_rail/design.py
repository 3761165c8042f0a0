"""Design values that the trim procedure and the model take from the circuit."""

from nukta_rail import divider_table
from nukta_rail.trim import Design

# ptat_dac: a fixed leg of 61 units and binary legs of 1 to 16 units, so
# Isink(code) is proportional to 61 + code
DAC_FIXED_UNITS = 61
SINK_GAIN = tuple((DAC_FIXED_UNITS + code) / (DAC_FIXED_UNITS + 16) for code in range(32))

# Second-order term of the trimmed output at tt and 1.8 V, rounded from quadratic fits of
# the trim testbench's trimmed sweep (-40 to 125 C).
CURVATURE = -2.0e-6   # V/K^2

DESIGN = Design(
    tap_fraction=tuple(divider_table.K),
    sink_gain=SINK_GAIN,
    ptat_27=divider_table.P,
    curvature=CURVATURE,
)
