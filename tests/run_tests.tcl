#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# run_tests.tcl  the project's own tests
# ------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set counter tools/bitcount.tcl
set stimulus tests/cases/stim/demod.inc
set cases tests/cases/bitcount

# ------------------------------------------------------------------
# Cases: name, arguments, expected exit, text that the output holds
# ------------------------------------------------------------------
set tests [list \
    perfect         [list -record $cases/perfect.rec]                 0 "bit_errors = 0" \
    known_answer    [list -record $cases/known4.rec]                  0 "bit_errors = 4" \
    swapped_edge    [list -record $cases/late_fall.rec]               0 "bit_errors = 0" \
    last_bit_unread [list -record $cases/no_trailing.rec]             0 "bit_errors = 1" \
    inverted_data   [list -record $cases/inverted.rec]                0 "bit_errors = 20" \
    first_good      [list -record $cases/powerup.rec -first-good 1]   0 "first_good_bit = 5" \
    margin_known    [list -record $cases/perfect.rec]                 0 "margin_ns = 19.00" \
    margin_before   [list -record $cases/margin_before.rec]           0 "margin_ns = 6.00" \
    margin_after    [list -record $cases/margin_after.rec]            0 "margin_ns = 7.00" \
    aligned_start   [list -record $cases/aligned_start.rec]           1 "did not start misaligned" \
    truncated       [list -record $cases/truncated.rec]               1 "before the count window closes" \
    missing_record  [list -record $cases/absent.rec]                  1 "cannot be read" \
    garbled_record  [list -record $cases/garbled.rec]                 1 "line 4 is not four numbers" \
    wrong_header    [list -record $cases/wrong_header.rec]            1 "does not start with the header" \
    no_ckin         [list -record $cases/no_ckin.rec]                 1 "does not start with the header" \
    flat_ckin       [list -record $cases/flat_ckin.rec]               1 "no counted bit has both" \
    no_pattern      [list -record $cases/perfect.rec -stimulus $cases/no_pattern.inc] 1 "has no 'pattern' line" \
    no_idle         [list -record $cases/perfect.rec -stimulus $cases/no_idle.inc]    1 "has no 'idle' line" \
    no_supply       [list -record $cases/perfect.rec -vdd ""]         1 "no supply voltage" \
]

# ------------------------------------------------------------------
# Generated inputs equal their generators' output
# ------------------------------------------------------------------
proc same_files {committed generated} {
    foreach path [glob -directory $generated -tails *] {
        if {![file exists [file join $committed $path]]} {
            return "$path is generated but not committed"
        }
        set a [open [file join $committed $path]]
        set b [open [file join $generated $path]]
        set equal [expr {[read $a] eq [read $b]}]
        close $a
        close $b
        if {!$equal} {
            return "$path differs from its generator's output"
        }
    }
    return ""
}

set scratch [file join $root build tests]
file delete -force $scratch
set generators [list \
    stimuli tests/cases/stim     [list tclsh tools/fskd_stim.tcl $scratch/stim] $scratch/stim \
    records tests/cases/bitcount [list tclsh tests/cases/bitcount/make_records.tcl $scratch/records] $scratch/records \
]

# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------
set passed 0
set failed 0
unset -nocomplain env(SIGNOFF_VDD)
# Runs a command and counts it passed when it exits with EXIT_CODE and
# its output holds TEXT.
proc expect {name command exit_code text} {
    global passed failed
    set status 0
    if {[catch {exec {*}$command 2>@1} output options_out]} {
        set status [lindex [dict get $options_out -errorcode] end]
        if {![string is integer -strict $status]} {
            set status 99
        }
    }
    if {$status == $exit_code && [string first $text $output] >= 0} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name: exit $status, output: [string trim $output]"
    }
}

foreach {name arguments exit_code text} $tests {
    set options [dict merge [list -stimulus $stimulus -vdd 1.2] $arguments]
    expect $name [list tclsh $counter {*}$options] $exit_code $text
}
foreach {name committed command generated} $generators {
    if {[catch {exec {*}$command 2>@1} output]} {
        set problem "generator failed: $output"
    } elseif {![llength [glob -nocomplain -directory $generated *]]} {
        set problem "generator wrote nothing"
    } else {
        set problem [same_files $committed $generated]
    }
    if {$problem eq ""} {
        incr passed
        puts "PASS generated_$name"
    } else {
        incr failed
        puts "FAIL generated_$name: $problem"
    }
}

# ------------------------------------------------------------------
# Duty bench on stand-in limiters
# ------------------------------------------------------------------
# known: 40 % at every carrier, 60 % if the wrong edge were taken
# glitch: an extra pulse a cycle, so no figure may be printed
# stuck: no ckin edge, so the run must fail
# Each case runs the bench on its stand-in and must print a line that its
# pattern matches.
proc stand_in_cases {config bench cases} {
    global passed failed
    foreach {name pattern} $cases {
        catch {exec signoff sim $config $bench --corner tt --samples 0 \
            -D case=$name --out build/tests/${bench}_$name 2>@1} output
        if {[regexp -line $pattern $output]} {
            incr passed
            puts "PASS ${bench}_$name"
        } else {
            incr failed
            puts "FAIL ${bench}_$name: [string trim $output]"
        }
    }
}
stand_in_cases tests/cases/duty/duty.toml duty {
    known  {duty10m_pct=(39\.9\d*|40\.0\d*), duty5m_pct=(39\.9\d*|40\.0\d*), duty2m5_pct=(39\.9\d*|40\.0\d*)$}
    glitch {duty10m_pct=none, duty5m_pct=none, duty2m5_pct=none}
    stuck  {found nothing}
}

# ------------------------------------------------------------------
# Comparator trip bench on stand-in comparators
# ------------------------------------------------------------------
# known: 5 ns on the 10 MHz ramp and 10 ns on the 5 MHz ramp
# falling: out falls at the crossing, so no trip may be read
# stuck: out never rises; absent: no stand-in at all
stand_in_cases tests/cases/comp/comp.toml comp {
    known   {trip_ns=(4\.9\d*|5(\.0\d*)?), trip5_ns=(9\.9\d*|10(\.0\d*)?)$}
    falling {found nothing}
    stuck   {found nothing}
    absent  {there is no file}
}

# ------------------------------------------------------------------
# Model records on known parameter sets
# ------------------------------------------------------------------
# clk falls 130 ns after ckin rises, so a 0-bit's second fall is 20 ns
# later; at 122 ns the nearest edge is the rise 22 ns before; at 160 ns
# every 0-bit is read as 1 (255 of 511 PRBS-9 bits).
set record_cases {
    later_edge   sample130 0 {margin_ns = 20.000\nmean_margin_ns = 25.010}
    earlier_edge sample122 0 {bit_errors = 0\nmargins = 511\nmargin_ns = 22.000}
    late_sample  sample160 0 {wrong = 255\nbit_errors = 255\nmargins = 511\nmargin_ns = 10.000}
    never_falls  stuck     1 {record has no margined bit}
    garbled      garbled   1 {Syntax error in parameter value}
    absent       absent    1 {cannot read the parameters}
}
foreach {name params exit_code text} $record_cases {
    expect model_record_$name [list tclsh tools/model_ber.tcl record -params tests/cases/model_ber/$params.svh \
        -bit-ns 200 -range 0 -bits 511 -vstep 0 -out build/tests/model_ber_$name] \
        $exit_code [subst -nocommands -novariables $text]
}

# ------------------------------------------------------------------
# Supply-step fit of the model bench
# ------------------------------------------------------------------
# Ramp changes made from known terms, for a step up and a step down, must
# give those terms back, and straight reads give the longest decay; the
# first and third reads swapped, equal changes or a word in place of a
# number must fail.
source tools/step_fit.tcl
proc step_changes {jump gain tau} {
    return [lmap t $step_fit::read_ns {expr {$jump + $gain * [step_fit::excess $t $tau]}}]
}
proc step_case {changes} {
    if {[catch {step_fit::fit {*}$changes} result]} {
        return "error: $result"
    }
    return [lmap value $result {format %.4g $value}]
}
lassign [step_changes 1.5e-3 3.0e-5 400.0] first second third
set step_cases [list \
    step_up      [step_changes 1.5e-3 3.0e-5 400.0]      {0.0015 3e-05 400} \
    step_down    [step_changes -2.0e-3 -1.0e-5 150.0]    {-0.002 -1e-05 150} \
    step_straight [list 1.0e-3 2.5e-3 4.0e-3]           {7.944e-05 2.002e-05 1e+05} \
    step_swapped [list $third $second $first]            {error: no gate filter time fits} \
    step_flat    [list $first $first $third]             {error: the excess current left no trace} \
    step_garbled [list $first $second 1.2e-3x]           {error: } \
]
foreach {name changes expected} $step_cases {
    set result [step_case $changes]
    if {[string first $expected $result] == 0} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name: $result"
    }
}

# ------------------------------------------------------------------
# Sweep records
# ------------------------------------------------------------------
# The range runs from 100 mV to the last passing peak on each side, so a
# failure below 100 mV hides the passing peaks beyond it, and the order of
# the lines does not matter.
set sweep_cases [list \
    sweep_known     carrier carrier.log          0 "every bit right from 20 to 400 mV, below at 10 mV (3 bit errors), above at 800 mV (1.55 V across a device" \
    sweep_reversed  carrier carrier_reversed.log 0 "every bit right from 20 to 400 mV, below at 10 mV (3 bit errors), above at 800 mV" \
    sweep_gap       carrier carrier_gap.log      0 "every bit right from 50 to 100 mV, below at 35 mV (1 bit error), above at 200 mV (no bit count)" \
    sweep_ripple    ripple  ripple.log           0 "bits first fail at 240 mV of ripple (2 bit errors)" \
    sweep_no_fail   ripple  ripple_clean.log     0 "no bit failed up to 120 mV of ripple" \
    sweep_failed    carrier carrier_failed_run.log 0 "every bit right from 35 to 100 mV, below at 20 mV (40 bit errors), above at 800 mV (1.62 V" \
    sweep_garbled   carrier garbled.log          1 "is not a run" \
    sweep_no_exit   carrier no_exit.log          1 "has no exit line" \
    sweep_missing   carrier absent.log           1 "cannot be read" \
    sweep_no_vstep  ripple  carrier.log          1 "a ripple record without vstep" \
]
foreach {name kind log exit_code text} $sweep_cases {
    expect $name [list tclsh tools/sweep.tcl -kind $kind tests/cases/sweep/$log] $exit_code $text
}

# ------------------------------------------------------------------
# Rule measure and plot tests, each line counted here
# ------------------------------------------------------------------
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
foreach {suite command} [list rule_tests [list $python tests/run_rule_tests.py] plot_tests [list tclsh tests/test_plots.tcl]] {
    catch {exec {*}$command 2>@1} output
    set counted 0
    foreach line [split $output \n] {
        if {[regexp {^PASS } $line]} {
            incr passed
            incr counted
            puts $line
        } elseif {[regexp {^FAIL } $line]} {
            incr failed
            incr counted
            puts $line
        } elseif {[regexp {^\s} $line]} {
            puts $line
        }
    }
    if {$counted == 0} {
        incr failed
        puts "FAIL $suite: no test ran: [string trim $output]"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
