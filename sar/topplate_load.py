"""The kickback bench's load: one side's DAC top plate, drawn with the
library's cap_array until the core exists (the kickback bench then moves to
the core's real top plates).

C_X = 511 C + Cs + Cp per side (architecture section 3.1), with Cs = 1 C: 512
units of the core's unit capacitor (cap_cmim 1.6 um, the CDAC's unit) on one
top-plate net x, their bottom plates on one net b, which the bench ties to a
supply as the DAC's drivers hold the bottom plates in a bit cycle. 16 rows of
32 active units in a one-unit dummy ring; the array's own top-plate wiring
and fringe are in the extracted netlist and count in Cp.
"""

from ouray_tiles.cells.cap_array import cap_array

ROWS = 16
COLS = 32


def topplate_load(name="topplate_load"):
    """The record: ports x (top plate), b (bottom plates), VSS (the dummies)."""
    assignment = [["x"] * COLS for _ in range(ROWS)]
    return cap_array(name, assignment=assignment, bottom="b", dummy="VSS")


EXAMPLES = {"topplate_load": topplate_load}
