"""Extraction with klayout-pex."""
