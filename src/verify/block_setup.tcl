#!/usr/bin/env tclsh
# tclsh block_setup.tcl ROOT [SPEC]: compares the timing setup every ORFS run of vblock uses with
# its statement in SPEC (default ROOT/spec/block.tsv; issue 25) and prints one line: "ok: ..."
# (exit 0) or the first row that differs, naming the run, the value, what the spec says and
# where the value was read (exit 1). ROOT is a checkout (or a copy of its flow/, lib/, mk/flow.mk
# and spec/). The runs are those mk/flow.mk makes (the configs it hands run_orfs.sh).
# What a run uses is read, not assumed (no flow runs):
#   - its ORFS variables as ORFS's own make resolves them for the run's config
#     (ROOT/flow/scripts/orfs_make.sh, the command line of run_orfs.sh, printing $(VAR) as
#     ORFS's print-VAR does);
#   - SDC_FILE evaluated in a Tcl interpreter in which every command that is not Tcl's records
#     its arguments (queries all_* and get_* return their own text as the object);
#   - the RC files ORFS sources (load.tcl: LAYER_PARASITICS_FILE, else $PLATFORM_DIR/setRC.tcl;
#     detail_place.tcl: $PLATFORM_DIR/setRC.tcl) evaluated the same way (set_layer_rc, set_wire_rc);
#   - the header of every Liberty of LIB_FILES, RCX_RULES by its sha256;
#   - the Tcl files the hook variables name, for OpenSTA's SDC commands (their names read from
#     `sta` itself) and set_layer_rc/set_wire_rc.
# Env: FLOW_HOME (default /opt/orfs/flow), VB_SETUP_WORK (the WORK_HOME given to ORFS's make, which
# prints and writes nothing there; default ROOT/build/test/block-setup).

set root [file normalize [lindex $argv 0]]
set spec_file [expr {[llength $argv] > 1 ? [file normalize [lindex $argv 1]] : "$root/spec/block.tsv"}]
if {![info exists ::env(FLOW_HOME)]} { set ::env(FLOW_HOME) /opt/orfs/flow }
set work [expr {[info exists ::env(VB_SETUP_WORK)] ? $::env(VB_SETUP_WORK) : "$root/build/test/block-setup"}]

# fail MSG: prints MSG and exits 1.
proc fail {msg} { puts $msg; exit 1 }

# spec_rows FILE: returns the rows of the spec as a list of {key value where}.
proc spec_rows {file} {
    if {[catch {open $file} f]} { fail "spec $file: cannot be read" }
    set rows {}
    foreach line [split [read $f] \n] {
        if {[string trim $line] eq "" || [string match #* $line]} continue
        set c [split $line \t]
        if {[llength $c] < 2} { fail "spec $file: row without a value: $line" }
        lappend rows [list [lindex $c 0] [string trim [lindex $c 1]] [string trim [lindex $c 2]]]
    }
    close $f
    return $rows
}

# spec_value KEY: returns the spec's value of KEY (fails naming it when absent).
proc spec_value {key} {
    foreach r $::rows { if {[lindex $r 0] eq $key} { return [lindex $r 1] } }
    fail "spec $::spec_file: no row $key"
}

# num_eq A B: returns 1 if A and B are numbers within the spec's tolerance of each other.
proc num_eq {a b} {
    if {![string is double -strict $a] || ![string is double -strict $b]} { return 0 }
    return [expr {abs($a - $b) <= $::tol * max(abs($a), abs($b))}]
}

# same A B: returns 1 if A and B are equal numbers (within tolerance) or equal strings.
proc same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} { return [num_eq $a $b] }
    return [expr {$a eq $b}]
}

# config_vars FILE: returns the names of the make variables FILE (and the files it includes
# through $(VETRAMA_ROOT)) assigns.
proc config_vars {file} {
    if {[catch {open $file} f]} { return {} }
    set names {}
    foreach line [split [read $f] \n] {
        if {[regexp {^\s*(?:export\s+|override\s+)*([A-Za-z_][A-Za-z0-9_]*)\s*(?::::?|\?|\+|!)?=} $line -> n]} {
            lappend names $n
        } elseif {[regexp {^\s*-?include\s+(.*)$} $line -> inc]} {
            set inc [string map [list {$(VETRAMA_ROOT)} $::root] [string trim $inc]]
            foreach i $inc { lappend names {*}[config_vars $i] }
        }
    }
    close $f
    return [lsort -unique $names]
}

# hook_names: returns the ORFS variables of the spec's `hooks` row (VAR* from variables.yaml).
proc hook_names {} {
    set names {}
    foreach clause [split [lindex [lsearch -inline -index 0 $::rows hooks] 2] ";"] {
        set w [string trim $clause]
        if {[lindex $w 0] ne "hooks"} continue
        foreach v [lrange $w 1 end] {
            if {[string match {*\**} $v]} {
                set y $::env(FLOW_HOME)/scripts/variables.yaml
                if {[catch {open $y} f]} { fail "ORFS's $y cannot be read (the hook variables $v)" }
                foreach line [split [read $f] \n] {
                    if {[regexp {^([A-Z0-9_]+):\s*$} $line -> n] && [string match $v $n]} { lappend names $n }
                }
                close $f
            } else { lappend names $v }
        }
    }
    return [lsort -unique $names]
}

# orfs_vars RUN CONFIG NAMES: returns a dict NAME -> value of the run's ORFS variables NAMES.
proc orfs_vars {run config names} {
    # One target printing them all as ORFS's print-VAR does (a target per variable costs 12 ms each).
    set rule "vb-setup-print: ; \$(foreach V,$names,\$(info \$V: \$(\$V)))@true"
    if {[catch {exec $::root/flow/scripts/orfs_make.sh $::root $config /dev/null/vblock_synth.v \
            $::work/$run --eval $rule vb-setup-print 2>@1} out]} {
        fail "run $run: ORFS's make could not resolve $config: [lindex [split $out \n] 0]"
    }
    set d [dict create]
    foreach line [split $out \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*): ?(.*)$} $line -> n v] && $n in $names} {
            dict set d $n [string trim $v]
        }
    }
    foreach n $names {
        if {![dict exists $d $n]} { fail "run $run: ORFS's make printed no value of $n" }
    }
    return $d
}

# Recording interpreter: every command that is not Tcl's appends {NAME ARG...} to ::log (queries
# all_* and get_* return "<NAME ARG...>" as their object, current_design with no argument the
# run's DESIGN_NAME). exit is refused.
proc rec_unknown {name args} {
    if {[regexp {^(all_|get_)} $name]} { return "<[string trim [join [concat $name $args]]]>" }
    if {$name eq "current_design" && $args eq ""} { return [dict get $::vars DESIGN_NAME] }
    lappend ::log [concat [list $name] $args]
    return ""
}

# run_recorded FILE: evaluates FILE in a recording interpreter; returns {ok LOG} or {error MSG}.
proc run_recorded {file} {
    set ::log {}
    set c [interp create]
    $c eval {rename unknown {}}
    interp alias $c unknown {} rec_unknown
    interp hide $c exit
    interp alias $c exit {} error "exit called"
    $c eval [list set ::env(FLOW_HOME) $::env(FLOW_HOME)]
    set r [catch {$c eval [list source $file]} msg opts]
    interp delete $c
    if {$r == 1} {
        set where [expr {[dict exists $opts -errorline] ? " (line [dict get $opts -errorline])" : ""}]
        return [list error "$msg$where"]
    }
    return [list ok $::log]
}

# parse_cmd CMD VALOPTS FLAGS: returns {OPTS POSITIONAL} of a recorded command (OPTS a dict of
# its options, flags set to 1), or {error MSG} for an option it does not know.
proc parse_cmd {cmd valopts flags} {
    set opts [dict create]; set pos {}
    set a [lrange $cmd 1 end]
    for {set i 0} {$i < [llength $a]} {incr i} {
        set w [lindex $a $i]
        if {[string match -* $w] && ![string is double -strict $w]} {
            if {$w in $valopts} { dict set opts $w [lindex $a [incr i]]
            } elseif {$w in $flags} { dict set opts $w 1
            } else { return [list error "option $w"] }
        } else { lappend pos $w }
    }
    return [list $opts $pos]
}

# clock_of OBJ: returns the clock name of a -clock argument (a name or <get_clocks NAME>).
proc clock_of {obj} {
    if {[regexp {^<get_clocks\s+(\S+)>$} $obj -> n]} { return [string trim $n "{}"] }
    return $obj
}

# sdc_cmds NAME: returns the recorded SDC commands named NAME.
proc sdc_cmds {name} { return [lsearch -all -inline -index 0 $::sdc $name] }

# liberty_head FILE: returns a dict of the library-level attributes of a Liberty (up to its first
# cell): attribute -> value, operating_conditions -> the names of its groups.
proc liberty_head {file} {
    if {[catch {open $file} f]} { return "" }
    set d [dict create operating_conditions {}]
    while {[gets $f line] >= 0} {
        if {[regexp {^\s*cell\s*\(} $line]} break
        if {[regexp {^\s*operating_conditions\s*\(\s*"?([^")]*)"?\s*\)} $line -> n]} {
            dict lappend d operating_conditions $n
        } elseif {[regexp {^\s*capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)} $line -> k u]} {
            dict set d capacitive_load_unit "[format %g $k][string tolower $u]"
        } elseif {[regexp {^\s*(\w+)\s*:\s*"?([^";]*)"?\s*;} $line -> k v]} {
            if {![dict exists $d $k]} { dict set d $k [string trim $v] }
        }
    }
    close $f
    if {[dict exists $d default_operating_conditions]} {
        dict set d operating_conditions [dict get $d default_operating_conditions]
    }
    return $d
}

# absent_clauses RUN WHERE: checks the clauses of a `none` row; returns "" or what is present.
proc absent_clauses {run where} {
    foreach clause [split $where ";"] {
        set w [string trim $clause]
        set items [lrange $w 1 end]
        switch -- [lindex $w 0] {
            sdc {
                foreach n $items {
                    set c [sdc_cmds $n]
                    if {$c ne ""} { return "$n in $::sdc_file: [lindex $c 0]" }
                }
            }
            orfs {
                foreach n $items {
                    if {[dict get $::vars $n] ne ""} { return "ORFS variable $n = [dict get $::vars $n]" }
                }
            }
            liberty {
                foreach lib $::libs {
                    foreach n $items {
                        if {[dict exists $::lib_head($lib) $n]} {
                            return "$n [dict get $::lib_head($lib) $n] in $lib"
                        }
                    }
                }
            }
            file {
                set p [subst_vars [lindex $items 0]]
                if {[file exists $p]} { return "$p exists (ORFS's load.tcl sources it)" }
            }
            hooks {
                foreach n $::hook_vars {
                    foreach file [dict get $::vars $n] {
                        set hit [hook_hit $file]
                        if {$hit ne ""} { return "$hit in $file ($n)" }
                    }
                }
            }
        }
    }
    return ""
}

# subst_vars TEXT: returns TEXT with every $NAME replaced by the run's variable NAME.
proc subst_vars {text} {
    set out ""
    while {[regexp -indices {\$([A-Za-z_][A-Za-z0-9_]*)} $text m n]} {
        append out [string range $text 0 [lindex $m 0]-1] [dget $::vars [string range $text {*}$n]]
        set text [string range $text [lindex $m 1]+1 end]
    }
    return $out$text
}

# hook_hit FILE: returns the first SDC or RC command (::setters) a Tcl file calls, or "".
proc hook_hit {file} {
    if {[file extension $file] ne ".tcl" || $file eq $::sdc_file || $file in [dict keys $::rcs]
            || [catch {open $file} f]} { return "" }
    set text [read $f]; close $f
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        foreach w [regexp -all -inline {[A-Za-z_][A-Za-z0-9_:]*} $line] {
            if {[dict exists $::setters $w]} { return $w }
        }
    }
    return ""
}

# sta_setters: returns a dict of the commands that set timing: OpenSTA's own commands (read from
# `sta`) named set_*, unset_*, create_*, delete_*, define_*, read_* or group_path, with
# set_layer_rc and set_wire_rc (OpenROAD's RC).
proc sta_setters {} {
    set f [file tempfile t sta_cmds.tcl]; puts $f {puts "CMDS [info commands]"}; close $f
    set r [catch {exec sta -no_init -exit $t 2>@1} out]
    file delete $t
    if {$r || ![regexp {CMDS ([^\n]*)} $out -> cmds]} {
        fail "OpenSTA (sta) did not list its commands: [lindex [split $out \n] 0]"
    }
    set tcl [interp create]; set builtin [$tcl eval {info commands}]; interp delete $tcl
    set d [dict create set_layer_rc 1 set_wire_rc 1]
    foreach c $cmds {
        if {$c ni $builtin && [regexp {^(set_|unset_|create_|delete_|define_|read_|group_path$)} $c]} {
            dict set d $c 1
        }
    }
    return $d
}

# check_sdc_row RUN KEY VALUE: compares one SDC row; returns "" or the difference.
proc check_sdc_row {run key value} {
    switch -- $key {
        clock_name - clock_period_ns - clock_waveform_ns - clock_sources {
            set cc [sdc_cmds create_clock]
            if {[llength $cc] != 1} { return "clock: [llength $cc] create_clock in $::sdc_file, spec/block.tsv: one" }
            lassign [parse_cmd [lindex $cc 0] {-name -period -waveform -comment} {-add}] o p
            if {$o eq "error"} { return "clock: create_clock $p not in the spec" }
            set per [expr {[dict exists $o -period] ? [dict get $o -period] : ""}]
            switch -- $key {
                clock_name {
                    set n [expr {[dict exists $o -name] ? [dict get $o -name] : $p}]
                    if {$n ne $value} { return "clock name '$n', spec/block.tsv '$value'" }
                }
                clock_period_ns {
                    if {![num_eq $per $value]} { return "clock period '$per' ns, spec/block.tsv $value" }
                }
                clock_waveform_ns {
                    set wf [expr {[dict exists $o -waveform] ? [dict get $o -waveform]
                                  : [list 0 [expr {$per / 2.0}]]}]
                    if {[llength $wf] != [llength $value]} { return "clock waveform {$wf} ns, spec/block.tsv {$value}" }
                    foreach a $wf b $value {
                        if {![num_eq $a $b] && !($a == 0 && $b == 0)} { return "clock waveform {$wf} ns, spec/block.tsv {$value}" }
                    }
                }
                clock_sources {
                    set want [expr {$value eq "none" ? "" : $value}]
                    if {$p ne $want} { return "clock sources '$p', spec/block.tsv '$value' (a virtual clock)" }
                }
            }
        }
        input_delay_ns - output_delay_ns {
            set dir [lindex [split $key _] 0]
            set what "$dir delay"
            set cc [sdc_cmds set_${dir}_delay]
            if {[llength $cc] != 1} { return "$what: [llength $cc] set_${dir}_delay in $::sdc_file, spec/block.tsv: one" }
            lassign [parse_cmd [lindex $cc 0] {-clock -reference_pin} {-clock_fall -level_sensitive
                -rise -fall -max -min -add_delay -network_latency_included -source_latency_included}] o p
            if {$o eq "error"} { return "$what: set_${dir}_delay $p not in the spec" }
            foreach k [dict keys $o] {
                if {$k ne "-clock"} { return "$what: set_${dir}_delay $k not in the spec" }
            }
            set clk [expr {[dict exists $o -clock] ? [clock_of [dict get $o -clock]] : ""}]
            if {$clk ne [spec_value clock_name]} { return "$what: -clock '$clk', spec/block.tsv [spec_value clock_name]" }
            if {[llength $p] != 2} { return "$what: set_${dir}_delay '[lrange [lindex $cc 0] 1 end]' is not VALUE OBJECTS" }
            lassign $p v obj
            if {$obj ne "<all_${dir}s>"} { return "$what on '$obj', spec/block.tsv on \[all_${dir}s\]" }
            if {![num_eq $v $value]} { return "$what $v ns, spec/block.tsv $value" }
        }
        output_load_pf {
            set cc [sdc_cmds set_load]
            if {[llength $cc] != 1} { return "output load: [llength $cc] set_load in $::sdc_file, spec/block.tsv: one" }
            lassign [parse_cmd [lindex $cc 0] {-corner} {-rise -fall -max -min -subtract_pin_load -pin_load -wire_load}] o p
            if {$o eq "error"} { return "output load: set_load $p not in the spec" }
            if {[dict size $o]} { return "output load: set_load [dict keys $o] not in the spec" }
            if {[llength $p] != 2} { return "output load: set_load '[lrange [lindex $cc 0] 1 end]' is not VALUE OBJECTS" }
            lassign $p v obj
            if {$obj ne "<all_outputs>"} { return "output load on '$obj', spec/block.tsv on \[all_outputs\]" }
            if {![num_eq $v $value]} { return "output load $v pF, spec/block.tsv $value" }
        }
        other_sdc {
            set known {current_design create_clock set_input_delay set_output_delay set_load}
            foreach r $::rows {
                if {[lindex $r 1] ne "none"} continue
                foreach clause [split [lindex $r 2] ";"] {
                    if {[lindex [string trim $clause] 0] eq "sdc"} { lappend known {*}[lrange [string trim $clause] 1 end] }
                }
            }
            foreach c $::sdc {
                if {[lindex $c 0] ni $known} { return "SDC command [lindex $c 0] not in spec/block.tsv: $c" }
            }
        }
    }
    return ""
}

# check_rc_row RUN KEY VALUE RC: compares one rc_* row with RC, an RC file's commands; returns "" or
# the difference.
proc check_rc_row {run key value rc} {
    lassign [split $key :] kind name
    set found {}
    foreach c $rc {
        lassign [parse_cmd $c {-layer -via -resistance -capacitance -corner} {-signal -clock}] o p
        if {$o eq "error"} { return "[lindex $c 0] $p not in the spec" }
        if {[dict exists $o -corner]} { return "[lindex $c 0] -corner [dict get $o -corner]: the spec states one corner" }
        set cmd [lindex $c 0]
        if {$kind eq "rc_layer" && $cmd eq "set_layer_rc" && [dict exists $o -layer] && [dict get $o -layer] eq $name} {
            set found [list [dget $o -resistance] [dget $o -capacitance]]
        } elseif {$kind eq "rc_via" && $cmd eq "set_layer_rc" && [dict exists $o -via] && [dict get $o -via] eq $name} {
            if {[dict exists $o -capacitance]} { return "via $name capacitance [dict get $o -capacitance] not in the spec" }
            set found [list [dget $o -resistance]]
        } elseif {$kind eq "rc_wire" && $cmd eq "set_wire_rc" && [dict exists $o -$name]} {
            set found [list [dget $o -layer]]
            if {[dict exists $o -resistance] || [dict exists $o -capacitance]} {
                return "set_wire_rc -$name with its own -resistance/-capacitance, spec/block.tsv -layer $value"
            }
        }
    }
    set what [string map {rc_layer "layer" rc_via "via" rc_wire "wire RC of"} $kind]
    if {$found eq ""} { return "$what $name: not set, spec/block.tsv {$value}" }
    if {[llength $found] != [llength $value]} { return "$what $name {$found}, spec/block.tsv {$value}" }
    foreach a $found b $value {
        if {![same $a $b]} { return "$what $name {$found}, spec/block.tsv {$value}" }
    }
    return ""
}

# dget D KEY: returns D's KEY, or "" when D has none.
proc dget {d k} { if {[dict exists $d $k]} { return [dict get $d $k] }; return "" }

# rc_extra RC: returns the first of RC (an RC file's commands) that no rc_* row states, or "".
proc rc_extra {rc} {
    foreach c $rc {
        lassign [parse_cmd $c {-layer -via -resistance -capacitance -corner} {-signal -clock}] o p
        if {$o eq "error"} continue
        set cmd [lindex $c 0]
        if {$cmd eq "set_layer_rc" && [dict exists $o -layer]} { set k rc_layer:[dict get $o -layer]
        } elseif {$cmd eq "set_layer_rc" && [dict exists $o -via]} { set k rc_via:[dict get $o -via]
        } elseif {$cmd eq "set_wire_rc" && [dict exists $o -signal]} { set k rc_wire:signal
        } elseif {$cmd eq "set_wire_rc" && [dict exists $o -clock]} { set k rc_wire:clock
        } else { return $c }
        if {[lsearch -index 0 $::rows $k] < 0} { return $c }
    }
    return ""
}

# ---------------------------------------------------------------------------------------------
set rows [spec_rows $spec_file]
set tol [spec_value tolerance_rel]
if {![string is double -strict $tol] || $tol < 0} { fail "spec $spec_file: tolerance_rel '$tol' is not a number" }
set runs {}
foreach r $rows { if {[regexp {^run:(.+)$} [lindex $r 0] -> n]} { lappend runs $n [lindex $r 1] } }
if {$runs eq ""} { fail "spec $spec_file: no run:NAME row" }

# The runs stated are the runs made: the configs mk/flow.mk hands run_orfs.sh.
if {[catch {open $root/mk/flow.mk} f]} { fail "$root/mk/flow.mk cannot be read (the block's runs)" }
set made [lsort [lmap {m c} [regexp -all -inline {run_orfs\.sh\s+\S+\s+\$\(CURDIR\)/(\S+)} [read $f]] { set c }]]
close $f
set stated [lsort [dict values $runs]]
if {$made ne $stated} { fail "mk/flow.mk runs ORFS on the configs {$made}, spec/block.tsv states {$stated}" }

set hook_vars [hook_names]
set setters [sta_setters]
set flow_vars {}
foreach r $rows { if {[regexp {^flow:(.+)$} [lindex $r 0] -> n]} { lappend flow_vars $n } }
set none_vars {}
foreach r $rows {
    foreach clause [split [lindex $r 2] ";"] {
        if {[lindex [string trim $clause] 0] eq "orfs"} { lappend none_vars {*}[lrange [string trim $clause] 1 end] }
    }
}
set cfg_vars {}
foreach {run cfg} $runs { lappend cfg_vars {*}[config_vars $root/$cfg] }
set names [lsort -unique [concat DESIGN_NAME SDC_FILE LIB_FILES PLATFORM_DIR LAYER_PARASITICS_FILE \
    RCX_RULES $hook_vars $flow_vars $none_vars $cfg_vars]]

# What each run uses: its variables, its SDC, its RC file, its Liberty headers.
array set run_data {}
foreach {run cfg} $runs {
    if {![file exists $root/$cfg]} { fail "run $run: its config $root/$cfg does not exist" }
    set vars [orfs_vars $run $root/$cfg $names]
    set sdc_file [dict get $vars SDC_FILE]
    if {$sdc_file eq ""} { fail "run $run: ORFS's SDC_FILE is empty (the constraint file read by the flow)" }
    if {![file isfile $sdc_file]} { fail "run $run: the constraint file $sdc_file (SDC_FILE) is missing" }
    set f [open $sdc_file]; set text [read $f]; close $f
    set body [regsub -all -line {^\s*#.*$} $text ""]
    if {[string trim $body] eq ""} { fail "run $run: the constraint file $sdc_file (SDC_FILE) is empty" }
    lassign [run_recorded $sdc_file] st sdc
    if {$st ne "ok"} { fail "run $run: the constraint file $sdc_file does not evaluate: $sdc" }
    # load.tcl sources LAYER_PARASITICS_FILE (else the platform's setRC.tcl); detail_place.tcl
    # always sources the platform's: each must state the spec's RC.
    set platform_rc [dict get $vars PLATFORM_DIR]/setRC.tcl
    set own_rc [dict get $vars LAYER_PARASITICS_FILE]
    if {$own_rc in [list "" $platform_rc]} { set rc_files [list $platform_rc "ORFS's load.tcl and detail_place.tcl"]
    } else { set rc_files [list $own_rc "ORFS's load.tcl" $platform_rc "ORFS's detail_place.tcl"] }
    set rcs {}
    foreach {rc_file by} $rc_files {
        if {![file isfile $rc_file]} { fail "run $run: the RC file $rc_file ($by sources it) is missing" }
        lassign [run_recorded $rc_file] st rc
        if {$st ne "ok"} { fail "run $run: the RC file $rc_file does not evaluate: $rc" }
        lappend rcs $rc_file $rc
    }
    set libs [dict get $vars LIB_FILES]
    if {$libs eq ""} { fail "run $run: ORFS's LIB_FILES is empty" }
    foreach lib $libs {
        set lib_head($lib) [liberty_head $lib]
        if {$lib_head($lib) eq ""} { fail "run $run: the Liberty $lib (LIB_FILES) cannot be read" }
    }
    set run_data($run) [list $vars $sdc_file $sdc $rcs $libs]
}

# use RUN: sets the globals the row checks read to what RUN uses (::rcs: RC file, its commands, ...).
proc use {run} {
    lassign $::run_data($run) ::vars ::sdc_file ::sdc ::rcs ::libs
}

# The rows in order, each for every run: the first difference is the answer. After the last
# rc_* row, an RC command no row states.
set corner "the RC paired with Liberty corner [spec_value liberty_corner]"
set last_rc [lindex [lsearch -all -regexp -index 0 $rows {^rc_}] end]
foreach r $rows {
    lassign $r key value where
    foreach {run cfg} $runs {
        use $run
        set d ""
        switch -glob -- $key {
            run:* - tolerance_rel - same_in_runs {}
            design {
                if {[dict get $vars DESIGN_NAME] ne $value} { set d "DESIGN_NAME '[dict get $vars DESIGN_NAME]', spec/block.tsv $value" }
                foreach c [sdc_cmds current_design] {
                    if {[lindex $c 1] ne $value} { set d "current_design '[lindex $c 1]' in $sdc_file, spec/block.tsv $value" }
                }
            }
            clock_* - input_delay_ns - output_delay_ns - output_load_pf - other_sdc {
                set d [check_sdc_row $run $key $value]
                if {$d ne "" && ![string match *$sdc_file* $d]} { set d "$d (SDC_FILE $sdc_file)" }
            }
            rc_* {
                foreach {rc_file rc} $::rcs {
                    set d [check_rc_row $run $key $value $rc]
                    if {$d ne ""} { set d "$corner: $d (RC file $rc_file)"; break }
                }
            }
            rcx_rules {
                set p [dict get $vars RCX_RULES]
                if {$p eq "" || ![file isfile $p]} { set d "$corner: RCX_RULES '$p' is missing, spec/block.tsv: $value"
                } else {
                    set h "sha256 [lindex [exec sha256sum $p] 0]"
                    if {$h ne $value} { set d "$corner: RCX_RULES $p ([string range $h 0 18]...) is not the spec's rules ([string range $value 0 18]...: $where)" }
                }
            }
            flow:* {
                set n [string range $key 5 end]
                if {![same [dict get $vars $n] $value]} { set d "ORFS variable $n '[dict get $vars $n]', spec/block.tsv $value" }
            }
            default {
                if {$value eq "none"} {
                    set d [absent_clauses $run $where]
                    if {$d ne ""} { set d "[string map {_ " "} $key]: $d, spec/block.tsv none" }
                } elseif {[lindex $where 0] eq "liberty"} {
                    set a [lindex $where 1]
                    foreach lib $libs {
                        set got [expr {[dict exists $lib_head($lib) $a] ? [dict get $lib_head($lib) $a] : "(absent)"}]
                        if {![same $got $value]} {
                            set d "[string map {_ " "} [regsub {_(ns|pf)$} $key ""]] ($a) '$got' in $lib, spec/block.tsv $value"
                            if {$key eq "liberty_corner"} { set d "$d (spec/block.tsv pairs its RC with $value only)" }
                            break
                        }
                    }
                } else { fail "spec $spec_file: row $key: the check does not know how to read it" }
            }
        }
        if {$d ne ""} { fail "run $run: $d" }
    }
    if {[lsearch -exact $rows $r] == $last_rc} {
        foreach {run cfg} $runs {
            use $run
            foreach {rc_file rc} $::rcs {
                set x [rc_extra $rc]
                if {$x ne ""} { fail "run $run: $corner: '$x' in $rc_file is not in spec/block.tsv" }
            }
        }
    }
    if {$key eq "same_in_runs"} {
        set first [lindex $runs 0]
        foreach n [lsort -unique $cfg_vars] {
            if {$n in $value} continue
            set v0 [dict get [lindex $run_data($first) 0] $n]
            foreach {run cfg} $runs {
                set v [dict get [lindex $run_data($run) 0] $n]
                if {$v ne $v0} { fail "ORFS variable $n differs between the runs: $first '$v0', $run '$v' (spec/block.tsv same_in_runs)" }
            }
        }
    }
}
set period [spec_value clock_period_ns]
puts "ok: [join [dict keys $runs] ", "] use the stated setup: [spec_value clock_name] ${period} ns, delays in/out [spec_value input_delay_ns]/[spec_value output_delay_ns] ns, load [spec_value output_load_pf] pF, no input transition, derate or limit of their own, [spec_value liberty_corner] with the sky130hd layer RC and RCX rules ([llength $rows] rows)"
