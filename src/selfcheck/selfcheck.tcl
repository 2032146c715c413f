# The self-check of bin/vetrama, Magic's part, run in the Magic process that drew the cell once
# its views are written: it judges the files written, not the cell in memory. The cell's GDS
# between two tap cells (as the check drc-taps-CELL wraps it, src/verify/wrap_taps.tcl) gets
# Magic drc(full); the cell's .mag is extracted for LVS (`ext2spice lvs`, as src/verify/extract.tcl
# does), and bin/vetrama then runs netgen on that netlist (src/verify/netgen_lvs.sh). A dirty cell
# is refused with one named line. Nothing here can be switched off.

namespace eval vetrama::selfcheck {
    variable TAP vetrama__tap_1
}

# cpu_ms: returns the CPU time (user + system) this process has used so far, in ms
# (/proc/self/stat fields 14 and 15, in the kernel's USER_HZ ticks of 10 ms).
proc vetrama::selfcheck::cpu_ms {} {
    set f [open /proc/self/stat]; set s [read $f]; close $f
    set rest [regexp -all -inline {\S+} [string range $s [expr {[string last ")" $s] + 1}] end]]
    return [expr {([lindex $rest 11] + [lindex $rest 12]) * 10}]
}

# forget CELL: removes CELL from Magic's memory (the edit cell moves to an empty scratch cell), so
# that the next load or GDS read takes it from its file; returns nothing. Magic's background DRC is
# caught up first: its queue of cells to check must hold none that is gone by the time drc_report
# runs `drc catchup` (Magic 8.3.629 once crashed there, SIGSEGV in DRCContinuous on a freed cell
# of that queue: einvn_4's build under make, reproducibly in one environment, never outside it).
proc vetrama::selfcheck::forget {cell} {
    load vetrama__selfcheck_scratch -silent
    drc catchup
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} { cellname delete $cell }
}

# extract_mag CELL MAG WORK: extracts a copy of the .mag file MAG in folder WORK; returns the path of
# its LVS netlist WORK/CELL.lay.spice.
proc vetrama::selfcheck::extract_mag {cell mag work} {
    forget $cell
    set out [file join $work $cell.lay.spice]
    file copy -force $mag [file join $work $cell.mag]
    set cwd [pwd]
    cd $work
    set bad [catch {
        load $cell -silent
        select top cell
        magic::extract all
        ext2spice lvs
        ext2spice -o $out
    } err]
    cd $cwd
    if {$bad || ![file exists $out]} { vetrama::netlist::fail $cell "self-check: extraction of $mag failed: $err" }
    forget $cell
    return $out
}

# tap_gds CELL WORK: draws the tap cell from the template (as src/views/make_infra.tcl does) and
# writes its views into WORK, for the check of CELL; returns the path of its GDS.
proc vetrama::selfcheck::tap_gds {cell work} {
    variable TAP
    vetrama::infra::tap $TAP
    set gds [vetrama::write::views $TAP $work]
    forget $TAP
    if {![file exists $gds]} { vetrama::netlist::fail $cell "self-check: the tap cell's GDS was not written" }
    return $gds
}

# drc_wrapped CELL GDS TAPGDS WORK: reads GDS and TAPGDS, places the cell between two taps as
# src/verify/wrap_taps.tcl does and runs Magic drc(full) over the wrapper (vv::drc_report, the
# report of src/verify/magic_drc.tcl) into WORK/drc.txt; returns {count tap_width_um}.
proc vetrama::selfcheck::drc_wrapped {cell gds tapgds work} {
    variable TAP
    vv::read_gds $TAP $tapgds
    vv::read_gds $cell $gds
    set top wrap__$cell
    vv::new_top $top
    set x 0.0
    foreach c [list $TAP $cell $TAP] {
        vv::place $c $x 0 N
        set x [expr {$x + [vv::width_of $c]}]
    }
    vv::set_boundary 0 0 $x [lindex [vv::bbox_of $TAP] 3]
    # drc(full) reads layers of the CIF output style `drc`: made current first, as drc(full)'s first
    # check would, but before drc(full) is loaded (a change of CIF style compiles the current DRC
    # style again: in bin/vetrama's Magic drc(none), which has no rules).
    cif ostyle drc
    set n [vv::drc_report $top [file join $work drc.txt]]
    return [list $n [vv::width_of $TAP]]
}

# first_error REPORT DX: returns the first error of the drc report REPORT as "RULE at x X0..X1,
# y Y0..Y1 um": the rule of the leftmost (then lowest) error box, and the box around that box and
# every box of the same rule touching it (Magic marks a spacing error on both sides of the gap),
# x shifted by -DX into the cell's own coordinates.
proc vetrama::selfcheck::first_error {report dx} {
    set f [open $report]; set lines [lrange [split [string trim [read $f]] \n] 1 end]; close $f
    set errs {}
    foreach l $lines {
        lassign [split [string map {" | " |} $l] |] why - box
        lappend errs [concat $box [list $why]]
    }
    set errs [lsort -real -index 0 [lsort -real -index 1 $errs]]
    lassign [lindex $errs 0] x0 y0 x1 y1 why
    set grown 1
    while {$grown} {
        set grown 0
        foreach e $errs {
            lassign $e a0 b0 a1 b1 w
            if {$w ne $why || $a0 > $x1 || $a1 < $x0 || $b0 > $y1 || $b1 < $y0} { continue }
            if {$a0 < $x0 || $b0 < $y0 || $a1 > $x1 || $b1 > $y1} {
                set x0 [expr {min($x0, $a0)}]; set y0 [expr {min($y0, $b0)}]
                set x1 [expr {max($x1, $a1)}]; set y1 [expr {max($y1, $b1)}]
                set grown 1
            }
        }
    }
    return [format "%s at x %.3f..%.3f, y %.3f..%.3f um" $why [expr {$x0 - $dx}] [expr {$x1 - $dx}] $y0 $y1]
}

# run CELL DIR: the self-check's Magic part on the views DIR/{mag,gds}/CELL.* just written, its
# work files in DIR/check: refuses the cell (named error) if drc(full) between taps finds any
# error; returns the path of the extracted LVS netlist, for bin/vetrama's netgen run.
proc vetrama::selfcheck::run {cell dir} {
    set t0 [vetrama::now_ms]; set c0 [cpu_ms]
    set work [file join $dir check]
    file delete -force $work
    file mkdir $work
    # forget's `drc catchup` runs in the style current until drc_wrapped: in bin/vetrama's Magic
    # drc(none), which has no rules, so it only empties the queue; drc(full) is compiled once, by
    # drc_report, after drc_wrapped has made the CIF style `drc` current.
    set spice [extract_mag $cell [file join $dir mag $cell.mag] $work]
    lassign [drc_wrapped $cell [file join $dir gds $cell.gds] [tap_gds $cell $work] $work] n dx
    puts [format "vetrama: %-8s %5d ms: Magic drc(full) between taps %d errors, extraction (cpu %d ms)" \
        check [expr {[vetrama::now_ms] - $t0}] $n [expr {[cpu_ms] - $c0}]]
    if {$n > 0} {
        vetrama::netlist::fail $cell [format "self-check: Magic drc(full) of the cell between two taps finds %d error%s; first: %s" \
            $n [expr {$n == 1 ? "" : "s"}] [first_error [file join $work drc.txt] $dx]]
    }
    return $spice
}
