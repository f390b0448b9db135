"""Python that writes the Magic Tcl of each cell, and runs it."""
