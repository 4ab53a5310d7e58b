# Fill before detailed routing

# Place the fill cells now, so the detailed router sees them
filler_placement $::env(FILL_CELLS)
check_placement
