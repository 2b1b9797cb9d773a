"""The sizer: capacitors, then the two-stage opamp and its switches, smallest drawn area first."""
