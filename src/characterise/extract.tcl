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
# value_3g V: returns the SPICE value V (a number with an optional scale suffix, "0.23892f")
# at three significant digits ("0.239f"), or V unchanged if it is not one plain number. Magic
# sums a node's capacitance in an order that moves with its memory layout, so a value now and
# then differs in the fifth digit between runs and machines (seen: 0.23892f and 0.23891f), which
# moved the Liberty tables in their sixth digit; extraction is not that exact anyway.
proc value_3g {v} {
    if {![regexp {^(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $v -> num suffix]} { return $v }
    set r [format %.3g $num]
    if {[string match {*[eE]*} $r]} { return $v }
    return $r$suffix
}

# canonical_parasitics PATH: rewrites the netlist at PATH with each capacitor's and resistor's two
# nodes in sorted order and its value at three significant digits (value_3g), the lines of each
# kind sorted by nodes and value and numbered in that order; returns how many lines it rewrote.
# Magic writes both the order of the lines and the order of a coupling capacitor's two nodes
# differently from run to run and from one working folder to another (seen: "C0 A TE_B" beside
# "C5 TE_B A"), which moved delays in the fifth digit and every netlist hash. Both elements are
# symmetric, so the rewritten netlist is the same circuit.
proc canonical_parasitics {path} {
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set elems [dict create C {} R {}]; set at [dict create]; set out {}
    foreach l $lines {
        if {[regexp {^([CR])\d+ (\S+) (\S+) (.*)$} $l -> kind n1 n2 rest]} {
            if {![dict exists $at $kind]} { dict set at $kind [llength $out]; lappend out "@$kind" }
            dict lappend elems $kind "[lsort [list $n1 $n2]] [value_3g $rest]"
        } else {
            lappend out $l
        }
    }
    set n 0; set result {}
    foreach l $out {
        if {$l ni {@C @R}} { lappend result $l; continue }
        set kind [string index $l 1]; set i 0
        foreach e [lsort [dict get $elems $kind]] { lappend result "$kind$i $e"; incr i; incr n }
    }
    set f [open $path w]; puts -nonewline $f [join $result \n]; close $f
    return $n
}

foreach f [list $cell.nopex.spice $cell.pex.spice] {
    if {![file exists $f]} { vv::fail "$cell: extraction wrote no $f" }
    canonical_parasitics $f
}
quit -noprompt
