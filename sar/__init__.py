"""The first design built with the library: the analog core of a 10-bit
switchback SAR ADC. BLOCKS maps the name of each block to the function that
builds its record; GENERATORS adds the library's example cells, so that it
holds every cell the sign-off may list. SCHEMATIC_ONLY maps the blocks that
have no layout yet to theirs: the build writes their SPICE only."""

from ouray_tiles.cells import EXAMPLES as _CELL_EXAMPLES
from sar.cdac import EXAMPLES as _CDAC
from sar.comparator import EXAMPLES as _COMPARATOR
from sar.core import EXAMPLES as _CORE
from sar.core import SCHEMATIC_ONLY
from sar.switches import EXAMPLES as _SWITCHES
from sar.topplate_load import EXAMPLES as _TOPPLATE_LOAD

BLOCKS = {**_COMPARATOR, **_TOPPLATE_LOAD, **_CDAC, **_CORE, **_SWITCHES}
_twice = set(BLOCKS) & set(_CELL_EXAMPLES)
if _twice:
    raise ValueError(f"a block and a library cell share the name(s) {sorted(_twice)}")
GENERATORS = {**_CELL_EXAMPLES, **BLOCKS}
if set(SCHEMATIC_ONLY) & set(GENERATORS):
    raise ValueError(f"a block is both drawn and schematic-only: {sorted(set(SCHEMATIC_ONLY) & set(GENERATORS))}")
