"""ouray-tiles: SG13G2 analog layout primitives.

A cell is a placement record (record.py). draw.py turns it into layout on the
kit's SG13_dev PCells, spice.py turns the same record into a SPICE subcircuit.
"""
