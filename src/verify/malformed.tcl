# Magic batch: writes a malformed input for the harness: cell VV_CELL drawn with rails only
# and no boundary (no FIXED_BBOX, hence no 235/4 layer), to VV_OUT.
source [file join [file dirname [file normalize [info script]]] vmagic.tcl]
set cell [vv::arg CELL]
vv::new_top $cell
box values 0um 0um 0.46um 0.24um
paint metal1
vv::write_gds $cell [vv::arg OUT]
quit -noprompt
