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

# views CELL DIR: saves DIR/mag/CELL.mag, DIR/gds/CELL.gds and DIR/lef/CELL.lef into
# temporary names first and renames them only when all three are written, so a
# failure never leaves a partial set over a good one; returns the GDS path.
proc vetrama::write::views {cell dir} {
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
    cd $cwd
    file rename -force [file join $tmp $cell.mag] [file join $dir mag $cell.mag]
    file rename -force [file join $tmp $cell.gds] [file join $dir gds $cell.gds]
    file rename -force [file join $tmp $cell.lef] [file join $dir lef $cell.lef]
    file delete -force $tmp
    return [file join $dir gds $cell.gds]
}
