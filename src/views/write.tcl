# Writing a finished cell's views: .mag, GDS and a LEF macro.

namespace eval vetrama::write {}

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
    gds write $cell.gds
    lef write $cell.lef
    cd $cwd
    file rename -force [file join $tmp $cell.mag] [file join $dir mag $cell.mag]
    file rename -force [file join $tmp $cell.gds] [file join $dir gds $cell.gds]
    file rename -force [file join $tmp $cell.lef] [file join $dir lef $cell.lef]
    file delete -force $tmp
    return [file join $dir gds $cell.gds]
}
