# Writing a finished cell's views: .mag, GDS and a LEF macro.

namespace eval vetrama::write {}

# zero_dates PATH: rewrites the GDS file PATH with every BGNLIB/BGNSTR date set to zero (Magic stamps
# the modification time), so that two builds of a cell are byte-identical; returns PATH.
proc vetrama::write::zero_dates {path} {
    set f [open $path rb]; set data [read $f]; close $f
    set pos 0; set n [string length $data]
    while {$pos + 4 <= $n} {
        binary scan $data @${pos}Su1cu1 len rtype
        if {$len < 4} { break }
        # 0x01 BGNLIB, 0x05 BGNSTR: twelve 2-byte date fields.
        if {$rtype == 1 || $rtype == 5} {
            set data [string replace $data [expr {$pos + 4}] [expr {$pos + 27}] [binary format x24]]
        }
        incr pos $len
    }
    set f [open $path wb]; puts -nonewline $f $data; close $f
    return $path
}

# lef_cuts PATH CELL RECTS: rewrites the LEF macro at PATH with an OBS on layer mcon for every viali
# rectangle of RECTS ({type net x0 y0 x1 y1}, um); returns the number of cuts written. Magic 8.3.629
# writes no cut layer, and a block router that does not see the cell's mcon can drop its own via
# partly over one of the same net (a non-square cut: ct.1).
proc vetrama::write::lef_cuts {path cell rects} {
    set lines {}
    foreach r $rects {
        lassign $r type net x0 y0 x1 y1
        if {$type ne "viali"} { continue }
        lappend lines [format "        RECT %.3f %.3f %.3f %.3f ;" $x0 $y0 $x1 $y1]
    }
    if {![llength $lines]} { return 0 }
    set lines [lsort -unique $lines]
    set f [open $path]; set text [read $f]; close $f
    set block "      LAYER mcon ;\n[join $lines \n]\n"
    set end [string first "END $cell" $text]
    set obs [string first "  OBS\n" $text]
    if {$obs >= 0 && $obs < $end} {
        # Before the OBS's own END (the last "  END\n" ahead of "END CELL").
        set at [string last "  END\n" [string range $text 0 $end]]
        set text [string range $text 0 [expr {$at - 1}]]$block[string range $text $at end]
    } else {
        set text "[string range $text 0 [expr {$end - 1}]]  OBS\n${block}  END\n[string range $text $end end]"
    }
    set f [open $path w]; puts -nonewline $f $text; close $f
    return [llength $lines]
}

# views CELL DIR ?RECTS?: saves DIR/mag/CELL.mag, DIR/gds/CELL.gds and DIR/lef/CELL.lef (with
# the mcon cuts of RECTS, see lef_cuts) into
# temporary names first and renames them only when all three are written, so a
# failure never leaves a partial set over a good one; returns the GDS path.
proc vetrama::write::views {cell dir {rects {}}} {
    foreach sub {mag gds lef} { file mkdir [file join $dir $sub] }
    set tmp [file join $dir tmp.$cell.[pid]]
    file mkdir $tmp
    set cwd [pwd]
    cd $tmp
    save $cell
    # A fixed date stamp: two builds of a cell give byte-identical GDS.
    gds datestamp 0
    gds write $cell.gds
    zero_dates $cell.gds
    lef write $cell.lef
    lef_cuts $cell.lef $cell $rects
    cd $cwd
    file rename -force [file join $tmp $cell.mag] [file join $dir mag $cell.mag]
    file rename -force [file join $tmp $cell.gds] [file join $dir gds $cell.gds]
    file rename -force [file join $tmp $cell.lef] [file join $dir lef $cell.lef]
    file delete -force $tmp
    return [file join $dir gds $cell.gds]
}
