# Magic Tcl helpers shared by the verification scripts (read, place, DRC report).
# Every failure goes through vv::fail: one line "vetrama: CELL: what", exit 1.

namespace eval vv {}

# fail MSG: prints "vetrama: MSG" on stderr and leaves Magic with status 1; returns never.
proc vv::fail {msg} {
    puts stderr "vetrama: $msg"
    flush stderr
    exit 1
}

# arg NAME ?DEFAULT?: returns the environment variable VV_NAME (or DEFAULT, or fails).
proc vv::arg {name {default ""}} {
    if {[info exists ::env(VV_$name)] && $::env(VV_$name) ne ""} { return $::env(VV_$name) }
    if {$default ne ""} { return $default }
    fail "harness: VV_$name not set"
}

# guard CELL BODY: runs BODY in the caller; any Tcl error becomes one named line; returns BODY's result.
proc vv::guard {cell body} {
    if {[catch {uplevel 1 $body} r]} {
        fail "$cell: [lindex [split $r \n] 0]"
    }
    return $r
}

# um_per_unit: returns microns per Magic internal unit.
proc vv::um_per_unit {} { return [cif scale out] }

# read_gds CELL PATH ?READONLY?: reads the GDS holding top cell CELL and checks its boundary;
# returns the cell's FIXED_BBOX as {x0 y0 x1 y1} in um.
proc vv::read_gds {cell path {readonly 1}} {
    if {![file readable $path]} { fail "$cell: GDS missing: $path" }
    gds readonly [expr {$readonly ? "true" : "false"}]
    if {[catch {gds read $path} r]} { fail "$cell: GDS unreadable: $path" }
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        fail "$cell: no cell named $cell in $path"
    }
    return [bbox_of $cell]
}

# bbox_of CELL: returns FIXED_BBOX of CELL in um {x0 y0 x1 y1}, failing if it has none.
proc vv::bbox_of {cell} {
    set fb ""
    catch {set fb [cellname property $cell FIXED_BBOX]}
    if {[llength $fb] != 4} {
        fail "$cell: no boundary (no FIXED_BBOX, no 235/4 boundary layer)"
    }
    set s [um_per_unit]
    set out {}
    foreach v $fb { lappend out [expr {round($v * $s * 1000.0) / 1000.0}] }
    return $out
}

# width_of CELL: returns the FIXED_BBOX width of CELL in um.
proc vv::width_of {cell} {
    lassign [bbox_of $cell] x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

# place CELL X Y ORIENT: places CELL in the edit cell so that its boundary occupies
# [X, X+w] x [Y, Y+h] (um); ORIENT is N, MX (upside down), MY (mirrored in x) or R180;
# returns the instance name.
proc vv::place {cell x y orient} {
    lassign [bbox_of $cell] x0 y0 x1 y1
    set w [expr {$x1 - $x0}]; set h [expr {$y1 - $y0}]
    switch -- $orient {
        N    { set o 0;   set px [expr {$x - $x0}];      set py [expr {$y - $y0}] }
        MY   { set o h;   set px [expr {$x + $x1}];      set py [expr {$y - $y0}] }
        MX   { set o v;   set px [expr {$x - $x0}];      set py [expr {$y + $y1}] }
        R180 { set o 180; set px [expr {$x + $x1}];      set py [expr {$y + $y1}] }
        default { fail "$cell: bad orientation $orient" }
    }
    return [getcell $cell $o child 0 0 parent [format %.3fum $px] [format %.3fum $py]]
}

# new_top NAME: starts an empty edit cell NAME; returns nothing.
proc vv::new_top {name} {
    catch {cellname delete $name}
    load $name -silent
    tech unlock *
}

# set_boundary X0 Y0 X1 Y1: sets FIXED_BBOX of the edit cell (um); returns nothing.
proc vv::set_boundary {x0 y0 x1 y1} {
    property dimension FIXED_BBOX [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
}

# write_gds CELL PATH: writes the edit cell CELL and its children to PATH, the parent holding only
# instances (as a placer's GDS merge does: no implant or npc fill between cells); returns PATH.
proc vv::write_gds {cell path} {
    file mkdir [file dirname $path]
    load $cell -silent
    cif *hier write disable
    cif *array write disable
    gds write $path
    if {![file exists $path]} { fail "$cell: GDS not written: $path" }
    return $path
}

# drc_report CELL REPORT: runs drc(full) over all of CELL and writes REPORT
# (first line "count N", then "rule | cell | x0 y0 x1 y1" in um); returns N.
proc vv::drc_report {cell report} {
    load $cell -silent
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set s [um_per_unit]
    set lines {}
    set n 0
    foreach {why boxes} [drc listall why] {
        foreach b $boxes {
            incr n
            set um {}
            foreach v $b { lappend um [format %.3f [expr {$v * $s}]] }
            lappend lines "$why | $cell | [join $um { }]"
        }
    }
    set f [open $report w]
    puts $f "count $n"
    foreach l $lines { puts $f $l }
    close $f
    return $n
}
