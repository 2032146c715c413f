# vetrama tap insertion: vetrama__tap_1 (n-tap to VPWR, p-tap to VGND) in a checkerboard.
# Latch-up (LU.2, LU.3): every diffusion within 15 um of a tap of its well. With taps every
# 14 um in a row and the next row offset by 7 um, no diffusion is farther than 7 um (plus
# the tap's half width) from a tap in its own row; 14 keeps a 1 um margin like sky130hd.
# Magic drc(full) on the merged GDS checks LU.2/LU.3 (tests/checks/block.sh).
tapcell -distance 14 -tapcell_master "$::env(TAP_CELL_NAME)"
