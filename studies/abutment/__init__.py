"""Agreement of the abutment check with Magic and the kit's KLayout deck on generated junctions."""
