#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# flow.tcl  word logic through ORFS, slack and violations
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Per-corner timing, run inside openroad
# ------------------------------------------------------------------
# openroad sources this same file with FLOW_CORNER_LIB set. Only that
# corner's Liberty is loaded, so every figure belongs to one corner.
if {[info exists ::env(FLOW_CORNER_LIB)]} {
    set results $::env(FLOW_RESULTS)
    read_db     $results/6_final.odb
    read_liberty $::env(FLOW_CORNER_LIB)
    read_spef   $results/6_final.spef
    set ::clock_tree_built 1
    read_sdc    $::env(FLOW_SDC)

    # A load set by the SDC is timed wrongly until the SPEF is read again.
    read_spef   $results/6_final.spef
    set_propagated_clock [all_clocks]

    report_checks -path_delay max -group_path_count 3 -digits 3
    report_checks -path_delay min -group_path_count 3 -digits 3
    puts "setup_ns = [sta::time_sta_ui [sta::worst_slack_cmd max]]"
    puts "hold_ns = [sta::time_sta_ui [sta::worst_slack_cmd min]]"
    exit 0
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "'$path' is missing"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Last value of a key in an ORFS metrics file
proc metric {path key} {
    set pattern "\"$key\"\\s*:\\s*(\[^,\\s\}\]+)"
    set values [regexp -all -inline -- $pattern [read_text $path]]
    if {![llength $values]} {
        fail "'$path' has no $key"
    }
    set value [lindex $values end]
    if {![string is double -strict $value]} {
        fail "'$path': $key '$value' is not a number"
    }
    return $value
}

proc count {path key} {
    set value [metric $path $key]
    if {![string is integer -strict $value] || $value < 0} {
        fail "'$path': $key '$value' is not a count"
    }
    return $value
}

# ------------------------------------------------------------------
# Options and paths
# ------------------------------------------------------------------
set script [file normalize [info script]]
set root   [file dirname [file dirname $script]]
cd $root

# -no_flow reads the reports of an earlier run in the -work folder
set work    build/flow
set no_flow 0
for {set i 0} {$i < $argc} {incr i} {
    switch -- [lindex $argv $i] {
        -work    { set work [lindex $argv [incr i]] }
        -no_flow { set no_flow 1 }
        default  { fail "unknown option '[lindex $argv $i]'" }
    }
}
if {$work eq ""} {
    fail "-work needs a folder"
}
set work [file normalize $work]

if {[info exists ::env(FLOW_HOME)]} {
    set flow_home $::env(FLOW_HOME)
} else {
    set flow_home /opt/orfs/flow
}
set platform_dir $flow_home/platforms/ihp-sg13g2
set stage        ihp-sg13g2/fskd_sync/base
set results      $work/results/$stage
set logs         $work/logs/$stage
set reports      $work/reports/$stage

set corners [dict create \
    slow $platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

# ------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------
# Earlier results are removed so that a failed step can't leave stale
# reports behind. make runs in the work folder to keep stray files there.
if {!$no_flow} {
    foreach kind {results logs reports objects} {
        file delete -force $work/$kind/$stage
    }
    file mkdir $work
    set command [list make -f $flow_home/Makefile \
        DESIGN_CONFIG=$root/flow/config.mk \
        WORK_HOME=$work \
        FLOW_VARIANT=base \
        NUM_CORES=2]
    if {[catch {exec {*}$command >& $work/make.log} message]} {
        fail "ORFS failed, see $work/make.log ($message)"
    }
}

# ------------------------------------------------------------------
# Slack at each corner
# ------------------------------------------------------------------
foreach file {6_final.odb 6_final.spef} {
    if {![file isfile $results/$file]} {
        fail "'$results/$file' is missing"
    }
}
set openroad [expr {[info exists ::env(OPENROAD_EXE)] ? $::env(OPENROAD_EXE) : "openroad"}]

dict for {corner liberty} $corners {
    if {![file isfile $liberty]} {
        fail "Liberty '$liberty' is missing"
    }
    set log $work/timing_$corner.log
    set ::env(FLOW_CORNER_LIB) $liberty
    set ::env(FLOW_RESULTS)    $results
    set ::env(FLOW_SDC)        $root/flow/fskd_sync.sdc
    if {[catch {exec $openroad -no_init -no_splash -threads 2 -exit $script >& $log} message]} {
        fail "timing at the $corner corner failed, see $log ($message)"
    }
    set text [read_text $log]
    set worst {}
    foreach check {setup hold} {
        if {![regexp -line "^${check}_ns = (\\S+)\$" $text -> value]
            || ![string is double -strict $value] || abs($value) > 1e6} {
            fail "no $check slack in $log"
        }
        lappend worst $value
    }
    dict set slack $corner [tcl::mathfunc::min {*}$worst]
}
unset ::env(FLOW_CORNER_LIB)

# ------------------------------------------------------------------
# Violations left at the end
# ------------------------------------------------------------------
# Counted: DRC markers after detailed routing, nets that break the
# antenna rule after routing, and the final max slew, max capacitance
# and max fanout violations. Timing misses show in the slack instead.
set route_metrics $logs/5_2_route.json
set final_metrics $logs/6_report.json

set drc [count $route_metrics detailedroute__route__drc_errors]
set drc_report [read_text $reports/5_route_drc.rpt]
if {($drc == 0) != ([string trim $drc_report] eq "")} {
    fail "'$reports/5_route_drc.rpt' disagrees with $drc DRC errors"
}
read_text $reports/drt_antennas.log

set violations [expr {$drc
    + [count $route_metrics detailedroute__antenna__violating__nets]
    + [count $final_metrics finish__timing__drv__max_slew]
    + [count $final_metrics finish__timing__drv__max_cap]
    + [count $final_metrics finish__timing__drv__max_fanout]}]

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
puts [format "slack_slow_ns = %.3f" [dict get $slack slow]]
puts [format "slack_fast_ns = %.3f" [dict get $slack fast]]
puts "violations = $violations"
