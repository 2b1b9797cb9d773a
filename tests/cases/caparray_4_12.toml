# Test case written for the layout tests: unequal C1 and C2 counts and a non-square unit.
[caparray]
unit_w = 5.0e-6
unit_l = 6.0e-6
c1_units = 4
c2_units = 12
rows = 4
cols = 8
dummy_rings = 1
guard_w = 0.78e-6
guard_space = 1.0e-6
