"""Layout generators (klayout.db, run under `klayout -zz -r` where kit PCells are needed)."""
