[library]
cells = ["ve_buried_x1", "ve_crowded_x1"]
lef = ["tests/cases/pin_access/{cell}.lef"]
