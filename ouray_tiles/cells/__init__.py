"""The library's primitive cells, one file each. EXAMPLES maps the name of each
cell's example instance (a cell of the sign-off) to the function that builds
its record."""

from ouray_tiles.cells import cmos_switch, diffpair_interdigitated, guard_ring

EXAMPLES = {
    "guard_ring": guard_ring.example,
    "cmos_switch": cmos_switch.example,
    "diffpair_interdigitated": diffpair_interdigitated.example,
}
