"""Common-centroid npn13G2 pair."""

from aeglay import cells
from aeglay.layout import npn_group


def build(layout, size=cells.NpnPairSize()):
    """Draw the pair in a new top cell and return its record."""
    return npn_group.build(layout, cells.npn_pair_group(size))
