"""Hand-over views of the blocks."""
