"""Measurements that the project's benches run (each prints figures as 'bench.name = number')."""
