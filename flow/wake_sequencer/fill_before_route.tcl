# Fill the rows before detailed routing, so that the router checks the fill cells too.
# The flow's own fill step after routing then finds no empty site.
filler_placement $::env(FILL_CELLS)
check_placement
