"""Measurements of grebe-tank's benches, read from ngspice raw files."""
