# vblock, PRE_FLOORPLAN_TCL and POST_PDN_TCL: every instance is dont_touch while the
# resizer works, so that it neither removes nor resizes the cells the block exists to
# exercise (it may still add buffers).
set_dont_touch [get_cells *]
