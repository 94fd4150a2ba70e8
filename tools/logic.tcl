#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# logic.tcl  word logic testbench and reset test in Icarus
# ------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------
# Arguments and folders
# ------------------------------------------------------------------
set rtl [file join $root rtl fskd_sync.sv]
if {[llength $argv] == 2 && [lindex $argv 0] eq "-rtl"} {
    set rtl [file normalize [lindex $argv 1]]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: logic.tcl ?-rtl PATH?"
    exit 2
}
if {![file readable $rtl]} { fail "cannot read $rtl" }

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir $::env(SIGNOFF_DIR)
} else {
    set dir [file join $root build logic]
}
file mkdir $dir

# ------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------
# Returns the failure messages and the named figure of one testbench.
proc simulate {name sources figure} {
    global dir root
    set build [file join $dir $name.vvp]
    set log   [file join $dir $name.log]
    set failed [catch {exec iverilog -g2012 -I [file join $root model] -o $build {*}$sources 2>@1} message]
    set channel [open [file join $dir $name.compile.log] w]
    puts $channel $message
    close $channel
    if {$failed} { fail "iverilog on $name: $message" }
    if {[catch {exec vvp -n $build > $log 2>@1} message]} {
        fail "vvp on $name: $message (see $log)"
    }
    set messages {}
    set value {}
    foreach line [split [read_file $log] \n] {
        if {[regexp {^(error|FATAL|ERROR|VVP error)} $line]} { fail "$name: $line" }
        if {[regexp {^fail } $line]} { lappend messages $line }
        if {[regexp "^$figure = (\\S+)\$" $line -> value]} {
            if {![string is integer -strict $value] || $value < 0} {
                fail "$name: $figure is not a count ($value)"
            }
        }
    }
    if {$value eq ""} { fail "$name printed no $figure (see $log)" }
    return [list $messages $value]
}

set bench [simulate tb_fskd_sync \
    [list [file join $root model fskd_model.sv] $rtl [file join $root benches logic tb_fskd_sync.sv]] \
    failures]
set reset [simulate tb_fskd_sync_reset \
    [list $rtl [file join $root benches logic tb_fskd_sync_reset.sv]] \
    reset_x]

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
foreach line [concat [lindex $bench 0] [lindex $reset 0]] {
    puts $line
}
puts "failures = [lindex $bench 1]"
puts "reset_x = [lindex $reset 1]"
