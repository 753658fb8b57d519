"""Layout generators, run inside KLayout."""
