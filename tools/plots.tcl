#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# plots.tcl  datasheet plots of Td and sampling margin
# ------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set corners {tt slow fast}
set td_rows {td_10m td_5m}
set margin_rows {demod demod_margin ber5m ber_5m_margin ber2m5 ber_2m5_margin}
set mismatch_benches {ber5m ber2m5}
set mismatch_corners {slow fast}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what '$path' cannot be read"
    }
    if {[catch {
        set in [open $path]
        set text [read $in]
        close $in
    } message]} {
        fail "$what '$path' cannot be read: $message"
    }
    return $text
}

# ------------------------------------------------------------------
# Table of values
# ------------------------------------------------------------------
# Every line is checked for its five fields, not only the rows that are
# plotted, because a broken line elsewhere means the table was cut or mixed.
proc read_values {path} {
    global corners td_rows margin_rows
    set lines [split [read_text $path "table of values"] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail "'$path' does not start with the header 'row,where,value,unit,netlist'"
    }
    set wanted [concat $td_rows [dict values $margin_rows]]
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 5 || [string first \" $line] >= 0} {
            fail "'$path' line $number is not five plain fields"
        }
        lassign $fields row where value unit
        if {$row ni $wanted} {
            continue
        }
        if {$row in $td_rows} {
            if {![regexp {^(\S+) sample ([1-9][0-9]*)$} $where -> corner sample] || $corner ni $corners} {
                fail "'$path' line $number: '$where' is not a sample at tt, slow or fast"
            }
            set key [list $row $corner $sample]
        } else {
            if {$where ni $corners} {
                fail "'$path' line $number: '$where' is not tt, slow or fast"
            }
            set key [list $row $where]
        }
        if {![number $value]} {
            fail "'$path' line $number: value '$value' is not a number"
        }
        if {$unit ne "ns"} {
            fail "'$path' line $number: unit '$unit' is not ns"
        }
        if {[dict exists $values $key]} {
            fail "'$path' line $number repeats $row at '$where'"
        }
        dict set values $key $value
    }
    return $values
}

# Every Td row needs samples 1 to N at every corner, with the same N.
proc td_samples {values path} {
    global corners td_rows
    set count ""
    foreach row $td_rows {
        foreach corner $corners {
            set samples [lsort -integer [lmap key [dict keys $values [list $row $corner *]] {lindex $key 2}]]
            if {![llength $samples]} {
                fail "'$path' has no $row at $corner"
            }
            if {[lindex $samples end] != [llength $samples]} {
                fail "'$path' lacks samples of $row at $corner (highest [lindex $samples end], [llength $samples] given)"
            }
            if {$count eq ""} {
                set count [llength $samples]
            } elseif {[llength $samples] != $count} {
                fail "'$path' has [llength $samples] samples of $row at $corner but $count elsewhere"
            }
        }
    }
    return $count
}

proc check_margins {values path} {
    global corners margin_rows
    foreach row [dict values $margin_rows] {
        foreach corner $corners {
            if {![dict exists $values [list $row $corner]]} {
                fail "'$path' has no $row at $corner"
            }
        }
    }
}

# ------------------------------------------------------------------
# Mismatch runs of make mismatch
# ------------------------------------------------------------------
proc read_margin {path} {
    set found {}
    foreach line [split [read_text $path "mismatch log"] \n] {
        if {[regexp {^\s*margin_ns\s*=\s*(.*?)\s*$} $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        fail "mismatch log '$path' holds [llength $found] margin_ns lines, not one"
    }
    set value [lindex $found 0]
    if {![number $value]} {
        fail "mismatch log '$path': margin_ns '$value' is not a number"
    }
    return $value
}

proc read_mismatch {folder count} {
    global mismatch_benches mismatch_corners
    if {![file isdirectory $folder]} {
        fail "mismatch folder '$folder' does not exist (give -no-mismatch to leave the samples out)"
    }
    set margins [dict create]
    foreach bench $mismatch_benches {
        foreach corner $mismatch_corners {
            set runs [file join $folder $bench.$corner spec $bench]
            set found [glob -nocomplain -types d -directory $runs ${corner}_sample_*]
            if {[llength $found] != $count} {
                fail "'$runs' holds [llength $found] samples at $corner, not $count"
            }
            for {set sample 1} {$sample <= $count} {incr sample} {
                set log [file join $runs ${corner}_sample_$sample post.log]
                dict set margins [list $bench $corner $sample] [read_margin $log]
            }
        }
    }
    return $margins
}

# ------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------
proc write_file {path text} {
    if {[catch {
        set out [open $path w]
        puts -nonewline $out $text
        close $out
    } message]} {
        fail "'$path' cannot be written: $message"
    }
}

proc td_text {values row count} {
    global corners
    set text "# corner_index corner sample td_ns\n"
    foreach corner $corners {
        for {set sample 1} {$sample <= $count} {incr sample} {
            append text [format "%d %-5s %3d %s\n" [lsearch $corners $corner] $corner $sample \
                [dict get $values [list $row $corner $sample]]]
        }
    }
    return $text
}

proc nominal_text {values} {
    global corners margin_rows
    set text "# bench_index bench corner_index corner margin_ns\n"
    set index 0
    foreach {bench row} $margin_rows {
        foreach corner $corners {
            append text [format "%d %-6s %d %-5s %s\n" $index $bench [lsearch $corners $corner] $corner \
                [dict get $values [list $row $corner]]]
        }
        incr index
    }
    return $text
}

proc mismatch_text {margins count} {
    global corners margin_rows mismatch_benches mismatch_corners
    set text "# bench_index bench corner_index corner sample margin_ns\n"
    foreach bench $mismatch_benches {
        foreach corner $mismatch_corners {
            for {set sample 1} {$sample <= $count} {incr sample} {
                append text [format "%d %-6s %d %-5s %3d %s\n" [lsearch [dict keys $margin_rows] $bench] \
                    $bench [lsearch $corners $corner] $corner $sample [dict get $margins [list $bench $corner $sample]]]
            }
        }
    }
    return $text
}

# ------------------------------------------------------------------
# gnuplot
# ------------------------------------------------------------------
proc quoted {text} {
    return "'[string map {' ''} $text]'"
}

# Settings are gnuplot expressions, so strings come quoted. gnuplot writes
# into the output folder first, so that a failed run never
# leaves a broken PNG in doc/.
proc plot {gnuplot script settings scratch target} {
    file delete -force $scratch
    set assignments {}
    foreach {name value} [dict merge $settings [list out [quoted $scratch]]] {
        lappend assignments "$name=$value"
    }
    set status [catch {exec $gnuplot -e [join $assignments "; "] $script 2>@1} output]
    if {$status || [regexp -line {line [0-9]+: warning:} $output]} {
        fail "gnuplot failed on '$script': [string trim $output]"
    }
    if {![file isfile $scratch] || [file size $scratch] == 0} {
        fail "gnuplot wrote no '$scratch' from '$script'"
    }
    if {[catch {file copy -force $scratch $target} message]} {
        fail "'$target' cannot be written: $message"
    }
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
set options [dict create \
    -values     [file join $root build signoff fskd spec values.csv] \
    -mismatch   [file join $root build mismatch] \
    -samples    10 \
    -out        [file join $root build plots] \
    -td-png     [file join $root doc td_corners.png] \
    -margin-png [file join $root doc sampling_margin.png] \
    -gnuplot    gnuplot \
]
set usage "use \[-values FILE\] \[-mismatch DIR | -no-mismatch\] \[-samples N\] \[-out DIR\]\
    \[-td-png FILE\] \[-margin-png FILE\] \[-gnuplot PROGRAM\]"
set with_mismatch 1
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments key]
    if {$key eq "-no-mismatch"} {
        set with_mismatch 0
        continue
    }
    if {![dict exists $options $key]} {
        fail "unknown option '$key'; $usage"
    }
    if {![llength $arguments]} {
        fail "option '$key' has no value"
    }
    set arguments [lassign $arguments value]
    dict set options $key $value
}
set mismatch_count [dict get $options -samples]
if {![string is integer -strict $mismatch_count] || $mismatch_count < 1} {
    fail "-samples '$mismatch_count' is not a count"
}

# ------------------------------------------------------------------
# Read everything, then write
# ------------------------------------------------------------------
set values_path [dict get $options -values]
set values [read_values $values_path]
set td_count [td_samples $values $values_path]
check_margins $values $values_path
if {$with_mismatch} {
    set margins [read_mismatch [dict get $options -mismatch] $mismatch_count]
}

set out [dict get $options -out]
if {[catch {file mkdir $out} message]} {
    fail "output folder '$out' cannot be made: $message"
}
foreach row $td_rows {
    write_file [file join $out $row.dat] [td_text $values $row $td_count]
}
write_file [file join $out margin_nominal.dat] [nominal_text $values]
set mismatch_data [file join $out margin_mismatch.dat]
file delete -force $mismatch_data
if {$with_mismatch} {
    write_file $mismatch_data [mismatch_text $margins $mismatch_count]
} else {
    set mismatch_count 0
}

set tools [file join $root tools]
set gnuplot [dict get $options -gnuplot]
plot $gnuplot [file join $tools td_corners.gp] \
    [list data10 [quoted [file join $out td_10m.dat]] data5 [quoted [file join $out td_5m.dat]] samples $td_count] \
    [file join $out td_corners.png] [dict get $options -td-png]
plot $gnuplot [file join $tools sampling_margin.gp] \
    [list nominal [quoted [file join $out margin_nominal.dat]] mismatch [quoted $mismatch_data] samples $mismatch_count] \
    [file join $out sampling_margin.png] [dict get $options -margin-png]

puts "td_corners: $td_count samples a corner, [dict get $options -td-png]"
if {$with_mismatch} {
    puts "sampling_margin: $mismatch_count mismatch samples a run, [dict get $options -margin-png]"
} else {
    puts "sampling_margin: mismatch samples left out, [dict get $options -margin-png]"
}
