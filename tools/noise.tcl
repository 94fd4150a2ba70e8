#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# noise.tcl  noise benches at every corner, with a summary
# ------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set config  noise/fskd_noise.toml
set outdir  build/noise
set corners {tt slow fast}

# figures that each bench must print
set figures {
    noise_limiter {
        lim_v gain5m gain10m vnout_mv vn5m_uv vn10m_uv jitter5m_ps jitter10m_ps
        rhigh_share_pct source_share_pct
    }
    noise_comp {
        trip_offset_mv iramp_ua gain_trip gain_first ramp_c10_pf ramp_c5_pf
        slope10_v_us slope5_v_us vncomp_uv vnfirst_uv tdjitter10_ps tdjitter5_ps
        tdjitter10_wide_ps tdjitter5_wide_ps poly_share_pct vref_share_pct
    }
    noise_mirror {
        iramp_ua window10_ns window5_ns si_floor_pa si_1k_pa sigmav10_uv sigmav5_uv
        tdjitter10_ps tdjitter5_ps tdjitter10_white_ps tdjitter5_white_ps
        poly_share10_pct poly_share5_pct xrc_share10_pct xrf_share10_pct
        biasrf_share10_pct
    }
}

# the only figure that may be negative
set signed {trip_offset_mv}

# ------------------------------------------------------------------
# One run
# ------------------------------------------------------------------
proc run_bench {bench corner} {
    global config outdir
    set out $outdir/$bench.$corner
    set log $outdir/$bench.$corner.log
    puts "noise: $bench at $corner"
    if {[catch {exec signoff sim $config $bench --corner $corner --out $out >& $log}]} {
        return "signoff sim failed, see $log"
    }
    return ""
}

proc read_figures {bench corner} {
    global outdir
    set path $outdir/$bench.$corner/spec/$bench/$corner/run.log
    set values [dict create]
    if {![file readable $path]} {
        return $values
    }
    set in [open $path]
    foreach line [split [read $in] \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    close $in
    return $values
}

# ------------------------------------------------------------------
# All benches and corners
# ------------------------------------------------------------------
file mkdir $outdir
set rows {}
set problems {}
set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

foreach corner $corners {
    dict for {bench names} $figures {
        set failure [run_bench $bench $corner]
        if {$failure ne ""} {
            lappend problems "$bench $corner: $failure"
        }
        set values [read_figures $bench $corner]
        foreach name $names {
            if {![dict exists $values $name]} {
                lappend problems "$bench $corner: $name missing"
                lappend rows [list $bench $corner $name missing]
                continue
            }
            set value [dict get $values $name]
            if {![regexp $number $value]} {
                lappend problems "$bench $corner: $name = $value is not a number"
            } elseif {$value < 0 && $name ni $signed} {
                lappend problems "$bench $corner: $name = $value is negative"
            }
            lappend rows [list $bench $corner $name $value]
        }
    }
}

# ------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------
set summary [open $outdir/summary.txt w]
puts $summary "# .noise estimates at a DC operating point, 1 kHz to 10 GHz; no periodic noise analysis"
puts $summary [format "%-14s %-6s %-20s %s" bench corner figure value]
foreach row $rows {
    lassign $row bench corner name value
    puts $summary [format "%-14s %-6s %-20s %s" $bench $corner $name $value]
}
close $summary
puts "noise: summary in $outdir/summary.txt"

if {[llength $problems] > 0} {
    foreach problem $problems {
        puts stderr "noise: $problem"
    }
    exit 1
}
