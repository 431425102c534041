# fillers ahead of the detailed router
filler_placement $::env(FILL_CELLS)
check_placement
