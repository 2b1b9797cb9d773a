"""The sizer (architecture, section 6): capacitors, then the two-stage opamp, smallest drawn area first.

caps.py     kT/C and matching of the capacitor array, the CFCS tolerance, the 0.1 % habit and settle_mc needs
area.py     area model: the array from the generator's geometry, cmim and MOS footprints
devices.py  operating points of a device choice (gm/ID and L at tt) at every corner, from the device tables
model.py    the stage's analytic model per corner: gain, loop, slewing and settling, sampled noise
opamp.py    the search: array, device choices, currents and Miller capacitor
predict.py  per-corner predictions of the sized design (gurpa predict)
size.py     writes designs/NAME.toml with the binding constraint and margin of each block
"""
