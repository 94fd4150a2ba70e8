#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# test_plots.tcl  tests of the datasheet plot script
# ------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set plotter tools/plots.tcl
set cases tests/cases/plots
set scratch build/tests/plots
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------
# Stand-in mismatch runs in the layout of make mismatch
# ------------------------------------------------------------------
# The logs are written here because a spec/ folder is not committed.
# changes maps "run sample" to the log's text, or to "" for no log.
proc write_mismatch {folder changes} {
    global cases
    set in [open $cases/mismatch.txt]
    set lines [split [read $in] \n]
    close $in
    foreach line $lines {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        lassign $line run sample margin
        lassign [split $run .] bench corner
        set sample_folder [file join $folder $run spec $bench ${corner}_sample_$sample]
        file mkdir $sample_folder
        set text "bit_errors = 0\nmargin_ns = $margin\n"
        if {[dict exists $changes "$run $sample"]} {
            set text [dict get $changes "$run $sample"]
        }
        if {$text ne ""} {
            set out [open [file join $sample_folder post.log] w]
            puts -nonewline $out $text
            close $out
        }
    }
}
write_mismatch $scratch/mismatch {}
write_mismatch $scratch/mismatch_short {{ber2m5.fast 2} ""}
write_mismatch $scratch/mismatch_garbled {{ber5m.slow 1} "bit_errors = 0\nmargin_ns = 7.0.8\n"}

# ------------------------------------------------------------------
# Cases: name, arguments, expected exit, text that the output holds
# ------------------------------------------------------------------
set tests [list \
    known_answer     [list -values $cases/values.csv]                       0 "td_corners: 2 samples a corner" \
    swapped_value    [list -values $cases/swapped.csv]                      0 "td_corners: 2 samples a corner" \
    no_mismatch      [list -mismatch $scratch/absent -no-mismatch]          0 "mismatch samples left out" \
    no_td5m          [list -values $cases/no_td5m.csv]                      1 "has no td_5m at tt" \
    no_fast          [list -values $cases/no_fast.csv]                      1 "has no td_10m at fast" \
    garbled_value    [list -values $cases/garbled.csv]                      1 "line 11: value '26x4.4' is not a number" \
    missing_values   [list -values $cases/absent.csv]                       1 "cannot be read" \
    missing_log      [list -mismatch $scratch/mismatch_short]               1 "fast_sample_2/post.log' cannot be read" \
    garbled_log      [list -mismatch $scratch/mismatch_garbled]             1 "margin_ns '7.0.8' is not a number" \
    missing_mismatch [list -mismatch $scratch/absent]                       1 "does not exist" \
    short_mismatch   [list -samples 3]                                      1 "holds 2 samples at slow, not 3" \
    gnuplot_fails    [list -gnuplot false]                                  1 "gnuplot failed" \
]

# ------------------------------------------------------------------
# Data files that a passing case must write, one row a line
# ------------------------------------------------------------------
set td10 {
    "0 tt 1 128.1" "0 tt 2 129.2" "1 slow 1 141.3" "1 slow 2 142.4" "2 fast 1 116.5" "2 fast 2 117.6"
}
set td5 {
    "0 tt 1 238.1" "0 tt 2 239.2" "1 slow 1 263.3" "1 slow 2 264.4" "2 fast 1 214.5" "2 fast 2 215.6"
}
set nominal {
    "0 demod 0 tt 21.0"      "0 demod 1 slow 7.99"     "0 demod 2 fast 16.5"
    "1 ber5m 0 tt 19.5"      "1 ber5m 1 slow 6.59"     "1 ber5m 2 fast 14.94"
    "2 ber2m5 0 tt 37.54"    "2 ber2m5 1 slow 34.38"   "2 ber2m5 2 fast 13.91"
}
set mismatch {
    "1 ber5m 1 slow 1 7.08"    "1 ber5m 1 slow 2 4.43"    "1 ber5m 2 fast 1 14.49"   "1 ber5m 2 fast 2 16.50"
    "2 ber2m5 1 slow 1 36.46"  "2 ber2m5 1 slow 2 30.47"  "2 ber2m5 2 fast 1 12.44"  "2 ber2m5 2 fast 2 11.51"
}
# swapped.csv exchanges the row names of td_10m and td_5m at tt sample 1
set swapped10 [lreplace $td10 0 0 "0 tt 1 238.1"]
set swapped5  [lreplace $td5  0 0 "0 tt 1 128.1"]

set expected [dict create \
    known_answer  [list td_10m.dat $td10 td_5m.dat $td5 margin_nominal.dat $nominal margin_mismatch.dat $mismatch] \
    swapped_value [list td_10m.dat $swapped10 td_5m.dat $swapped5] \
    no_mismatch   [list td_10m.dat $td10 margin_nominal.dat $nominal margin_mismatch.dat absent] \
]

proc data_rows {path} {
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set rows {}
    foreach line $lines {
        if {![regexp {^\s*(#|$)} $line]} {
            lappend rows [join [regexp -all -inline {\S+} $line] " "]
        }
    }
    return $rows
}

proc data_problem {folder files} {
    foreach {name rows} $files {
        set path [file join $folder $name]
        if {$rows eq "absent"} {
            if {[file exists $path]} {
                return "$name was written"
            }
        } elseif {![file isfile $path]} {
            return "$name is missing"
        } elseif {[data_rows $path] ne [lrange $rows 0 end]} {
            return "$name holds [data_rows $path]"
        }
    }
    return ""
}

# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------
set passed 0
set failed 0
foreach {name arguments exit_code text} $tests {
    set out $scratch/$name
    set plots [list $out/td.png $out/margin.png]
    set defaults [list -values $cases/values.csv -mismatch $scratch/mismatch -samples 2 -out $out \
        -td-png [lindex $plots 0] -margin-png [lindex $plots 1]]
    set status 0
    if {[catch {exec tclsh $plotter {*}$defaults {*}$arguments 2>@1} output options_out]} {
        set status [lindex [dict get $options_out -errorcode] end]
        if {![string is integer -strict $status]} {
            set status 99
        }
    }

    # a passing case writes both plots, a failing one neither
    set problem ""
    if {$status != $exit_code || [string first $text $output] < 0} {
        set problem "exit $status, output: [string trim $output]"
    } elseif {[dict exists $expected $name]} {
        set problem [data_problem $out [dict get $expected $name]]
    }
    foreach plot $plots {
        if {$problem eq "" && [file exists $plot] != ($exit_code == 0)} {
            set problem "[file tail $plot] [expr {$exit_code ? "was" : "was not"}] written"
        }
    }

    if {$problem eq ""} {
        incr passed
        puts "PASS plots_$name"
    } else {
        incr failed
        puts "FAIL plots_$name: $problem"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
