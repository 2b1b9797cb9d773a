"""Measurements that the project's benches run; each prints its figures as 'name = number'."""
