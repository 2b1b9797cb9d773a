"""SPICE writers, one function per cell."""
