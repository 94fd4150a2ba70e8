# ------------------------------------------------------------------
# step_fit.tcl  supply-step terms of the ramp from three steps
# ------------------------------------------------------------------
# A supply step puts a charge on the ramp (a jump A in volts) and an
# excess current that the mirror's gate filter lets decay with tau. The
# ramp is read m = 100 ns after its release, for steps s = 4, 60 and
# -300 ns from the release:
#   dv(s) = A [s >= 0] + G * integral from max(s, 0) to m of exp(-(t - s) / tau) dt

namespace eval step_fit {
    variable read_ns 100.0
    variable times   {4.0 60.0 -300.0}
}

proc step_fit::excess {s tau} {
    variable read_ns
    if {$s >= 0} {
        return [expr {$tau * (1.0 - exp(-($read_ns - $s) / $tau))}]
    }
    return [expr {$tau * (exp($s / $tau) - exp(-($read_ns - $s) / $tau))}]
}

proc step_fit::ratio {tau} {
    variable times
    lassign $times early middle before
    return [expr {[excess $before $tau] / ([excess $early $tau] - [excess $middle $tau])}]
}

# Returns {A G tau} from the ramp changes of the three steps, or an error.
proc step_fit::fit {d_early d_middle d_before} {
    variable times
    lassign $times early middle before
    if {$d_early == $d_middle} {
        error "the excess current left no trace"
    }

    # tau from the ratio of the step before the release to the other two
    set target [expr {$d_before / ($d_early - $d_middle)}]
    set low  10.0
    set high 1.0e5
    if {($target - [ratio $low]) * ($target - [ratio $high]) > 0} {
        error "no gate filter time fits the ratio $target"
    }
    for {set i 0} {$i < 100} {incr i} {
        set tau [expr {sqrt($low * $high)}]
        if {([ratio $tau] - $target) * ([ratio $low] - $target) > 0} {
            set low $tau
        } else {
            set high $tau
        }
    }

    set gain [expr {($d_early - $d_middle) / ([excess $early $tau] - [excess $middle $tau])}]
    set jump [expr {$d_early - $gain * [excess $early $tau]}]
    return [list $jump $gain $tau]
}
