#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# model_ber.tcl  long model records with ripple and noise
# ------------------------------------------------------------------
# tclsh tools/model_ber.tcl ?CORNER ...?
# tclsh tools/model_ber.tcl record -params FILE -bit-ns NS -range 0|1 -bits N -vstep V ?-prbs 9|7? ?-margins FILE? ?-out DIR?

set root [file normalize [file join [file dirname [info script]] ..]]
set ::env(OMP_NUM_THREADS) 1

proc fail {message} {
    puts stderr "model_ber: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc number {value what} {
    if {![string is double -strict $value]} { fail "$what is not a number ($value)" }
    return $value
}

# A model testbench on the parameters in FOLDER, returning its output
proc model_run {folder bench options} {
    global root
    set build [file join $folder $bench.vvp]
    if {[catch {exec iverilog -g2012 -I $folder -I $root/model {*}$options -o $build \
            $root/model/fskd_model.sv $root/model/$bench.sv 2>@1} message]} {
        fail "iverilog: $message"
    }
    if {[catch {exec vvp -n $build 2>@1} output]} { fail "vvp: $output" }
    return $output
}

# ------------------------------------------------------------------
# One record of the model
# ------------------------------------------------------------------
set record_figures {bits ones missing extra wrong bit_errors margins margin_ns mean_margin_ns}

proc record {params bit_ns range bits vstep prbs margins out} {
    global root record_figures
    if {![file readable $params]} { fail "cannot read the parameters $params" }
    file mkdir $out
    file copy -force $params [file join $out fskd_params.svh]
    if {$prbs ni {7 9}} { fail "no PRBS-$prbs pattern" }
    set options [list -P tb_ber.BIT_NS=$bit_ns -P tb_ber.RANGE_5M=$range -P tb_ber.BITS=$bits -P tb_ber.VSTEP=$vstep -P tb_ber.PRBS=$prbs]
    if {$margins ne ""} { lappend options -P "tb_ber.MARGINS=\"$margins\"" }
    set output [model_run $out tb_ber $options]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name [number $value "$name of the record"]
        } elseif {![regexp {\$finish called} $line] && [string trim $line] ne ""} {
            fail "record printed an unknown line: $line"
        }
    }
    foreach name $record_figures {
        if {![dict exists $figures $name]} { fail "record printed no $name" }
    }
    if {[dict get $figures margins] == 0} { fail "record has no margined bit" }
    return $figures
}

proc option {options name} {
    if {![dict exists $options $name]} { fail "record needs $name" }
    return [dict get $options $name]
}

if {[lindex $argv 0] eq "record"} {
    set options [dict merge {-prbs 9 -margins "" -out build/model_ber/record} [lrange $argv 1 end]]
    set figures [record [option $options -params] [number [option $options -bit-ns] -bit-ns] \
        [option $options -range] [number [option $options -bits] -bits] [number [option $options -vstep] -vstep] \
        [option $options -prbs] [option $options -margins] [option $options -out]]
    foreach name $record_figures {
        puts "$name = [dict get $figures $name]"
    }
    exit 0
}

# ------------------------------------------------------------------
# Corners of the locked limits
# ------------------------------------------------------------------
proc corners {path} {
    set found [dict create]
    foreach block [lrange [split [string map [list {[[corner]]} \x01] [read_file $path]] \x01] 1 end] {
        set block [lindex [split $block {[}] 0]
        if {![regexp -line {^name\s*=\s*"(\w+)"} $block -> name]
                || ![regexp -line {^vdd\s*=\s*(\S+)} $block -> vdd]
                || ![regexp -line {^params\s*=\s*\{vstep\s*=\s*(\S+)\}} $block -> vstep]} {
            fail "a corner of $path has no name, vdd or vstep"
        }
        dict set found $name [list [number $vdd "vdd of $name"] [number $vstep "vstep of $name"]]
    }
    return $found
}

# ------------------------------------------------------------------
# Model bench at the corner's supply and at the stepped supply
# ------------------------------------------------------------------
proc bench_pair {corner vdd vstep out} {
    set high [format %.4g [expr {$vdd + $vstep}]]
    set runs [dict create low [list --out $out/low] high [list --at vdd=$high --out $out/high]]
    set pipes {}
    dict for {name extra} $runs {
        lappend pipes $name [open [list |signoff sim signoff/fskd.toml model --corner $corner {*}$extra 2>@1] r]
    }
    set results [dict create]
    foreach {name pipe} $pipes {
        set text [read $pipe]
        if {[catch {close $pipe} message]} { fail "model bench at $corner ($name supply) failed: $message\n$text" }
        set where [glob -nocomplain -type d -directory [file join $out $name spec model] ${corner}*]
        if {[llength $where] != 1} { fail "model bench at $corner ($name supply) left no single run folder" }
        set log [file join $where command.log]
        set params [file join $where fskd_params.svh]
        set figures [dict create]
        foreach line [split [read_file $log] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
                dict set figures $key [number $value "$key of the model bench"]
            }
        }
        foreach key {td10_ns td5_ns td_err_pct} {
            if {![dict exists $figures $key]} { fail "model bench at $corner ($name supply) printed no $key" }
        }
        dict set results $name [dict create figures $figures params [parameters $params]]
    }
    return $results
}

proc parameters {path} {
    if {![regexp {`define FSKD_PARAMS (.*)$} [string trim [read_file $path]] -> list]} {
        fail "$path holds no FSKD_PARAMS"
    }
    set params [dict create]
    foreach {- name value} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $list] {
        dict set params $name [number $value "$name in $path"]
    }
    foreach name {VDD T_RISE T_FALL C10 C5 T_SET T_START10 T_START5 T_COMP10 T_COMP5 T_LATCH} {
        if {![dict exists $params $name]} { fail "$path has no $name" }
    }
    return $params
}

# ------------------------------------------------------------------
# Noise estimates of the corner
# ------------------------------------------------------------------
proc noise {path corner} {
    set figures [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp {^(noise_\w+)\s+(\w+)\s+(\w+)\s+(\S+)$} $line -> bench where name value] && $where eq $corner} {
            dict set figures $bench.$name [number $value "$bench $name"]
        }
    }
    foreach name {noise_limiter.vn5m_uv noise_limiter.vn10m_uv noise_comp.tdjitter10_ps noise_comp.tdjitter5_ps
            noise_mirror.tdjitter10_ps noise_mirror.tdjitter5_ps} {
        if {![dict exists $figures $name]} { fail "$path has no $name at $corner" }
    }
    return $figures
}

# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------
set limits   [file join $root signoff fskd.limits.toml]
set summary  [file join $root build noise summary.txt]
set folder   [file join $root build model_ber]
set bits     10220
set selected [expr {[llength $argv] ? $argv : {tt slow fast}}]
set all      [corners $limits]
cd $root

set rows   {}
set supply {}
set misses 0
foreach corner $selected {
    if {![dict exists $all $corner]} { fail "no corner $corner in $limits" }
    lassign [dict get $all $corner] vdd vstep
    set out [file join $folder $corner]
    file delete -force $out
    file mkdir $out

    set pair  [bench_pair $corner $vdd $vstep $out]
    set low   [dict get $pair low params]
    set high  [dict get $pair high params]
    set dv    [expr {[dict get $high VDD] - [dict get $low VDD]}]
    if {abs($dv - $vstep) > 1e-6} { fail "the stepped run at $corner is not at vdd + vstep" }

    # supply coefficients, from the two runs
    set k_rise  [expr {([dict get $high T_RISE] - [dict get $low T_RISE]) / $dv}]
    set k_fall  [expr {([dict get $high T_FALL] - [dict get $low T_FALL]) / $dv}]
    set k_iramp [expr {(([dict get $low C10] / [dict get $high C10]) + ([dict get $low C5] / [dict get $high C5]) - 2.0) / (2.0 * $dv)}]
    set fixed   {}
    foreach range {10 5} {
        set change 0.0
        foreach name [list T_SET T_START$range T_COMP$range T_LATCH] {
            set change [expr {$change + [dict get $high $name] - [dict get $low $name]}]
        }
        lappend fixed [expr {$change / $dv}]
    }
    set k_fix [expr {([lindex $fixed 0] + [lindex $fixed 1]) / 2.0}]

    # noise terms: the larger limiter noise for every edge, comparator and mirror in rms
    set n [noise $summary $corner]
    set vn [expr {max([dict get $n noise_limiter.vn5m_uv], [dict get $n noise_limiter.vn10m_uv])}]
    set jitter10 [expr {hypot([dict get $n noise_comp.tdjitter10_ps], [dict get $n noise_mirror.tdjitter10_ps])}]
    set jitter5  [expr {hypot([dict get $n noise_comp.tdjitter5_ps], [dict get $n noise_mirror.tdjitter5_ps])}]

    set assignments {}
    dict for {name value} $low {
        lappend assignments [format ".%s(%.6g)" $name $value]
    }
    foreach {name value} [list K_RISE $k_rise K_FALL $k_fall K_IRAMP $k_iramp K_FIX $k_fix] {
        lappend assignments [format ".%s(%.6g)" $name $value]
    }
    set noiseless $assignments
    foreach {name value} [list VN_UV $vn TD_JITTER10_PS $jitter10 TD_JITTER5_PS $jitter5] {
        lappend assignments [format ".%s(%.6g)" $name $value]
    }
    set params [file join $out fskd_params.svh]
    set channel [open $params w]
    puts $channel "// fskd_params.svh  written by tools/model_ber.tcl at $corner"
    puts $channel "`define FSKD_PARAMS [join $assignments {, }], .SEED(1)"
    close $channel

    # without the noise terms, for the transistor benches' 64-bit records
    set quiet [file join $out quiet fskd_params.svh]
    file mkdir [file dirname $quiet]
    set channel [open $quiet w]
    puts $channel "// fskd_params.svh  written by tools/model_ber.tcl at $corner, no noise"
    puts $channel "`define FSKD_PARAMS [join $noiseless {, }]"
    close $channel

    # the model at the stepped supply against the transistors there
    set output [model_run $out tb_td [list -P tb_td.DVDD=$vstep]]
    set supply_err 0.0
    foreach name {td10_ns td5_ns} {
        if {![regexp -line "^$name = (\\S+)$" $output -> model]} { fail "tb_td at $corner printed no $name" }
        set circuit [dict get $pair high figures $name]
        set supply_err [expr {max($supply_err, 100.0 * abs($model - $circuit) / $circuit)}]
    }

    # the model on the tdstep bench's steps
    set output [model_run $out tb_tdstep [list -P tb_tdstep.VSTEP=$vstep]]
    set steps {}
    foreach name {dtd10_pct dtd5_pct} {
        if {![regexp -line "^$name = (\\S+)$" $output -> value]} { fail "tb_tdstep at $corner printed no $name" }
        lappend steps [number $value $name]
    }

    set dynamic {}
    foreach name {K_IDYN TAU_GATE Q_JUMP} {
        if {![dict exists $low $name]} { fail "the model bench at $corner wrote no $name" }
        lappend dynamic [dict get $low $name]
    }
    lappend supply [list $corner $k_rise $k_fall $k_iramp $k_fix {*}$dynamic $supply_err {*}$steps $vn $jitter10 $jitter5]

    foreach {rate bit_ns range} {5m 200 0 2m5 400 1} {
        set figures [record $params $bit_ns $range $bits $vstep 9 [file join $out margins_$rate.txt] [file join $out ber$rate]]
        set short   [record $quiet $bit_ns $range 64 $vstep 7 "" [file join $out short$rate]]
        lappend rows [list $corner $rate $figures [dict get $short bit_errors] [dict get $short margin_ns]]
        if {[dict get $figures bit_errors] > 0} { incr misses }
    }
}

# ------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------
set lines [list "# supply and noise terms of the model at each corner; supply_err_pct: model against transistors" \
    "# at vdd + vstep (td bench); dtd10/dtd5_pct: the model on the tdstep bench's steps"]
lappend lines [format "%-6s %8s %8s %8s %8s %8s %8s %8s %14s %9s %9s %8s %8s %8s" \
    corner k_rise k_fall k_iramp k_fix k_idyn tau_gate q_jump supply_err_pct dtd10_pct dtd5_pct vn_uv jit10_ps jit5_ps]
foreach row $supply {
    lappend lines [format "%-6s %8.3f %8.3f %8.4f %8.3f %8.4f %8.1f %8.4f %14.3f %9.3f %9.3f %8.1f %8.1f %8.1f" {*}$row]
}
lappend lines "" "# records: PRBS-9 payload with ripple and seeded noise jitter; errors64 and margin64_ns:" \
    "# the benches' 64-bit PRBS-7 with ripple and no noise"
lappend lines [format "%-6s %-5s %6s %6s %8s %6s %10s %10s %8s %11s" \
    corner rate bits errors missing extra margin_ns mean_ns errors64 margin64_ns]
foreach row $rows {
    lassign $row corner rate figures errors64 margin64
    lappend lines [format "%-6s %-5s %6d %6d %8d %6d %10.3f %10.3f %8d %11.3f" \
        $corner $rate [dict get $figures bits] [dict get $figures bit_errors] [dict get $figures missing] \
        [dict get $figures extra] [dict get $figures margin_ns] [dict get $figures mean_margin_ns] $errors64 $margin64]
}
set channel [open [file join $folder summary.txt] w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
if {$misses > 0} {
    puts stderr "model_ber: $misses records with bit errors"
    exit 1
}
