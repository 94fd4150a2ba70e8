#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# step_cause.tcl  supply-step runs on delay element variants
# ------------------------------------------------------------------
# tclsh tools/step_cause.tcl ?-variants LIST? ?-corners LIST? ?-td LIST? ?-td-corners LIST?
#                            ?-jobs N? ?-from REV? ?-extracted FILE? ?-out DIR?

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail {message} {
    puts stderr "step_cause: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------
# Variants of the delay element
# ------------------------------------------------------------------
# A variant edits the schematic of the delay element, the extracted netlist
# (kind extracted), or the schematic and the layout script (kind drawn):
#   split DEVICE ...     two halves of half the width on the same nodes
#   set DEVICE KEY VALUE one instance parameter
#   whole_model          extracted 4 um mirror halves as half of a whole device
#   layout NAME VALUE    one size in layout/fskd_delay.tcl
# A drawn variant's schematic only has to match its layout, because its runs
# use the extraction.
set drawn_split {split XM1 XM1C XM2 XM2C XM3 XM3C}
set variants [list \
    whole           schematic {} \
    split           schematic {split XM1 XM2 XM3} \
    split_diode     schematic {split XM1} \
    split_ramp      schematic {split XM2} \
    split_bias      schematic {split XM3} \
    split_drawn     schematic $drawn_split \
    fingers         schematic {set XM1 ng 2 set XM2 ng 2 set XM3 ng 2} \
    extracted       extracted {} \
    extracted_whole extracted {whole_model} \
    fix_xrc         schematic [concat $drawn_split {set XRC l 116u}] \
    fix_xrc_long    schematic [concat $drawn_split {set XRC l 130u}] \
    fix_wide        schematic [concat $drawn_split {set XM1a w 40u set XM1b w 40u set XM2a w 40u
                                                    set XM2b w 40u set XM3a w 40u set XM3b w 40u}] \
    drawn_fix_xrc   drawn     {set XRC l 116u layout xrc_l 116.0} \
    drawn_fix_wide  drawn     {set XM1 w 80u set XM2 w 80u set XM3 w 80u layout mirror_w 80.0}]

# split_diode is left out of the default list. With only the diode leg in
# 20 um fingers the ramp leg copies a quarter of iref or less, Td10 outgrows
# the bench's 400 ns pulse period and its measures fail.
set variant_names {}
foreach {name kind edits} $variants { lappend variant_names $name }
set options [dict create \
    -variants   [lsearch -all -inline -not -exact $variant_names split_diode] \
    -corners    {fast ss_bcs} \
    -td         {whole split_drawn extracted fix_xrc fix_xrc_long fix_wide drawn_fix_xrc drawn_fix_wide} \
    -td-corners {tt slow fast} \
    -jobs       2 \
    -from       "" \
    -extracted  build/extracted/fskd_delay.spice \
    -out        build/stepcause]
if {[llength $argv] % 2} { fail "options come in pairs" }
foreach {key value} $argv {
    if {![dict exists $options $key]} { fail "unknown option $key" }
    dict set options $key $value
}
foreach name [concat [dict get $options -variants] [dict get $options -td]] {
    if {$name ni $variant_names} { fail "no variant $name" }
}
set out  [dict get $options -out]
set from [dict get $options -from]
if {$from ne "" && [catch {exec git rev-parse --verify $from^{commit}} from]} { fail "no commit [dict get $options -from]" }
if {![string is integer -strict [dict get $options -jobs]] || [dict get $options -jobs] < 1} {
    fail "-jobs takes a count"
}

# ------------------------------------------------------------------
# Sources, from the working tree or from a commit
# ------------------------------------------------------------------
# With -from REV every cell, bench and configuration comes from that commit,
# so that edits in progress elsewhere in the checkout do not move the figures.
# The locked limits, the layout tools and the GDS come from the working tree,
# and the extracted netlist from -extracted, which must match the cells used.
proc source_text {path} {
    global from
    if {$from eq ""} { return [read_file $path] }
    if {[catch {exec git show $from:$path} text]} { fail "git show $from:$path: $text" }
    return "$text\n"
}

proc source_exists {path} {
    global from
    if {$from eq ""} { return [file exists $path] }
    return [expr {![catch {exec git cat-file -e $from:$path}]}]
}

proc cell_files {} {
    global from
    if {$from eq ""} { return [lsort [glob cells/*.spice]] }
    if {[catch {exec git ls-tree --name-only $from cells/} listing]} { fail "git ls-tree $from: $listing" }
    return [lsort [lsearch -all -inline [split $listing \n] *.spice]]
}

# ------------------------------------------------------------------
# Netlist edits
# ------------------------------------------------------------------
proc split_value {value} {
    if {![regexp {^([0-9.eE+-]+)([a-zA-Z]*)$} $value -> number suffix]} { fail "no value: $value" }
    return [list $number $suffix]
}

proc scale_value {value factor} {
    lassign [split_value $value] number suffix
    return "[format %.6g [expr {$number * $factor}]]$suffix"
}

proc instance_name {line} {
    return [string toupper [lindex [regexp -all -inline {\S+} $line] 0]]
}

proc set_parameter {line key value} {
    set body $line
    set comment ""
    regexp {^(.*?)(\s+\$.*)$} $line -> body comment
    if {![regsub -nocase "\\m$key=\\S+" $body "$key=$value" body]} {
        append body " $key=$value"
    }
    return "$body$comment"
}

proc parameter {line key} {
    if {![regexp -nocase "\\m$key=(\\S+)" $line -> value]} { fail "no $key in: $line" }
    return $value
}

proc halves {line} {
    set name [lindex [regexp -all -inline {\S+} $line] 0]
    set half [scale_value [parameter $line w] 0.5]
    regsub {\s+\$.*$} $line "" line
    set lines {}
    foreach suffix {a b} {
        set copy [set_parameter $line w $half]
        regsub "^(\\s*)$name" $copy "\\1$name$suffix" copy
        lappend lines $copy
    }
    return $lines
}

proc edit_schematic {text edits} {
    set lines [split $text \n]
    set index 0
    while {$index < [llength $edits]} {
        set action [lindex $edits $index]
        switch $action {
            split {
                set devices {}
                incr index
                while {$index < [llength $edits] && [lindex $edits $index] ni {split set layout}} {
                    lappend devices [string toupper [lindex $edits $index]]
                    incr index
                }
                set found {}
                set edited {}
                foreach line $lines {
                    if {[instance_name $line] in $devices} {
                        lappend found [instance_name $line]
                        lappend edited {*}[halves $line]
                    } else {
                        lappend edited $line
                    }
                }
                foreach device $devices {
                    if {$device ni $found} { fail "no instance $device to split" }
                }
                set lines $edited
            }
            set {
                lassign [lrange $edits [expr {$index + 1}] [expr {$index + 3}]] device key value
                set found 0
                set edited {}
                foreach line $lines {
                    if {[instance_name $line] eq [string toupper $device]} {
                        set line [set_parameter $line $key $value]
                        set found 1
                    }
                    lappend edited $line
                }
                if {!$found} { fail "no instance $device to set $key" }
                set lines $edited
                incr index 4
            }
            layout  { incr index 3 }
            default { fail "unknown edit $action" }
        }
    }
    return [join $lines \n]
}

proc edit_layout {text edits} {
    set index [lsearch -exact $edits layout]
    while {$index >= 0} {
        lassign [lrange $edits $index+1 $index+2] name value
        set index [lsearch -exact -start $index+3 $edits layout]
        if {![regsub -line "^(set $name\\s+)\\S+" $text "\\1$value" text]} {
            fail "no size $name in the layout script"
        }
    }
    return $text
}

# The halves keep their nodes and junctions, and the model sees the 40 um
# width of the whole device: w doubles, m halves, as ad ps pd double.
proc whole_model {line} {
    set tokens [regexp -all -inline {\S+} $line]
    if {[lindex $tokens 5] ne "sg13_lv_pmos" || [parameter $line l] ne "4u"} { return $line }
    if {[llength [lsort -unique [lrange $tokens 1 4]]] == 1} { return $line }
    set line [set_parameter $line w [scale_value [parameter $line w] 2]]
    foreach key {as ad ps pd} {
        set line [set_parameter $line $key [scale_value [parameter $line $key] 2]]
    }
    return [set_parameter $line m 0.5]
}

proc edit_extracted {text edits} {
    if {$edits eq ""} { return $text }
    if {$edits ne "whole_model"} { fail "unknown extracted edit $edits" }
    set edited {}
    set count 0
    foreach line [split $text \n] {
        set new [whole_model $line]
        if {$new ne $line} { incr count }
        lappend edited $new
    }
    if {$count != 6} { fail "whole_model changed $count mirror halves, not 6" }
    return [join $edited \n]
}

# ------------------------------------------------------------------
# Configuration of one variant
# ------------------------------------------------------------------
# The project's configuration cannot give a cell a second schematic, so each
# variant gets a whole configuration of its own on the locked limits, with
# the crossing corners copied from the crossings configuration.
proc library_cells {} {
    set text [source_text signoff/fskd.toml]
    if {![regexp {\[library\][^\[]*?cells\s*=\s*(\[[^\]]*\])} $text -> cells]} {
        fail "no library cells in signoff/fskd.toml"
    }
    return $cells
}

proc spice_options {} {
    set text [source_text signoff/fskd.toml]
    if {![regexp {\[spice\]\s*\noptions\s*=\s*("[^"]*")} $text -> spice]} {
        fail "no spice options in signoff/fskd.toml"
    }
    return $spice
}

proc crossing_corners {} {
    set blocks {}
    set block ""
    foreach line [split [source_text crossings/fskd_crossings.toml] \n] {
        if {[string match {\[*} $line]} {
            if {[string match {\[\[corner\]\]*} $block]} { lappend blocks [string trimright $block] }
            set block ""
        }
        if {$block ne "" || [string match {\[*} $line]} { append block "$line\n" }
    }
    if {[string match {\[\[corner\]\]*} $block]} { lappend blocks [string trimright $block] }
    if {![llength $blocks]} { fail "no corners in crossings/fskd_crossings.toml" }
    return [join $blocks "\n\n"]
}

proc write_config {folder name kind} {
    global out
    set text "# [string repeat - 66]\n"
    append text "# fskd.toml  delay element variant $name\n"
    append text "# [string repeat - 66]\n"
    append text "include = \"signoff/fskd.limits.toml\"\n"
    append text "name    = \"stepcause_$name\"\n\n"
    append text "\[library\]\n"
    append text "cells     = [library_cells]\n"
    append text "schematic = \"$folder/{cell}.spice\"\n\n"
    if {$kind ne "schematic"} {
        set layout [expr {$kind eq "drawn" ? "$folder/build/gds" : "build/gds"}]
        append text "\[\[cell\]\]\n"
        append text "name      = \"fskd_delay\"\n"
        append text "layout    = \"$layout/fskd_delay.gds\"\n"
        append text "schematic = \"$folder/fskd_delay.spice\"\n"
        if {[file exists $folder/fskd_delay.extracted.spice]} {
            append text "extracted = \"$folder/fskd_delay.extracted.spice\"\n"
        }
        append text "\n"
    }
    append text "\[spice\]\n"
    append text "options = [spice_options]\n\n"
    foreach bench {tdstep td} {
        append text "\[\[bench\]\]\n"
        append text "name = \"$bench\"\n"
        append text "deck = \"$out/bench/$bench.sp\"\n\n"
    }
    append text "[crossing_corners]\n"
    write_file $folder/fskd.toml $text
}

# ------------------------------------------------------------------
# Variant folders
# ------------------------------------------------------------------
foreach file {tdstep.sp td.sp fskd_timer.inc} {
    write_file $out/bench/$file [source_text benches/$file]
}

# signoff extract writes into the variant's folder, never into build/extracted.
proc extract {config folder} {
    if {[catch {exec signoff extract $config fskd_delay --to $folder --out $folder/log 2>@1} message]} {
        fail "signoff extract $config: $message"
    }
    return [read_file $folder/fskd_delay.spice]
}

# The layout script runs in the variant's folder and writes build/gds there
# (FSKD_GDS names the same file for a script that reads it).
proc draw {folder edits} {
    global env
    write_file $folder/layout/fskd_delay.tcl [edit_layout [source_text layout/fskd_delay.tcl] $edits]
    if {[source_exists layout/draw.tcl]} {
        write_file $folder/layout/draw.tcl [source_text layout/draw.tcl]
    }
    set magicrc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set gds [file normalize $folder/build/gds/fskd_delay.gds]
    file delete $gds
    set pwd [pwd]
    cd $folder
    set env(FSKD_GDS) $gds
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc layout/fskd_delay.tcl > magic.log 2>@1}]
    unset env(FSKD_GDS)
    cd $pwd
    if {![file exists $gds]} { fail "magic wrote no $gds (status $status, see $folder/magic.log)" }
    if {[catch {exec $python layout/resistor_layers.py $gds 2>@1} message]} { fail "resistor layers: $message" }
}

# The extracted netlist is copied, never remade.
set extracted_source [read_file [dict get $options -extracted]]

set kinds [dict create]
foreach {name kind edits} $variants {
    if {$name ni [dict get $options -variants]} continue
    dict set kinds $name $kind
    set folder $out/$name
    file delete -force $folder
    foreach path [cell_files] {
        write_file $folder/[file tail $path] [source_text $path]
    }
    if {$kind ne "extracted"} {
        write_file $folder/fskd_delay.spice [edit_schematic [source_text cells/fskd_delay.spice] $edits]
    }
    if {$kind eq "extracted"} {
        write_file $folder/fskd_delay.extracted.spice [edit_extracted $extracted_source $edits]
    }
    if {$kind eq "drawn"} {
        draw $folder $edits
        write_config $folder $name $kind
        write_file $folder/fskd_delay.extracted.spice [extract $folder/fskd.toml $folder/extracted]
    }
    write_config $folder $name $kind
}

# ------------------------------------------------------------------
# Small ngspice decks
# ------------------------------------------------------------------
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
foreach library [lsort [glob $models/osdi/*.osdi]] { append init "osdi $library\n" }

proc ngspice {folder deck} {
    global init
    write_file $folder/.spiceinit $init
    set pwd [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > [file rootname $deck].log 2>@1} message]
    cd $pwd
    set log [read_file $folder/[file rootname $deck].log]
    if {$status || [regexp -line {^\s*Error\M} $log]} { fail "ngspice $folder/$deck failed, see its log" }
    return $log
}

# Values of `show DEVICE : ...` by the device's subcircuit path.
proc show_values {log pattern} {
    set values [dict create]
    set device ""
    foreach line [split $log \n] {
        if {[regexp {^\s*device\s+(\S+)} $line -> name]} {
            set device ""
            regexp $pattern $name -> device
            continue
        }
        if {$device ne "" && [regexp {^\s*(\w+)\s+(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set values $device $key $value
        }
    }
    return $values
}

proc corner_settings {corner} {
    set text [read_file signoff/fskd.limits.toml]\n[source_text crossings/fskd_crossings.toml]
    if {![regexp "name\\s*=\\s*\"$corner\"\[^\\\[\]*" $text block]} { fail "no corner $corner" }
    foreach key {process vdd temp} {
        if {![regexp "\\m$key\\s*=\\s*\"?(\[^\"\\s\]+)" $block -> value]} { fail "corner $corner has no $key" }
        dict set settings $key $value
    }
    return $settings
}

# ------------------------------------------------------------------
# Instance parameters of a half and a whole mirror device
# ------------------------------------------------------------------
# Each device is a diode on its share of the 4 uA leg current, so that
# vgs is the mirror's own. scaled is a whole device at m=0.5, as the
# extracted_whole variant draws each half.
set devices {
    whole   40u 4u   4u {}
    half    20u 4u   2u {}
    fingers 40u 4u   4u {ng=2}
    scaled  40u 4u   2u {m=0.5}
    cwhole  6u  0.5u 4u {}
    chalf   3u  0.5u 2u {}
}
set shown {w l nf mult as ad ps pd ids vgs vth vdss cgg cjs cjd}
set widths {5 10 20 30 40 80}

# A copy of the kit's low-voltage MOS files with the PMOS pocket width term
# (NPCKW) at zero shows whether that term makes the width trend of vth.
set pocket $out/params/pocket
foreach path [glob $models/models/cornerMOSlv.lib $models/models/sg13g2_moslv*.lib] {
    write_file $pocket/[file tail $path] [read_file $path]
}
set card [read_file $pocket/sg13g2_moslv_parm.lib]
set start [string first ".model sg13g2_lv_pmos_psp psp103va" $card]
if {$start < 0} { fail "no sg13g2_lv_pmos_psp card in the kit" }
set head [string range $card 0 [expr {$start - 1}]]
set tail [string range $card $start end]
if {![regsub {(\mnpckw\s*=\s*)\S+} $tail {\10.0} tail]} { fail "no npckw in sg13g2_lv_pmos_psp" }
write_file $pocket/sg13g2_moslv_parm.lib $head$tail

set parameter_table {}
foreach corner [dict get $options -corners] {
    set settings [corner_settings $corner]
    set process [dict get $settings process]
    set deck "* params.sp  mirror devices at $corner\n"
    append deck ".lib $models/models/cornerMOSlv.lib mos_$process\n"
    append deck ".temp [dict get $settings temp]\n"
    append deck "vdd vdd 0 [dict get $settings vdd]\n"
    foreach {device w l current extra} $devices {
        append deck "x$device g$device g$device vdd vdd sg13_lv_pmos w=$w l=$l $extra\n"
        append deck "i$device g$device 0 $current\n"
    }
    append deck ".control\nop\n"
    foreach {device w l current extra} $devices {
        append deck "show n.x$device.nsg13_lv_pmos : $shown\n"
    }
    append deck ".endc\n.end\n"
    write_file $out/params/params_$corner.sp $deck
    set values [show_values [ngspice $out/params params_$corner.sp] {^n\.x(\w+)\.}]

    # vth against finger width at 0.1 uA/um, with the kit and without the pocket width term
    foreach {label library} [list kit $models/models/cornerMOSlv.lib pocket [file normalize $pocket/cornerMOSlv.lib]] {
        set deck "* widths.sp  finger width sweep at $corner\n"
        append deck ".lib $library mos_$process\n"
        append deck ".temp [dict get $settings temp]\n"
        append deck "vdd vdd 0 [dict get $settings vdd]\n"
        foreach width $widths {
            append deck "xw$width g$width g$width vdd vdd sg13_lv_pmos w=${width}u l=4u\n"
            append deck "iw$width g$width 0 [format %g [expr {$width * 0.1}]]u\n"
        }
        append deck ".control\nop\n"
        foreach width $widths { append deck "show n.xw$width.nsg13_lv_pmos : vgs vth\n" }
        append deck ".endc\n.end\n"
        write_file $out/params/widths_${label}_$corner.sp $deck
        set sweep [show_values [ngspice $out/params widths_${label}_$corner.sp] {^n\.xw(\d+)\.}]
        foreach width $widths {
            foreach key {vgs vth} {
                if {![dict exists $sweep $width $key]} { fail "widths at $corner printed no $key of $width um" }
                dict set values sweep_$label $width $key [dict get $sweep $width $key]
            }
        }
    }
    lappend parameter_table $corner $values
}

puts "Cells and benches from [expr {$from eq "" ? "the working tree" : $from}], extracted netlist [dict get $options -extracted]\n"
puts "Instance parameters (vgs at the leg's current)"
foreach {corner values} $parameter_table {
    puts [format "%-8s %-8s %s" $corner device [join [lmap key $shown {format %-11s $key}] ""]]
    foreach {device w l current extra} $devices {
        set row {}
        foreach key $shown {
            if {![dict exists $values $device $key]} { fail "params at $corner printed no $key of $device" }
            lappend row [format %-11.4g [dict get $values $device $key]]
        }
        puts [format "%-8s %-8s %s" "" $device [join $row ""]]
    }
}
puts "\nvth of one finger against its width (l = 4 um, 0.1 uA/um), without NPCKW in brackets"
puts [format "%-8s %s" corner [join [lmap width $widths {format "%-18s" "${width} um"}] ""]]
foreach {corner values} $parameter_table {
    set row [lmap width $widths {
        format "%-18s" [format "%.4f (%.4f)" [dict get $values sweep_kit $width vth] [dict get $values sweep_pocket $width vth]]
    }]
    puts [format "%-8s %s" $corner [join $row ""]]
}
puts ""

# ------------------------------------------------------------------
# Nodes of the mirror halves
# ------------------------------------------------------------------
# PMOS instance lines inside the fskd_delay subcircuit of a netlist
proc delay_pmos {text} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $tokens 0]] eq ".subckt"} { set inside [expr {[lindex $tokens 1] eq "fskd_delay"}] }
        if {$inside && [lindex $tokens 5] eq "sg13_lv_pmos"} { lappend lines $line }
    }
    return $lines
}

# PMOS devices grouped by gate, length and the unordered pair of their
# channel nodes. A leg whose halves sit on different nodes shows as two
# groups of one.
proc pmos_groups {text} {
    set groups [dict create]
    foreach line [delay_pmos $text] {
        lassign [regexp -all -inline {\S+} $line] name drain gate source bulk
        if {[llength [lsort -unique [list $drain $gate $source $bulk]]] == 1} continue
        set key [list $gate [parameter $line l] [lsort [list $drain $source]] $bulk]
        dict lappend groups $key $name
    }
    return $groups
}

set halves_checks {}
if {[dict exists $kinds split_drawn]} { lappend halves_checks split_drawn $out/split_drawn/fskd_delay.spice }
lappend halves_checks extracted [dict get $options -extracted]
dict for {name kind} $kinds {
    if {$kind eq "drawn"} { lappend halves_checks $name $out/$name/fskd_delay.extracted.spice }
}
puts "Mirror and cascode halves by gate, length and channel nodes"
puts [format "%-16s %-6s %-5s %-14s %-5s %s" netlist gate l channel bulk instances]
foreach {label path} $halves_checks {
    dict for {key names} [pmos_groups [read_file $path]] {
        lassign $key gate length channel bulk
        puts [format "%-16s %-6s %-5s %-14s %-5s %s" $label $gate $length [join $channel " "] $bulk [join $names " "]]
    }
}
puts ""

# ------------------------------------------------------------------
# Runs, a few at a time
# ------------------------------------------------------------------
set queue {}
foreach name [dict get $options -variants] {
    set schematic [expr {[dict get $kinds $name] eq "extracted" || [dict get $kinds $name] eq "drawn" ? "" : "--schematic"}]
    foreach corner [dict get $options -corners] {
        lappend queue [list $name tdstep $corner $schematic]
    }
    if {$name in [dict get $options -td]} {
        foreach corner [dict get $options -td-corners] {
            lappend queue [list $name td $corner $schematic]
        }
    }
}

set running 0
set results [dict create]
set failures {}
set expected [dict create tdstep {dtd10_pct dtd5_pct static10_pct static5_pct td10_ns td5_ns} td {td10_ns td5_ns}]
set printed  [dict create tdstep {dtd10_pct dtd5_pct} td {td10_ns td5_ns}]

proc start_next {} {
    global queue running out
    if {[llength $queue] == 0} return
    set queue [lassign $queue job]
    lassign $job name bench corner schematic
    set folder $out/$name/$bench.$corner
    file delete -force $folder
    set command [list signoff sim $out/$name/fskd.toml $bench --corner $corner --samples 0 {*}$schematic -j 1 --out $folder]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $channel $job]
    dict set ::logs $channel ""
    incr running
}

# A missed row is a result. signoff prints every figure and exits 1 when
# the row is a locked one. A run whose figures signoff did not take is a
# failure, because a failed meas leaves numbers in run.log that mean nothing.
proc read_figures {bench corner folder} {
    global expected
    set figures [dict create]
    set run $folder/spec/$bench/$corner/run.log
    if {![file readable $run]} { return $figures }
    foreach line [split [read_file $run] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
        if {$bench eq "tdstep" && [regexp {^w (\d+) (\S+)$} $line -> pulse width] && [string is double -strict $width]} {
            set widths($pulse) $width
        }
    }

    # Pulses 4, 8, 14 and 18 run whole at the stepped supply, so their move
    # against pulses 2 and 12 is the static share of the step figures.
    foreach {key first others} {10 2 {4 8} 5 12 {14 18}} {
        if {![info exists widths($first)]} continue
        dict set figures td${key}_ns $widths($first)
        set largest ""
        foreach pulse $others {
            if {![info exists widths($pulse)]} { set largest ""; break }
            set move [expr {abs($widths($pulse) - $widths($first)) / $widths($first) * 100}]
            if {$largest eq "" || $move > $largest} { set largest $move }
        }
        if {$largest ne ""} { dict set figures static${key}_pct $largest }
    }
    return $figures
}

proc finish {channel job} {
    global running results out done failures expected printed
    dict append ::logs $channel [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    lassign $job name bench corner
    set log [dict get $::logs $channel]
    write_file $out/$name/$bench.$corner.log $log
    set figures [read_figures $bench $corner $out/$name/$bench.$corner]
    set summary [lindex [split $log \n] 0]
    set missing {}
    foreach key [dict get $expected $bench] {
        if {![dict exists $figures $key]} { lappend missing $key }
    }
    foreach key [dict get $printed $bench] {
        if {![string match "*$key=*" $summary]} { lappend missing $key }
    }
    set missed [regexp -all -line {^row \S+, missed} $log]
    if {[llength $missing] || [regexp -line {^row \S+, not measured} $log] || ($code != 0 && !$missed)} {
        set status failed
        lappend failures "$name $bench $corner: exit $code, no [join [lsort -unique $missing] {, }] (see $out/$name/$bench.$corner.log)"
        set figures [dict create]
    } else {
        set status [expr {$missed ? "missed" : "ok"}]
    }
    dict set results $name $bench $corner [list $status $figures]
    puts "$name $bench $corner: $status [lindex [split $log \n] 0]"
    incr running -1
    start_next
    if {$running == 0} { set done 1 }
}

set started [clock seconds]
for {set count 0} {$count < [dict get $options -jobs]} {incr count} { start_next }
if {$running > 0} { vwait done }

# ------------------------------------------------------------------
# Operating point of the mirror
# ------------------------------------------------------------------
# The run's own deck, stopped in the second 10 MHz ramp before any step.
# One half of each leg stands for the leg.
proc mirror_devices {cells} {
    set legs [dict create]
    foreach line [delay_pmos $cells] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[parameter $line l] ne "4u"} continue
        foreach node [list [lindex $tokens 1] [lindex $tokens 3]] {
            if {[regexp {^src[123]$} $node] && ![dict exists $legs $node]} {
                dict set legs $node [string tolower [lindex $tokens 0]]
            }
        }
    }
    if {[dict size $legs] != 3} { fail "no three mirror legs in the delay element" }
    return $legs
}

proc mirror_op {name bench corner} {
    global out
    set run $out/$name/$bench.$corner/spec/$bench/$corner
    set deck ""
    foreach line [split [read_file $run/run.sp] \n] {
        if {[string match .control* $line]} break
        if {[string match .tran* $line] || [string match .save* $line]} continue
        if {[string match ".include cells.spice" $line]} { set line ".include [file normalize $run/cells.spice]" }
        append deck "$line\n"
    }
    set legs [mirror_devices [read_file $run/cells.spice]]
    append deck ".control\ntran 0.1n 475n 0 0.2n\n"
    dict for {leg instance} $legs {
        append deck "show n.xdelay.$instance.nsg13_lv_pmos : ids vgs vds vdss gds\n"
    }
    foreach node {iref xdelay.gate xdelay.src1 xdelay.src2} {
        append deck "meas tran v[lindex [split $node .] end] find v($node) at=475n\n"
    }
    append deck ".endc\n.end\n"
    set folder $out/$name/op.$corner
    write_file $folder/op.sp $deck
    set log [ngspice $folder op.sp]
    set values [show_values $log {^n\.xdelay\.(\w+)}]
    set figures [dict create]
    dict for {leg instance} $legs {
        foreach key {ids vgs vds vdss gds} {
            if {![dict exists $values $instance $key]} { fail "op of $name at $corner printed no $key of $instance" }
            dict set figures $leg $key [expr {abs([dict get $values $instance $key])}]
        }
    }
    foreach node {iref gate src1 src2} {
        if {![regexp -line "^v$node\\s+=\\s+(\\S+)" $log -> value]} { fail "op of $name at $corner printed no v($node)" }
        dict set figures node $node $value
    }
    return $figures
}

puts "\nMirror at 475 ns (one half of each leg)"
puts [format "%-16s %-7s %-5s %9s %9s %9s %9s %9s %9s %9s" variant corner leg ids vsg vsd vdsat gds iref gate]
foreach name [dict get $options -variants] {
    foreach corner [lsort -unique [concat [dict get $options -corners] [dict get $options -td-corners]]] {
        set bench ""
        foreach candidate {tdstep td} {
            if {[dict exists $results $name $candidate $corner]
                && [file readable $out/$name/$candidate.$corner/spec/$candidate/$corner/run.sp]} {
                set bench $candidate
                break
            }
        }
        if {$bench eq ""} continue
        set figures [mirror_op $name $bench $corner]
        foreach leg {src1 src2 src3} {
            set row [lmap key {ids vgs vds vdss gds} { format %9.4g [dict get $figures $leg $key] }]
            puts [format "%-16s %-7s %-5s %s %9.4f %9.4f" $name $corner $leg [join $row " "] \
                [dict get $figures node iref] [dict get $figures node gate]]
        }
    }
}

# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------
proc figure {name bench corner key} {
    global results
    if {![dict exists $results $name $bench $corner]} { return "" }
    lassign [dict get $results $name $bench $corner] status figures
    if {![dict exists $figures $key]} { return $status }
    return [format %.3f [dict get $figures $key]]
}

set td_corners {}
foreach name [dict get $options -variants] {
    if {$name in [dict get $options -td]} { set td_corners [dict get $options -td-corners] }
}
set header [list variant kind]
foreach corner [dict get $options -corners] {
    lappend header "dtd10 $corner" "dtd5 $corner" "static10 $corner" "static5 $corner" "td10 $corner"
}
foreach corner $td_corners { lappend header "td10 $corner" "td5 $corner" }
set rows [list $header]
foreach name [dict get $options -variants] {
    set row [list $name [dict get $kinds $name]]
    foreach corner [dict get $options -corners] {
        foreach key {dtd10_pct dtd5_pct static10_pct static5_pct td10_ns} {
            lappend row [figure $name tdstep $corner $key]
        }
    }
    foreach corner $td_corners {
        lappend row [figure $name td $corner td10_ns] [figure $name td $corner td5_ns]
    }
    lappend rows $row
}

set table ""
foreach row $rows {
    append table [format "%-16s %-10s" {*}[lrange $row 0 1]]
    foreach cell [lrange $row 2 end] { append table [format " %15s" $cell] }
    append table \n
}
set csv "variant,bench,corner,status,figure,value,folder\n"
dict for {name benches} $results {
    dict for {bench corners} $benches {
        dict for {corner result} $corners {
            lassign $result status figures
            dict for {key value} $figures {
                append csv "$name,$bench,$corner,$status,$key,$value,$out/$name/$bench.$corner\n"
            }
        }
    }
}
write_file $out/table.txt $table
write_file $out/results.csv $csv
puts "\nRuns in $out/VARIANT/BENCH.CORNER (tdstep in %, td in ns)"
puts -nonewline $table
puts "[expr {[clock seconds] - $started}] s of runs"

if {[llength $failures]} {
    foreach line $failures { puts stderr "step_cause: $line" }
    exit 1
}
