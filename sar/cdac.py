"""The switchback CDAC (architecture sections 3.1 and 3.3), so far one side's
capacitor array: for N bits, an (N-1)-bit reference DAC of groups b1 .. b(N-1)
of 1, 2, .. 2^(N-2) units and the sampling capacitor cs of one unit, 2^(N-1)
units in all, in the library's common-top array (cap_array_common_top: the top
plate x one TopMetal1 sheet, each group a bottom-plate net) on a
common-centroid map (assignment_common_centroid: each group of two or more
units in two halves, GROUP_l and GROUP_r, that a half turn about the array's
centre maps onto each other; b1 and cs at each other's image). The drivers,
the N side and the cells cdac6 .. cdac10 are not built yet.

Active array: 4 x 8 units at 6 bits, 8 x 8 at 7, 8 x 16 at 8, 16 x 16 at 9 and
16 x 32 at 10, in a one-unit dummy ring.
"""

from ouray_tiles.cells.cap_array import assignment_common_centroid, cap_array_common_top

SHAPES = {6: (4, 8), 7: (8, 8), 8: (8, 16), 9: (16, 16), 10: (16, 32)}


def group_sizes(n_bits):
    """{group: units}: b1 .. b(N-1) of 2^(k-1) units and cs of one."""
    if n_bits not in SHAPES:
        raise ValueError(f"the CDAC is built for 6 to 10 bits, not {n_bits}")
    sizes = {f"b{k}": 2 ** (k - 1) for k in range(1, n_bits)}
    sizes["cs"] = 1
    return sizes


def cdac_array(n_bits, name=None):
    """The record of one side's array; its nets: x, every half-group (and b1,
    cs), VSS (the dummies)."""
    rows, cols = SHAPES.get(n_bits, (None, None))
    name = name or f"cdac{n_bits}_array"
    grid, _ = assignment_common_centroid(group_sizes(n_bits), rows, cols, name)
    return cap_array_common_top(name, assignment=grid, top="x", dummy="VSS")


EXAMPLES = {"cdac10_array": lambda: cdac_array(10)}
