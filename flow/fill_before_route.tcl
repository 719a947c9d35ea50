# fillers go in ahead of detailed routing, so its violation count covers them
filler_placement $::env(FILL_CELLS)
check_placement
