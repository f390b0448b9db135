"""Sizing of the cells from the spec and the gm/ID tables."""
