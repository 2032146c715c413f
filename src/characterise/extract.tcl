# Magic batch: the simulation netlists of one cell from its layout.
# Env: VV_CELL, VV_LAYOUT (.mag or .gds), VV_OUT (folder). Writes VV_OUT/CELL.pex.spice
# (devices plus every parasitic capacitance, cthresh 0, and the wiring resistance of
# extresist) and VV_OUT/CELL.nopex.spice (devices only).
source [file join [file dirname [file dirname [file normalize [info script]]]] verify vmagic.tcl]
set cell [vv::arg CELL]
set lay [file normalize [vv::arg LAYOUT]]
set out [file normalize [vv::arg OUT]]
if {![file readable $lay]} { vv::fail "$cell: layout missing: $lay" }
file mkdir $out
cd $out
vv::guard $cell {
    if {[file extension $lay] eq ".gds"} {
        gds readonly true
        gds read $lay
    } else {
        # Work on a copy: extraction writes .ext files beside the layout it loads.
        file copy -force $lay [file join [pwd] [file tail $lay]]
    }
    if {[lsearch -exact [cellname list allcells] $cell] < 0} { load $cell -silent }
    load $cell -silent
    select top cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $cell.nopex.spice
    # A cell with no device (tap, fill) has no wiring resistance to extract (extresist fails on it).
    set f [open $cell.nopex.spice]; set devs [regexp -all -line {^X} [read $f]]; close $f
    if {$devs == 0} {
        file copy -force $cell.nopex.spice $cell.pex.spice
        quit -noprompt
    }
    extract do resistance
    extract all
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $cell.pex.spice
}
# sort_caps PATH: rewrites the netlist at PATH with its capacitor lines sorted by nodes and value
# and numbered in that order; returns their count. Magic writes them in an order that changes from
# run to run, which moved simulated delays in the fifth digit and every netlist hash.
proc sort_caps {path} {
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set caps {}; set at -1; set out {}
    foreach l $lines {
        if {[regexp {^C\d+ (.*)$} $l -> rest]} {
            if {$at < 0} { set at [llength $out] }
            lappend caps $rest
        } else {
            lappend out $l
        }
    }
    if {$at < 0} { return 0 }
    set sorted {}; set i 0
    foreach c [lsort $caps] { lappend sorted "C$i $c"; incr i }
    set f [open $path w]; puts -nonewline $f [join [concat [lrange $out 0 $at-1] $sorted [lrange $out $at end]] \n]; close $f
    return $i
}

foreach f [list $cell.nopex.spice $cell.pex.spice] {
    if {![file exists $f]} { vv::fail "$cell: extraction wrote no $f" }
    sort_caps $f
}
quit -noprompt
