"""Hand analysis of the clock blocks."""
