#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# sweep.tcl  carrier and ripple sweep records to their limits
# ------------------------------------------------------------------

proc fail {message} {
    puts stderr "sweep: $message"
    exit 1
}

# Largest voltage across a device, from the absolute maximum ratings
set rating_v 1.32

# ------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------
set kind {}
set logs {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    switch -- $word {
        -kind   { set kind [lindex $argv [incr i]] }
        default { lappend logs $word }
    }
}
if {$kind ni {carrier ripple}} {
    fail "usage: sweep.tcl -kind carrier|ripple LOG ..."
}
if {![llength $logs]} {
    fail "no log given"
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
# Each run line is 'BENCH CORNER NAME=VALUE ...: FIGURE=VALUE, ...'. A run
# that printed no bit count or no stress stays in as a failed run.
set runs {}
foreach log $logs {
    if {![file readable $log]} {
        fail "log '$log' cannot be read"
    }
    set in [open $log]
    set lines [split [read $in] \n]
    close $in
    set exit_code {}
    foreach line $lines {
        if {[string trim $line] eq "" || [string match "Not a sign-off*" $line]} continue
        if {[regexp {^exit (\d+)$} $line -> exit_code]} continue
        if {![regexp {^(\w+) (\w+) ([^:]*): (.*)$} $line -> bench corner settings figures]} {
            fail "$log: line '$line' is not a run"
        }
        set peak 0.1
        set ripple {}
        foreach setting [split [string trim $settings] " "] {
            if {![regexp {^(\w+)=(\S+)$} $setting -> name value] || ![string is double -strict $value]} {
                fail "$log: setting '$setting' is not NAME=NUMBER"
            }
            switch -- $name {
                peak    { set peak $value }
                vstep   { set ripple [expr {abs($value)}] }
                default { fail "$log: unknown setting '$name'" }
            }
        }
        set run [dict create bench $bench corner $corner peak $peak ripple $ripple errors {} margin {} stress {}]

        # A run whose bench or count failed prints its reason instead
        if {![regexp {^\w+=} $figures]} {
            lappend runs $run
            continue
        }
        foreach figure [split $figures ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $figure -> name value]} {
                fail "$log: figure '$figure' is not NAME=VALUE"
            }
            if {![string is double -strict $value]} continue
            switch -- $name {
                bit_errors { dict set run errors $value }
                margin_ns  { dict set run margin $value }
                stress_v   { dict set run stress $value }
            }
        }
        lappend runs $run
    }
    if {$exit_code eq ""} {
        fail "$log has no exit line"
    }
}
if {![llength $runs]} {
    fail "no run found in [join $logs {, }]"
}
if {$kind eq "ripple"} {
    foreach run $runs {
        if {[dict get $run ripple] eq ""} {
            fail "a ripple record without vstep ([dict get $run bench] [dict get $run corner])"
        }
    }
}

# A run passes with no bit error and, for a carrier, no device over its rating.
proc passed {run} {
    global rating_v
    if {[dict get $run errors] eq "" || [dict get $run errors] != 0} { return 0 }
    if {[dict get $run stress] eq "" || [dict get $run stress] > $rating_v} { return 0 }
    return 1
}

proc cause {run} {
    global rating_v
    if {[dict get $run errors] eq ""} { return "no bit count" }
    if {[dict get $run errors] == 1} { return "1 bit error" }
    if {[dict get $run errors] != 0} { return "[dict get $run errors] bit errors" }
    if {[dict get $run stress] eq ""} { return "no stress figure" }
    return [format "%.2f V across a device, over %.2f V" [dict get $run stress] $rating_v]
}

proc mv {volts} { return [format %g [expr {round($volts * 1e4) / 10.0}]] }

# ------------------------------------------------------------------
# Each bench and corner
# ------------------------------------------------------------------
set groups {}
foreach run $runs {
    dict lappend groups "[dict get $run bench] [dict get $run corner]" $run
}

foreach key [lsort [dict keys $groups]] {
    set group [dict get $groups $key]
    set key_name [lindex $key 0]

    # one line a run
    set order [expr {$kind eq "carrier" ? "peak" : "ripple"}]
    set sorted [lsort -real -command {apply {{a b} {
        upvar 1 order order
        expr {[dict get $a $order] < [dict get $b $order] ? -1 : [dict get $a $order] > [dict get $b $order] ? 1 : 0}
    }}} $group]
    set seen {}
    foreach run $sorted {
        set value [dict get $run $order]
        if {$value in $seen} { fail "$key has two runs at $order $value" }
        lappend seen $value
        puts [format "%s %s_mv = %s: bit_errors = %s, margin_ns = %s, stress_v = %s, %s" $key $order [mv $value] \
            [expr {[dict get $run errors] eq "" ? "none" : [dict get $run errors]}] \
            [expr {[dict get $run margin] eq "" ? "none" : [dict get $run margin]}] \
            [expr {[dict get $run stress] eq "" ? "none" : [dict get $run stress]}] \
            [expr {[passed $run] ? "pass" : "fail"}]]
    }

    if {$kind eq "carrier"} {
        # From 100 mV down to the first failure, and up to the first failure
        set start -1
        set index 0
        foreach run $sorted {
            if {abs([dict get $run peak] - 0.1) < 1e-9} { set start $index }
            incr index
        }
        if {$start < 0} { fail "$key has no run at 100 mV" }
        if {![passed [lindex $sorted $start]]} {
            puts "$key: fails at 100 mV ([cause [lindex $sorted $start]])"
            continue
        }
        set low $start
        while {$low > 0 && [passed [lindex $sorted [expr {$low - 1}]]]} { incr low -1 }
        set high $start
        while {$high < [llength $sorted] - 1 && [passed [lindex $sorted [expr {$high + 1}]]]} { incr high }
        set text "$key: every bit right from [mv [dict get [lindex $sorted $low] peak]] to [mv [dict get [lindex $sorted $high] peak]] mV"
        if {$low > 0} {
            set run [lindex $sorted [expr {$low - 1}]]
            append text ", below at [mv [dict get $run peak]] mV ([cause $run])"
        } else {
            append text ", no lower peak run"
        }
        if {$high < [llength $sorted] - 1} {
            set run [lindex $sorted [expr {$high + 1}]]
            append text ", above at [mv [dict get $run peak]] mV ([cause $run])"
        } else {
            append text ", no higher peak run"
        }
        puts $text
    } else {
        set first {}
        foreach run $sorted {
            if {![passed $run]} { set first $run; break }
        }
        if {$first eq ""} {
            puts "$key: no bit failed up to [mv [dict get [lindex $sorted end] ripple]] mV of ripple"
        } else {
            puts "$key: bits first fail at [mv [dict get $first ripple]] mV of ripple ([cause $first])"
        }
    }
}
