#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# make_records.tcl  synthetic records for bitcount
# ------------------------------------------------------------------

# An ideal demodulator at 1.2 V: ckin follows the carrier 4 ns late, clk
# rises 10 ns into each sent bit and falls 135 ns in, and data takes the
# bit's value 2 ns after that edge. Through the idle bits clk fires on the
# mid-bit edges, so the first preamble bit has no clock (with align set,
# clk fires at the bit starts from the second idle bit on). Rows are laid
# out as ngspice's wrdata writes them, and every edge takes 1 ns, so
# events must be at least 1 ns apart. Faults are placed by pattern index.
# A clock that falls 160 ns in lands its falling edge in the next bit's
# window, so a counter that took the wrong clock edge would read each bit
# one bit late.
#
# The margin records move the samples of bits 4 (a 1) and 5 (a 0). In
# margin_before the worst is bit 5, whose nearest ckin edge is 6 ns before
# its sample, against 8 ns after it for bit 4. In margin_after the worst
# is bit 4 with the edge 7 ns after, against 9 ns before it for bit 5.
# Every other bit has 19 ns.

proc record {stimulus path args} {
    set in [open $stimulus]
    foreach line [split [read $in] \n] {
        if {[regexp {^\*\s+(\w+)\s+(\S+)\s*$} $line -> key value]} {
            set $key $value
        }
    }
    close $in
    set defaults {flip {} extra {} miss {} falls {} stop 0 invert 0 truncate_ns 0 fall_ns 135 align 0 ckin 1 flat 0}
    set faults [dict merge $defaults $args]
    set lead [expr {$idle + $preamble}]
    set sent [string repeat 0 $idle][string repeat 1 $preamble]$pattern[string repeat 1 $trailing]
    set high 1.2
    set edge 1.0
    set delay 4

    # ckin from the carrier's entry on
    set events {}
    set entry [expr {$idle > 0 ? $start_ns + $bit_ns / 4.0 : $start_ns}]
    for {set r 0} {$r < [string length $sent]} {incr r} {
        set begin [expr {$start_ns + $r * $bit_ns}]
        if {[string index $sent $r]} {
            set levels {0 1 0.5 0}
        } else {
            set levels {0 1 0.25 0 0.5 1 0.75 0}
        }
        foreach {share level} $levels {
            set time [expr {$begin + $share * $bit_ns + $delay}]
            if {$time >= $entry + $delay && ![dict get $faults flat]} {
                lappend events [list $time ckin $level]
            }
        }
    }

    # Misaligned clocks through the idle bits
    if {![dict get $faults align]} {
        for {set r 0} {$r < $idle} {incr r} {
            set begin [expr {$start_ns + ($r + 0.5) * $bit_ns}]
            lappend events [list [expr {$begin + 10}] clk 1] [list [expr {$begin + 135}] clk 0]
            lappend events [list [expr {$begin + 137}] data 0]
        }
    }

    # Aligned clocks
    if {[dict get $faults stop]} {
        set last [expr {$lead + [string length $pattern]}]
    } else {
        set last [string length $sent]
    }
    if {$idle == 0} {
        set first 0
    } elseif {[dict get $faults align]} {
        set first 1
    } else {
        set first [expr {$idle + 1}]
    }
    for {set r $first} {$r < $last} {incr r} {
        set j [expr {$r - $lead}]
        set begin [expr {$start_ns + $r * $bit_ns}]
        if {$j in [dict get $faults miss]} {
            continue
        }
        set fall [dict get $faults fall_ns]
        if {[dict exists $faults falls $j]} {
            set fall [dict get $faults falls $j]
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

    set names {clk data}
    if {[dict get $faults ckin]} {
        lappend names ckin
    }
    set level [dict create clk 0 data 0 ckin 0]
    set out [open $path w]
    set header " [format %-18s time]"
    foreach name $names {
        append header [format %-18s [dict get {clk v(clk) data v(data) ckin v(xdut.ckin)} $name]]
    }
    puts $out $header
    row $out 0 $names $level $high
    foreach event [lsort -real -index 0 $events] {
        lassign $event time name value
        if {$time + $edge > $stop_ns} {
            break
        }
        row $out $time $names $level $high
        dict set level $name $value
        row $out [expr {$time + $edge}] $names $level $high
    }
    row $out $stop_ns $names $level $high
    close $out
}

proc row {out time_ns names level high} {
    set line [format " %.10e " [expr {$time_ns * 1e-9}]]
    foreach name $names {
        append line [format " %.10e " [expr {[dict get $level $name] * $high}]]
    }
    puts $out $line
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
record $stimulus margin_before.rec falls {4 196 5 110}
record $stimulus margin_after.rec falls {4 197 5 113}
record $stimulus no_ckin.rec ckin 0
record $stimulus flat_ckin.rec flat 1
record $stimulus aligned_start.rec align 1
