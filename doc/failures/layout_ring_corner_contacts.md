# Substrate ring contacts too close at the corners

The first substrate rings of interp and replica ran a row of contacts along every side up to the corner, so the last contacts of a side and of its neighbour came closer than 0.18 um. KLayout's DRC reported four Cnt.b errors in each cell, all at the ring corners (`signoff run build/helper_resistors/core.toml --only drc,lvs,pex`).

The contacts of the vertical sides now stop 0.6 um short of their ends, and both cells pass DRC in the same run.
