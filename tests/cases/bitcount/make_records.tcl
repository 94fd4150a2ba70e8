#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# make_records.tcl  synthetic clk and data records for bitcount
# ------------------------------------------------------------------

# An ideal demodulator at 1.2 V: clk rises 10 ns into each sent bit and
# falls 135 ns in, and data takes the bit's value 2 ns after that edge.
# Rows are laid out as ngspice's wrdata writes them. Faults are placed by
# pattern index. A clock that falls 160 ns in lands
# its falling edge in the next bit's window, so a counter that took the
# wrong clock edge would read each bit one bit late.

proc record {stimulus path args} {
    set in [open $stimulus]
    foreach line [split [read $in] \n] {
        if {[regexp {^\*\s+(\w+)\s+(\S+)\s*$} $line -> key value]} {
            set $key $value
        }
    }
    close $in
    set faults [dict merge {flip {} extra {} miss {} stop 0 invert 0 truncate_ns 0 fall_ns 135} $args]
    set fall [dict get $faults fall_ns]
    set sent [string repeat 1 $preamble]$pattern[string repeat 1 $trailing]
    set high 1.2
    set edge 1.0

    set events {}
    set data 0
    if {[dict get $faults stop]} {
        set last [expr {$preamble + [string length $pattern]}]
    } else {
        set last [string length $sent]
    }
    for {set r 0} {$r < $last} {incr r} {
        set j [expr {$r - $preamble}]
        set begin [expr {$start_ns + $r * $bit_ns}]
        if {$j in [dict get $faults miss]} {
            continue
        }
        set value [string index $sent $r]
        if {$j in [dict get $faults flip]} {
            set value [expr {!$value}]
        }
        if {[dict get $faults invert]} {
            set value [expr {!$value}]
        }
        lappend events [list [expr {$begin + 10}] clk 1] [list [expr {$begin + $fall}] clk 0]
        lappend events [list [expr {$begin + $fall + 2}] data $value]
        if {$j in [dict get $faults extra]} {
            lappend events [list [expr {$begin + 140}] clk 1] [list [expr {$begin + 145}] clk 0]
        }
    }
    set stop_ns [expr {$start_ns + [string length $sent] * $bit_ns}]
    if {[dict get $faults truncate_ns] > 0} {
        set stop_ns [dict get $faults truncate_ns]
    }

    set out [open $path w]
    puts $out [format " %-18s%-18s%-18s" time v(clk) v(data)]
    set level [dict create clk 0 data 0]
    puts $out [format " %.10e  %.10e  %.10e " 0 0 0]
    foreach event [lsort -real -index 0 $events] {
        lassign $event time name value
        if {$time + $edge > $stop_ns} {
            break
        }
        puts $out [format " %.10e  %.10e  %.10e " [expr {$time * 1e-9}] \
            [expr {[dict get $level clk] * $high}] [expr {[dict get $level data] * $high}]]
        dict set level $name $value
        puts $out [format " %.10e  %.10e  %.10e " [expr {($time + $edge) * 1e-9}] \
            [expr {[dict get $level clk] * $high}] [expr {[dict get $level data] * $high}]]
    }
    puts $out [format " %.10e  %.10e  %.10e " [expr {$stop_ns * 1e-9}] \
        [expr {[dict get $level clk] * $high}] [expr {[dict get $level data] * $high}]]
    close $out
}

# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set folder [expr {[llength $argv] ? [lindex $argv 0] : $here}]
file mkdir $folder
cd $folder
set stimulus [file join $here .. stim demod.inc]
record $stimulus perfect.rec
record $stimulus known4.rec flip {3} extra {8} miss {14}
record $stimulus no_trailing.rec stop 1
record $stimulus inverted.rec invert 1
record $stimulus truncated.rec truncate_ns 4000
record $stimulus powerup.rec flip {0 1 2 4}
record $stimulus late_fall.rec fall_ns 160
