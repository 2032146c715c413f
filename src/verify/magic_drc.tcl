# Magic batch: Magic drc(full) on one GDS. Env: VV_CELL (top cell), VV_GDS, VV_REPORT.
# Writes VV_REPORT ("count N" then one line per error box, see vv::drc_report).
source [file join [file dirname [file normalize [info script]]] vmagic.tcl]
set cell [vv::arg CELL]
set gds [vv::arg GDS]
set report [vv::arg REPORT]
if {![file readable $gds]} { vv::fail "$cell: GDS missing: $gds" }
gds readonly false
vv::guard $cell { gds read $gds }
if {[lsearch -exact [cellname list allcells] $cell] < 0} { vv::fail "$cell: no cell named $cell in $gds" }
vv::guard $cell { vv::drc_report $cell $report }
quit -noprompt
