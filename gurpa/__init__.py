"""GURPA: residue stages of pipeline ADCs on IHP SG13G2 3.3 V devices, smallest area first."""

__version__ = "0.1.0"
