# ------------------------------------------------------------------
# step_fit.tcl  supply-step terms of the ramp from one step
# ------------------------------------------------------------------
# A supply step puts a charge on the ramp (a jump A in volts) and an
# excess current that the mirror's gate filter lets decay with tau. The
# 5 MHz ramp is stepped s = 4 ns after its release and read at three
# times t after the release, against a run without the step:
#   dv(t) = A + G * tau * (1 - exp(-(t - s) / tau))

namespace eval step_fit {
    variable step_ns 4.0
    variable read_ns {50.0 125.0 200.0}
}

proc step_fit::excess {t tau} {
    variable step_ns
    return [expr {$tau * (1.0 - exp(-($t - $step_ns) / $tau))}]
}

proc step_fit::ratio {tau} {
    variable read_ns
    lassign $read_ns first second third
    return [expr {([excess $third $tau] - [excess $second $tau]) / ([excess $second $tau] - [excess $first $tau])}]
}

# Returns {A G tau} from the ramp changes at the three reads, or an error.
proc step_fit::fit {d_first d_second d_third} {
    variable read_ns
    lassign $read_ns first second third
    if {$d_first == $d_second} {
        error "the excess current left no trace"
    }

    # tau from the curvature of the three reads
    # Reads up to 10 % past a straight line show no decay within them, so
    # tau is taken at its bound; more than that is no decaying current.
    set target [expr {($d_third - $d_second) / ($d_second - $d_first)}]
    set low  10.0
    set high 1.0e5
    if {$target <= [ratio $low] || $target > 1.1} {
        error "no gate filter time fits the ratio $target"
    }
    if {$target >= [ratio $high]} {
        set tau $high
    } else {
        for {set i 0} {$i < 100} {incr i} {
            set tau [expr {sqrt($low * $high)}]
            if {([ratio $tau] - $target) * ([ratio $low] - $target) > 0} {
                set low $tau
            } else {
                set high $tau
            }
        }
    }

    set gain [expr {($d_second - $d_first) / ([excess $second $tau] - [excess $first $tau])}]
    set jump [expr {$d_first - $gain * [excess $first $tau]}]
    return [list $jump $gain $tau]
}
