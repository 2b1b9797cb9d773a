"""Circuits of the stage cells, read from the design by both the SPICE and the GDS writers."""
