# Replica lost its resistors in the second GDS write

The first layout of the resistor arrays drew the unit once and wrote interp and then replica in one Magic session. interp matched, but LVS found no rppd in replica (`signoff extract build/helper_resistors/core.toml interp replica`: "rppd: 0 in the layout, 1 in the schematic"). The unit cell inside replica.gds had no pSD (14/0), and Magic reads an rppd only where poly, SalBlock, EXTBlock and pSD overlap. Magic drops pSD from a subcell in every GDS write after the first in one session, so writing interp twice gave the same loss in the second file.

layout/resistors.tcl now reloads the saved unit (`flush resistor_unit`) before each `gds write`. Both cells then pass DRC and match LVS (`signoff run build/helper_resistors/core.toml --only drc,lvs,pex`).
