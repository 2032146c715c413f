# Magic batch wrapper (check synth-no-switch): runs the Magic script $VV_SCRIPT as Magic would run
# it, with a read trace on Tcl's env array, and writes into $VV_ENVLOG the name of every environment
# variable the script reads, one a line ($::env(X), `info exists ::env(X)`, `array get ::env` all
# fire the trace). The two VV_ variables are read before the trace is set.
set vv_script $::env(VV_SCRIPT)
set vv_envlog [open $::env(VV_ENVLOG) w]
fconfigure $vv_envlog -buffering line

# vv_env_read ARRAY NAME OP: writes NAME to the log (the script may end in `quit` at any point, so
# every line is flushed); returns nothing.
proc vv_env_read {array name op} {
    puts $::vv_envlog $name
}

trace add variable ::env read vv_env_read
source $vv_script
