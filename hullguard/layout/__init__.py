"""Cell generator: schematic reading, placement, routing, drawing and LEF."""
