# Magic batch entry point of bin/vetrama: synthesises $env(VETRAMA_CELL) from
# $env(VETRAMA_SPICE) into $env(VETRAMA_OUT), then runs the self-check's Magic part on the views
# written (drc(full) between taps, extraction into $env(VETRAMA_OUT)/check, for bin/vetrama's
# netgen run); exits 1 with a named error on failure or on a dirty cell.
source [file join [file dirname [file normalize [info script]]] synth.tcl]
if {[catch {
    vetrama::synthesise $env(VETRAMA_SPICE) $env(VETRAMA_CELL) $env(VETRAMA_OUT)
    vetrama::selfcheck::run $env(VETRAMA_CELL) $env(VETRAMA_OUT)
} err]} {
    if {![string match "vetrama: *" $err]} { set err "vetrama: $env(VETRAMA_CELL): internal error: $err\n$::errorInfo" }
    puts stderr $err
    exit 1
}
quit -noprompt
