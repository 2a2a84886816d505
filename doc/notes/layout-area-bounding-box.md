# Area of the core inflated by a generator's bounding box

The first sign-off of the drawn core (`signoff run signoff/core.toml --only drc,lvs,pex`) gave core.area_um2 = 53324, while the layout spans 271 um by 118 um (31875 um²).

One of the kit's generator calls left its device's FIXED_BBOX property on the top cell, a box of 3.96 um by 9.9 um at x = 450 um. Magic writes that property into the GDS as a prBoundary shape (235/4), and the area figure takes the bounding box of everything in the top cell.

layout/core.tcl now removes FIXED_BBOX from the top cell before it writes the GDS. The area is 28068 um² (238.8 um by 117.5 um) for the layout as it stands.
