"""Schematic, layout, Magic conversion and LEF abstract of each cell."""
