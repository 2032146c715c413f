# Magic batch script: draws the tap and fill cells into $::env(VETRAMA_OUT).
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach f {tech/template.tcl src/views/paint.tcl src/views/frame.tcl src/views/infra.tcl src/views/write.tcl} {
    source [file join $root $f]
}
set out $::env(VETRAMA_OUT)
if {[catch {
    vetrama::infra::tap vetrama__tap_1
    vetrama::write::views vetrama__tap_1 $out
    foreach n {1 2 4 8} {
        vetrama::infra::fill vetrama__fill_$n $n
        vetrama::write::views vetrama__fill_$n $out
    }
} err]} {
    puts stderr "vetrama: infrastructure cells: $err"
    exit 1
}
quit -noprompt
