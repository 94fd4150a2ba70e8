# ------------------------------------------------------------------
# model.tcl  model parameters from block runs, and Td against transistors
# ------------------------------------------------------------------
# Runs as the model bench's command at one corner. It simulates the blocks
# (model/char_*.sp) on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes the
# model's parameters to $SIGNOFF_DIR/fskd_params.svh, runs the model in
# Icarus on the td stimulus, runs benches/td.sp on transistors and prints
# td_err_pct. Any failed simulation or missing figure exits non-zero.

set root [file normalize [file join [file dirname [info script]] ..]]
set ::env(OMP_NUM_THREADS) 1

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir     $::env(SIGNOFF_DIR)
set vdd     $::env(SIGNOFF_VDD)
set stdcell [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
foreach path [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $stdcell] {
    if {![file readable $path]} { fail "cannot read $path" }
}

# ------------------------------------------------------------------
# Decks on the corner's header and netlist
# ------------------------------------------------------------------
proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The title line stays first; the corner, the cells and the kit's cells follow.
proc compose {source name {substitutions {}}} {
    global dir stdcell root
    set lines [split [read_file $source] \n]
    set body  [join [lrange $lines 1 end] \n]
    set fixture [file join $root benches fskd_timer.inc]
    regsub -line {^\.include fskd_timer\.inc$} $body [string map {\\ \\\\ & \\&} [read_file $fixture]] body
    foreach {from to} $substitutions {
        set body [string map [list $from $to] $body]
    }
    regsub -line {^\.control$} $body ".control\nset num_threads=1" body
    set deck [file join $dir $name.sp]
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel ".include $stdcell"
    puts $channel $body
    close $channel
    return $deck
}

# Reads a finished deck's log and returns its printed figures as a dict.
proc figures_of {deck expected} {
    set log [file rootname $deck].log
    set figures [dict create]
    foreach line [split [read_file $log] \n] {
        if {[regexp -nocase {error|failed|singular|too small} $line]} {
            fail "[file tail $deck]: $line"
        }
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "[file tail $deck]: $name is not a number ($value)"
            }
            dict set figures $name $value
        }
    }
    foreach name $expected {
        if {![dict exists $figures $name]} { fail "[file tail $deck] printed no $name" }
    }
    return $figures
}

# Runs the decks, each a single-threaded ngspice, at most LANES at once,
# and returns a dict from each run's key to its figures. RUNS holds a
# key, a deck and the expected figures for each run, longest first. Every
# deck ends before any log is read, so that a failure leaves no run behind.
set lanes 2
proc simulate_all {runs} {
    global lanes
    set pending  $runs
    set ::running 0
    set ::failures {}
    while {[llength $pending] > 0 || $::running > 0} {
        while {[llength $pending] > 0 && $::running < $lanes} {
            set pending [lassign $pending key deck expected]
            set log  [open [file rootname $deck].log w]
            set pipe [open [list | ngspice -b $deck 2>@1] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list deck_output $pipe $log $deck]
            incr ::running
        }
        vwait ::running
    }
    if {[llength $::failures] > 0} { fail [join $::failures "; "] }
    set results [dict create]
    foreach {key deck expected} $runs {
        dict set results $key [figures_of $deck $expected]
    }
    return $results
}

# Copies a running deck's output to its log and counts the deck as ended
# at the end of its output.
proc deck_output {pipe log deck} {
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} { return }
    close $log
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        lappend ::failures "ngspice failed on [file tail $deck]: $message"
    }
    incr ::running -1
}

# ------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------
# The limiter and carrier-detect runs take most of the time and start
# first; the transistor td run needs no parameter and runs beside them.
set ramp_figures {slope_v_per_ns start_ns cross_ns comp_ns clear_ns}
source [file join $root tools step_fit.tcl]
set reads  [lmap t $step_fit::read_ns {format ramp%g_v $t}]
set runs [list \
    regen     [compose $root/model/char_regen.sp regen] {rise_ns_10e6 fall_ns_10e6 rise_ns_5e6 fall_ns_5e6} \
    detect    [compose $root/model/char_cd.sp cd] {cd_rise_ns cd_fall_ns cd_peak_v} \
    circuit   [compose $root/benches/td.sp td] {td10_ns td5_ns} \
    ramp10    [compose $root/model/char_ramp.sp ramp10 {{.param range = 0} {.param range = 0}}] $ramp_figures \
    ramp5     [compose $root/model/char_ramp.sp ramp5  {{.param range = 0} {.param range = 1}}] $ramp_figures \
    latch     [compose $root/model/char_latch.sp latch] {set_ns release_ns latch_ns reset_ns cq_ns}]
foreach name {none step} time [list 1 [format %gn $step_fit::step_ns]] {
    lappend runs step_$name \
        [compose $root/model/char_step.sp step_$name [list {.param tstep = 1} ".param tstep = $time"]] \
        [list step_v release_ns {*}$reads]
}
set results [simulate_all $runs]
foreach name {regen detect circuit ramp10 ramp5 latch} {
    set $name [dict get $results $name]
}
set steps [dict create none [dict get $results step_none] step [dict get $results step_step]]

# ------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------
set iref      4.0
set vref      0.4
set amplitude 0.1
set pi        [expr {acos(-1.0)}]

# C = IREF / slope, with the slope taken between 0.1 and 0.3 V
proc capacitance {figures} {
    global iref
    return [expr {1.0e-3 * $iref / [dict get $figures slope_v_per_ns]}]
}

# t_start is clk rising to where a line of that slope leaves 0 V and meets VREF at the crossing.
proc start {figures} {
    global latch vref iref
    set c [capacitance $figures]
    return [expr {[dict get $latch release_ns] + [dict get $figures cross_ns] - 1.0e3 * $c * $vref / $iref}]
}

# An offset moves rising and falling crossings apart by 2 * VOS / (2 pi f A);
# the gate delays do not depend on f.
set k10  [expr {1.0 / (2.0 * $pi * 10.0e6 * $amplitude) * 1.0e9}]
set k5   [expr {1.0 / (2.0 * $pi * 5.0e6 * $amplitude) * 1.0e9}]
set gap10 [expr {[dict get $regen rise_ns_10e6] - [dict get $regen fall_ns_10e6]}]
set gap5  [expr {[dict get $regen rise_ns_5e6] - [dict get $regen fall_ns_5e6]}]
set vos   [expr {($gap5 - $gap10) / (2.0 * ($k5 - $k10))}]
set t_rise [expr {([dict get $regen rise_ns_10e6] - $vos * $k10 + [dict get $regen rise_ns_5e6] - $vos * $k5) / 2.0}]
set t_fall [expr {([dict get $regen fall_ns_10e6] + $vos * $k10 + [dict get $regen fall_ns_5e6] + $vos * $k5) / 2.0}]

# ------------------------------------------------------------------
# Supply step on the ramp
# ------------------------------------------------------------------
set change {}
foreach name $reads {
    lappend change [expr {[dict get $steps step $name] - [dict get $steps none $name]}]
}
set dv [dict get $steps step step_v]
if {abs($dv) < 0.01} { fail "char_step stepped the supply by only $dv V" }
if {[catch {step_fit::fit {*}$change} terms]} { fail "char_step: $terms" }
lassign $terms jump gain tau
set k_idyn [expr {$gain / ([dict get $ramp5 slope_v_per_ns] * $dv)}]
set q_jump [expr {$jump * [capacitance $ramp5] / $dv}]

set clear10 [expr {[dict get $latch reset_ns] + [dict get $ramp10 clear_ns]}]
set clear5  [expr {[dict get $latch reset_ns] + [dict get $ramp5 clear_ns]}]

set params [list \
    VDD       $vdd \
    VOS       $vos \
    T_RISE    $t_rise \
    T_FALL    $t_fall \
    IREF      $iref \
    VREF      $vref \
    C10       [capacitance $ramp10] \
    C5        [capacitance $ramp5] \
    T_SET     [dict get $latch set_ns] \
    T_START10 [start $ramp10] \
    T_START5  [start $ramp5] \
    T_COMP10  [dict get $ramp10 comp_ns] \
    T_COMP5   [dict get $ramp5 comp_ns] \
    T_LATCH   [dict get $latch latch_ns] \
    T_CLEAR   [expr {max($clear10, $clear5)}] \
    T_CQ      [dict get $latch cq_ns] \
    K_IDYN    $k_idyn \
    TAU_GATE  $tau \
    Q_JUMP    $q_jump \
    VCD       [dict get $detect cd_peak_v] \
    T_CD_RISE [dict get $detect cd_rise_ns] \
    T_CD_FALL [dict get $detect cd_fall_ns]]

set assignments {}
foreach {name value} $params {
    lappend assignments [format ".%s(%.6g)" $name $value]
}
set channel [open [file join $dir fskd_params.svh] w]
puts $channel "// fskd_params.svh  written by tools/model.tcl from block runs at $::env(SIGNOFF_CORNER)"
puts $channel "`define FSKD_PARAMS [join $assignments {, }]"
close $channel

# ------------------------------------------------------------------
# Model and transistors on the td stimulus
# ------------------------------------------------------------------
set build [file join $dir tb_td.vvp]
if {[catch {exec iverilog -g2012 -I $dir -I $root/model -o $build $root/model/fskd_model.sv $root/model/tb_td.sv 2>@1} message]} {
    fail "iverilog: $message"
}
set log [file join $dir tb_td.log]
if {[catch {exec vvp -n $build > $log 2>@1} message]} { fail "vvp: $message" }
set model [dict create]
foreach line [split [read_file $log] \n] {
    if {[regexp {^error} $line]} { fail "tb_td: $line" }
    if {[regexp {^(td10_ns|td5_ns) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
        dict set model $name $value
    }
}
foreach name {td10_ns td5_ns} {
    if {![dict exists $model $name] || [dict get $model $name] <= 0} { fail "tb_td gave no $name" }
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
foreach {name value} $params {
    puts [format "%s = %.6g" [string tolower $name] $value]
}
set worst 0.0
foreach name {td10_ns td5_ns} {
    set m [dict get $model $name]
    set t [dict get $circuit $name]
    puts [format "model_%s = %.4f" $name $m]
    puts [format "%s = %.4f" $name $t]
    set worst [expr {max($worst, 100.0 * abs($m - $t) / $t)}]
}
puts [format "td_err_pct = %.4f" $worst]
