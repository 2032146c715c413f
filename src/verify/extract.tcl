# Magic batch: the LVS netlist of one cell. Env: VV_CELL, VV_LAYOUT (.mag or .gds), VV_OUT
# (SPICE path). Extraction files go beside VV_OUT; `ext2spice lvs` comes before any option.
source [file join [file dirname [file normalize [info script]]] vmagic.tcl]
set cell [vv::arg CELL]
set lay [file normalize [vv::arg LAYOUT]]
set out [file normalize [vv::arg OUT]]
if {![file readable $lay]} { vv::fail "$cell: layout missing: $lay" }
file mkdir [file dirname $out]
cd [file dirname $out]
vv::guard $cell {
    if {[file extension $lay] eq ".gds"} {
        gds readonly false
        gds read $lay
    } else {
        # Work on a copy: extraction writes .ext files beside the layout it loads.
        file copy -force $lay [file join [pwd] [file tail $lay]]
    }
    if {[file extension $lay] eq ".gds" && [lsearch -exact [cellname list allcells] $cell] < 0} {
        error "no cell named $cell in $lay"
    }
    load $cell -silent
    select top cell
    extract all
    ext2spice lvs
    ext2spice -o $out
}
if {![file exists $out]} { vv::fail "$cell: extraction wrote no netlist" }
quit -noprompt
