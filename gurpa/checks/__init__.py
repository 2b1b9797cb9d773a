"""Layout checks of the capacitor array cfcs_caparray.

| Module | Command |
|--------|---------|
| guard_ring | python -m gurpa.checks.guard_ring GDS [--cell NAME] |
| common_centroid | python -m gurpa.checks.common_centroid GDS [--cell NAME] [--tol-um 0.01] |

Each module has check(path, ...) -> Result(ok, lines).
"""
