#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# bitcount.tcl  bit errors of a recorded clk and data pair
# ------------------------------------------------------------------

proc fail {message} {
    puts stderr "bitcount: $message"
    exit 1
}

# ------------------------------------------------------------------
# Stimulus header
# ------------------------------------------------------------------
proc read_stimulus {path} {
    if {![file readable $path]} {
        fail "stimulus '$path' cannot be read"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set keys {bit_ns start_ns preamble trailing pattern}
    foreach line [split $text \n] {
        if {[regexp {^\*\s+(\w+)\s+(\S+)\s*$} $line -> key value] && $key in $keys} {
            dict set stimulus $key $value
        }
    }
    foreach key $keys {
        if {![info exists stimulus] || ![dict exists $stimulus $key]} {
            fail "stimulus '$path' has no '$key' line"
        }
    }
    foreach key {bit_ns start_ns} {
        if {![string is double -strict [dict get $stimulus $key]] || [dict get $stimulus $key] < 0} {
            fail "stimulus '$path': $key is not a time"
        }
    }
    foreach key {preamble trailing} {
        if {![string is integer -strict [dict get $stimulus $key]]} {
            fail "stimulus '$path': $key is not a count"
        }
    }
    if {![regexp {^[01]+$} [dict get $stimulus pattern]]} {
        fail "stimulus '$path': pattern is not a string of bits"
    }
    if {[dict get $stimulus bit_ns] == 0} {
        fail "stimulus '$path': bit_ns is zero"
    }
    return $stimulus
}

# ------------------------------------------------------------------
# Record: ngspice wrdata with one time column and vector names
# ------------------------------------------------------------------
proc read_record {path} {
    if {![file readable $path]} {
        fail "record '$path' cannot be read"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    if {[catch {string tolower [join [lindex $lines 0] " "]} header] ||
        $header ne "time v(clk) v(data)"} {
        fail "record '$path' does not start with the header 'time v(clk) v(data)'"
    }
    set rows {}
    set previous -1e99
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} fields] || $fields != 3} {
            fail "record '$path' line $number is not three numbers"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                fail "record '$path' line $number is not three numbers"
            }
        }
        set time [lindex $line 0]
        if {$time < $previous} {
            fail "record '$path' line $number goes back in time"
        }
        set previous $time
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        fail "record '$path' holds no waveform"
    }
    return $rows
}

# ------------------------------------------------------------------
# Rising clk edges with the data level just before each
# ------------------------------------------------------------------
proc clock_edges {rows threshold} {
    set edges {}
    lassign [lindex $rows 0] last_time last_clk last_data
    foreach row [lrange $rows 1 end] {
        lassign $row time clk data
        if {$last_clk < $threshold && $clk >= $threshold} {
            set crossing [expr {$last_time + ($time - $last_time) * ($threshold - $last_clk) / ($clk - $last_clk)}]
            lappend edges [list $crossing [expr {$last_data >= $threshold}]]
        }
        set last_time $time
        set last_clk $clk
        set last_data $data
    }
    return $edges
}

# ------------------------------------------------------------------
# Count
# ------------------------------------------------------------------
# Bit r of the sent stream owns the window from a quarter bit before its
# start to three quarters after, so its own clock lands inside even with
# the limiter's delay. Its data is read at the first clock of window r + 1.
proc score {stimulus rows vdd} {
    set bit [expr {[dict get $stimulus bit_ns] * 1e-9}]
    set start [expr {[dict get $stimulus start_ns] * 1e-9}]
    set preamble [dict get $stimulus preamble]
    set pattern [split [dict get $stimulus pattern] ""]
    set count [llength $pattern]

    set close [expr {$start + ($preamble + $count + 0.75) * $bit}]
    set end [lindex $rows end 0]
    if {$end < $close} {
        fail [format "record ends at %.1f ns, before the count window closes at %.1f ns" \
            [expr {$end * 1e9}] [expr {$close * 1e9}]]
    }

    set windows [dict create]
    foreach edge [clock_edges $rows [expr {$vdd / 2.0}]] {
        set index [expr {int(floor(([lindex $edge 0] - $start) / $bit + 0.25))}]
        dict lappend windows $index [lindex $edge 1]
    }

    set flags {}
    set extras {}
    for {set j 0} {$j < $count} {incr j} {
        set r [expr {$preamble + $j}]
        set own [expr {[dict exists $windows $r] ? [dict get $windows $r] : {}}]
        set next [expr {[dict exists $windows [expr {$r + 1}]] ? [dict get $windows [expr {$r + 1}]] : {}}]
        set wrong [expr {[llength $own] == 0 || [llength $next] == 0 ||
                         [lindex $next 0] != [lindex $pattern $j]}]
        lappend flags $wrong
        lappend extras [expr {max(0, [llength $own] - 1)}]
    }
    return [list $flags $extras]
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
set options {-stimulus "" -record "" -vdd "" -first-good 0}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        fail "unknown option '$key'; use -stimulus FILE -record FILE \[-vdd V\] \[-first-good 1\]"
    }
    dict set options $key $value
}
if {[llength $argv] % 2} {
    fail "option '[lindex $argv end]' has no value"
}
set vdd [dict get $options -vdd]
if {$vdd eq "" && [info exists env(SIGNOFF_VDD)]} {
    set vdd $env(SIGNOFF_VDD)
}
if {![string is double -strict $vdd] || $vdd <= 0} {
    fail "no supply voltage: give -vdd or set SIGNOFF_VDD"
}

set stimulus [read_stimulus [dict get $options -stimulus]]
set rows [read_record [dict get $options -record]]
lassign [score $stimulus $rows $vdd] flags extras

set errors 0
foreach flag $flags extra $extras {
    incr errors [expr {$flag + $extra}]
}
puts "bit_errors = $errors"

if {[dict get $options -first-good]} {
    set first [llength $flags]
    for {set j [expr {[llength $flags] - 1}]} {$j >= 0} {incr j -1} {
        if {[lindex $flags $j] || [lindex $extras $j]} {
            break
        }
        set first $j
    }
    if {$first == [llength $flags]} {
        fail "the last bit is wrong, so no good bit was received"
    }
    set time_ns [expr {[dict get $stimulus start_ns] + ([dict get $stimulus preamble] + $first) * [dict get $stimulus bit_ns]}]
    puts "first_good_bit = $first"
    puts "first_good_ns = $time_ns"
}
