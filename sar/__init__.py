"""The first design built with the library: the analog core of a 10-bit
switchback SAR ADC. BLOCKS maps the name of each block to the function that
builds its record; GENERATORS adds the library's example cells, so that it
holds every cell the sign-off may list."""

from ouray_tiles.cells import EXAMPLES as _CELL_EXAMPLES
from sar.cdac import EXAMPLES as _CDAC
from sar.comparator import EXAMPLES as _COMPARATOR
from sar.topplate_load import EXAMPLES as _TOPPLATE_LOAD

BLOCKS = {**_COMPARATOR, **_TOPPLATE_LOAD, **_CDAC}
_twice = set(BLOCKS) & set(_CELL_EXAMPLES)
if _twice:
    raise ValueError(f"a block and a library cell share the name(s) {sorted(_twice)}")
GENERATORS = {**_CELL_EXAMPLES, **BLOCKS}
