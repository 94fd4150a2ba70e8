# ------------------------------------------------------------------
# post_grt.tcl  clock waveform back after global routing
# ------------------------------------------------------------------

# The stock reference SDC step recreates each clock with its period only,
# so the later stages would see a 50 % duty cycle. The clocks are made
# again from the SDC's own create_clock lines. The rest of the SDC is not
# read again, because OpenSTA can crash once an input delay with a
# reference pin has been replaced.
set in [open $::env(SYNC_SDC_FILE)]
foreach line [split [read $in] \n] {
    if {[regexp {^\s*create_clock\s} $line]} {
        eval $line
    }
}
close $in
set_propagated_clock [all_clocks]
