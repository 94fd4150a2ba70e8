#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# bitcount.tcl  bit errors and sampling margin of a record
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
    set keys {bit_ns start_ns idle preamble trailing pattern}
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
    foreach key {idle preamble trailing} {
        if {![string is integer -strict [dict get $stimulus $key]] || [dict get $stimulus $key] < 0} {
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
set record_header "time v(clk) v(data) v(xdut.ckin)"

proc read_record {path} {
    global record_header
    if {![file readable $path]} {
        fail "record '$path' cannot be read"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    if {[catch {string tolower [join [lindex $lines 0] " "]} header] ||
        $header ne $record_header} {
        fail "record '$path' does not start with the header '$record_header'"
    }
    set rows {}
    set previous -1e99
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} fields] || $fields != 4} {
            fail "record '$path' line $number is not four numbers"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                fail "record '$path' line $number is not four numbers"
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
# Edges
# ------------------------------------------------------------------
proc crossing {time_a value_a time_b value_b threshold} {
    return [expr {$time_a + ($time_b - $time_a) * ($threshold - $value_a) / ($value_b - $value_a)}]
}

# Each rising clk edge comes with the data level just before it and the
# time of the falling edge that ends the pulse (empty if clk stays high).
proc clock_edges {rows threshold} {
    set edges {}
    set rising {}
    lassign [lindex $rows 0] last_time last_clk last_data
    foreach row [lrange $rows 1 end] {
        lassign $row time clk data
        if {$last_clk < $threshold && $clk >= $threshold} {
            set rising [list [crossing $last_time $last_clk $time $clk $threshold] [expr {$last_data >= $threshold}]]
        } elseif {$last_clk >= $threshold && $clk < $threshold && [llength $rising]} {
            lappend edges [linsert $rising end [crossing $last_time $last_clk $time $clk $threshold]]
            set rising {}
        }
        set last_time $time
        set last_clk $clk
        set last_data $data
    }
    if {[llength $rising]} {
        lappend edges [linsert $rising end {}]
    }
    return $edges
}

proc ckin_edges {rows threshold} {
    set edges {}
    set last_time [lindex $rows 0 0]
    set last_ckin [lindex $rows 0 3]
    foreach row [lrange $rows 1 end] {
        set time [lindex $row 0]
        set ckin [lindex $row 3]
        if {($last_ckin < $threshold) != ($ckin < $threshold)} {
            lappend edges [crossing $last_time $last_ckin $time $ckin $threshold]
        }
        set last_time $time
        set last_ckin $ckin
    }
    return $edges
}

# Distance from a sampling edge to the nearest ckin edge on either side
proc nearest {edges time} {
    set low 0
    set high [expr {[llength $edges] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $edges $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {min(abs([lindex $edges $low] - $time), abs([lindex $edges $high] - $time))}]
}

# ------------------------------------------------------------------
# Count
# ------------------------------------------------------------------
# Bit r of the sent stream owns the window from a quarter bit before its
# start to three quarters after, so its own clock lands inside even with
# the limiter's delay. Its data is read at the first clock of window r + 1,
# and its sample is the falling edge of the first clock of window r.
proc score {stimulus rows vdd} {
    set bit [expr {[dict get $stimulus bit_ns] * 1e-9}]
    set start [expr {[dict get $stimulus start_ns] * 1e-9}]
    set idle [dict get $stimulus idle]
    set lead [expr {$idle + [dict get $stimulus preamble]}]
    set pattern [split [dict get $stimulus pattern] ""]
    set count [llength $pattern]

    set close [expr {$start + ($lead + $count + 0.75) * $bit}]
    set end [lindex $rows end 0]
    if {$end < $close} {
        fail [format "record ends at %.1f ns, before the count window closes at %.1f ns" \
            [expr {$end * 1e9}] [expr {$close * 1e9}]]
    }

    set threshold [expr {$vdd / 2.0}]
    set windows [dict create]
    foreach edge [clock_edges $rows $threshold] {
        set index [expr {int(floor(([lindex $edge 0] - $start) / $bit + 0.25))}]
        dict lappend windows $index [lrange $edge 1 2]
    }

    # A monoflop that fired on a mid-bit edge of the last idle bit is still
    # busy at the first preamble bit. A clock there means the start was
    # aligned, and the case that the idle bits are for did not run.
    if {$idle > 0 && [dict exists $windows $idle]} {
        fail "the first preamble bit has a clock, so the monoflop did not start misaligned"
    }

    set ckin [ckin_edges $rows $threshold]
    set flags {}
    set extras {}
    set margins {}
    for {set j 0} {$j < $count} {incr j} {
        set r [expr {$lead + $j}]
        set own [expr {[dict exists $windows $r] ? [dict get $windows $r] : {}}]
        set next [expr {[dict exists $windows [expr {$r + 1}]] ? [dict get $windows [expr {$r + 1}]] : {}}]
        set wrong [expr {[llength $own] == 0 || [llength $next] == 0 ||
                         [lindex $next 0 0] != [lindex $pattern $j]}]
        lappend flags $wrong
        lappend extras [expr {max(0, [llength $own] - 1)}]
        set sample [lindex $own 0 1]
        if {$sample eq "" || [llength $ckin] == 0} {
            lappend margins {}
        } else {
            lappend margins [nearest $ckin $sample]
        }
    }
    return [list $flags $extras $margins]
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
lassign [score $stimulus $rows $vdd] flags extras margins

set errors 0
foreach flag $flags extra $extras {
    incr errors [expr {$flag + $extra}]
}

# Power-up run: bits before the first good one are not margined
set first 0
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
}

set margin {}
foreach value [lrange $margins $first end] {
    if {$value ne "" && ($margin eq "" || $value < $margin)} {
        set margin $value
    }
}
if {$margin eq ""} {
    fail "no counted bit has both a sampling edge and a ckin edge, so there is no margin"
}

puts "bit_errors = $errors"
puts [format "margin_ns = %.2f" [expr {$margin * 1e9}]]
if {[dict get $options -first-good]} {
    set time_ns [expr {[dict get $stimulus start_ns] + ([dict get $stimulus idle] + [dict get $stimulus preamble] + $first) * [dict get $stimulus bit_ns]}]
    puts "first_good_bit = $first"
    puts "first_good_ns = $time_ns"
}
