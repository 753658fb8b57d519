"""Clock blocks: sizes and schematics."""
