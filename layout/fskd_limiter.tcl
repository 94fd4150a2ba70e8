# ------------------------------------------------------------------
# fskd_limiter.tcl  Magic layout of the input limiter
# ------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/fskd_limiter.tcl

# ------------------------------------------------------------------
# Device sizes (um), as in the schematic
# ------------------------------------------------------------------
set pair_w      4.0         ;# one finger of the first pair and its replica
set pair_l      1.5
set unit_w      2.0         ;# tail units
set unit_l      2.0
set stage_w     2.0         ;# one finger of stages 2 and 3, output NMOS
set stage_l     0.5
set load_l      0.5
set cap_w       18.0        ;# coupling cap unit, four to a cap
set res_w       0.5
set res_l       40.0        ;# bias resistor segment, eight to a resistor
set segments    8
set res_pitch   0.8

source [file join [file dirname [info script]] draw.tcl]
start_cell fskd_limiter

# ------------------------------------------------------------------
# Device cells from the kit's generators
# ------------------------------------------------------------------
# The strips of the pair, the stages and the loads stay on Metal1 and
# take a via only where a strap lands, so that the stage outputs carry
# no Metal2 along the fingers.
set cell(pair)  [magic::gencell_makecell sg13g2::sg13_lv_nmos w $pair_w l $pair_l nf 1 m 1 topc 1 botc 0 \
    viasrc 0 viadrn 0]
set cell(unit)  [magic::gencell_makecell sg13g2::sg13_lv_nmos w $unit_w l $unit_l nf 1 m 1 topc 0 botc 1]
set cell(stage) [magic::gencell_makecell sg13g2::sg13_lv_nmos w $stage_w l $stage_l nf 1 m 1 topc 1 botc 0 \
    viasrc 0 viadrn 0]
foreach w {1.0 1.5 2.0 3.0 4.0 4.5} {
    set cell(p$w) [magic::gencell_makecell sg13g2::sg13_lv_pmos w $w l $load_l nf 1 m 1 topc 0 botc 1 \
        viasrc 0 viadrn 0]
}
set cell(cap)   [magic::gencell_makecell sg13g2::cap_cmim w $cap_w l $cap_w]
# The segments stand closer than the generator's default, so that the
# EXTBlock and pSD drawn around each body merge with the next one's.
set cell(res)   [magic::gencell_makecell sg13g2::rhigh w $res_w l $res_l nx $segments bar 0 \
    res_spacing [expr {$res_pitch - $res_w}]]
set bare_cells [list $cell(pair) $cell(stage)]
foreach w {1.0 1.5 2.0 3.0 4.0 4.5} { lappend bare_cells $cell(p$w) }
load fskd_limiter

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# The pair's axis is x = 0. From the top: the coupling caps, the bias
# resistors, the pair row, the stage row (stages 2 and 3 and the output
# NMOS), the PMOS load row and the tail row, with a channel of Metal3
# tracks under each row. o1p and o1n run on Metal3 over the pair row
# itself, straight onto its drain strips. The stage row and the load
# row share their columns, so that a stage's drains and its loads meet
# on one straight Metal2 strap. Left of the axis stand o1p, o2n, o3p
# and mir, right of it their mirror images o1n, o2p, o3n and lim, so
# that every complementary pair of nets has the same length and like
# neighbours. A net crosses a row on one Metal2 strap between two
# devices, or on Metal4.
set track_pitch 0.8
set edge        48.0        ;# vss spines on both sides

# Channel tracks, top first. Nets of one track own disjoint spans, and
# an empty entry leaves a gap.
set channels {
    gate  {inp inn vcm}
    one   {tail1 trep {} {o2n mir o2p}}
    two   {{tail2 tail3} {o1p o2n o3p mir lim o3n o2p o1n}}
    three {vcm {o3p trep o3n} tail1 tail3 tail2}
    four  {vbn}
}

# Row and channel heights: the pair row's Activ top is y = 0, and every
# row is aligned on its Activ top.
set pair_top    0.0
set tie_pair    [expr {$pair_top - $pair_w - 1.0}]
set one_top     [expr {$tie_pair - 1.0}]
proc channel_bottom {top name} {
    global channels track_pitch
    return [expr {$top - ([llength [dict get $channels $name]] - 1) * $track_pitch}]
}
set stage_top   [expr {[channel_bottom $one_top one] - 1.2}]
set tie_stage   [expr {$stage_top - $stage_w - 1.0}]
set two_top     [expr {$tie_stage - 1.0}]
set tie_load    [expr {[channel_bottom $two_top two] - 1.0}]
set load_top    [expr {$tie_load - 1.0}]
set load_bottom [expr {$load_top - 4.5}]
set three_top   [expr {$load_bottom - 1.2}]
set tie_unit    [expr {[channel_bottom $three_top three] - 1.2}]
set unit_top    [expr {$tie_unit - 1.3}]
set four_top    [expr {$unit_top - $unit_w - 1.2}]
set gate_top    [expr {$pair_top + 2.0 + 2 * 1.0}]
set track(row,o1n) [expr {$pair_top - 0.6}]
set track(row,o1p) [expr {$pair_top - $pair_w + 0.6}]

foreach {name top pitch} [list gate $gate_top 1.0 one $one_top $track_pitch two $two_top $track_pitch \
        three $three_top $track_pitch four $four_top $track_pitch] {
    set y $top
    foreach nets [dict get $channels $name] {
        foreach net $nets { set track($name,$net) $y }
        set y [expr {$y - $pitch}]
    }
}

# ------------------------------------------------------------------
# Local drawing procedures
# ------------------------------------------------------------------
proc sd {l} { return [expr {$l / 2.0 + 0.19}] }

proc tie_strip {kind y x1 x2} {
    if {$kind eq "n"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    rect $diff [expr {$x1 - 0.2}] [expr {$y - 0.5}] [expr {$x2 + 0.2}] [expr {$y + 0.5}]
    rect $cont $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    hwire m1 $y $x1 $x2 0.8
}

proc track_via {x y} {
    square via2 $x $y 0.3
    square m3 $x $y 0.5
}

proc net_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Terminals wait in a list until every row is placed: net, x, stub
# start, stub width and channel.
set terminals {}

# One device with its Activ top on y_top. Gates up puts the drain and
# source ends below, gates down above. side is -1 for the drain on the
# left strip, 1 for the right. The drain channel may name a second
# channel for the source. Sources on a supply run on Metal1 to the tie;
# a dummy also has its strips shorted to its gate.
proc device {name cellname w l x y_top gates side drain gate source tie_y gate_channel drain_channel {ends dg}} {
    global terminals bare_cells track
    set s [sd $l]
    if {$gates eq "up"} {
        set oy [expr {$y_top - $w / 2.0 + 0.095}]
        set near $y_top
        set far  [expr {$y_top - $w}]
        set sign -1
    } else {
        set oy [expr {$y_top - $w / 2.0 - 0.095}]
        set near [expr {$y_top - $w}]
        set far  $y_top
        set sign 1
    }
    set pad [expr {$near - $sign * 0.22}]
    place $cellname $x $oy $name

    if {$drain eq "dummy"} {
        gate_area $x $pad $sign
        rect m1 [expr {$x - $s - 0.15}] [expr {$near + $sign * 0.3}] \
            [expr {$x + $s + 0.15}] [expr {$pad - $sign * 0.105}]
        rect m1 [expr {$x + $s - 0.13}] [expr {$far - $sign * 0.2}] [expr {$x + $s + 0.13}] $tie_y
        return
    }

    lassign $drain_channel drain_channel source_channel
    if {$source_channel eq ""} { set source_channel $drain_channel }
    set x_drain  [expr {$x + $side * $s}]
    set x_source [expr {$x - $side * $s}]
    set strip_end [expr {$far - $sign * 0.13}]
    set source_end $strip_end
    if {$cellname in $bare_cells} {
        set strip_end [expr {$far - $sign * 0.23}]
        set source_end $strip_end
        if {$drain_channel eq "row" && [string match *d* $ends]} {
            set strip_end $track(row,$drain)
            vwire m2 $x_drain [expr {$strip_end - 0.1}] [expr {$strip_end + 0.1}] 0.3
        }
        if {[string match *d* $ends]} { square via1 $x_drain $strip_end 0.3 }
        if {$source ni {vss vdd}} { square via1 $x_source $source_end 0.3 }
    }
    if {[string match *d* $ends]} {
        lappend terminals [list $drain $x_drain $strip_end 0.2 $drain_channel]
    }
    if {$gate eq $drain} { diode $x $side $s $near $sign }
    if {[string match *g* $ends]} {
        lappend terminals [list $gate $x [expr {$pad - $sign * 0.01}] 0.3 $gate_channel]
    } else {
        gate_area $x $pad $sign
    }
    if {$source in {vss vdd}} {
        rect m1 [expr {$x_source - 0.13}] [expr {$far - $sign * 0.2}] [expr {$x_source + 0.13}] $tie_y
    } else {
        lappend terminals [list $source $x_source $source_end 0.2 $source_channel]
    }
}

# The generator's Metal2 pad on a 0.5 um gate is below the Metal2 area
# rule, so a gate with no strap gets a 0.3 um stub.
proc gate_area {x pad sign} {
    vwire m2 $x [expr {$pad - $sign * 0.01}] [expr {$pad - $sign * 0.31}] 0.3
}

# A diode joins its drain strip to its gate contact on Metal1 beside the
# channel end of the gate, clear of the source strip.
proc diode {x side s near sign} {
    set inner [expr {$x + $side * ($s - 0.15)}]
    set outer [expr {$x + $side * ($s + 0.15)}]
    rect m1 $inner [expr {$near + $sign * 0.2}] $outer [expr {$near - $sign * 0.325}]
    rect m1 $outer [expr {$near - $sign * 0.115}] $x [expr {$near - $sign * 0.325}]
}

# ------------------------------------------------------------------
# Pair row: D A B R B A R R A B R B A D
# ------------------------------------------------------------------
# A = XM1P (inp), B = XM1N (inn), R = XMRN, each as four fingers, so
# that all three share one centroid. Every o1p and o1n drain strip
# faces a quiet strip (R, or a tail1 source) across a gap 1 um wider
# than the others, so that both nets see the same coupling. R joins its
# drain to its gate on Metal1, so that vcm stays off the channel between
# the tails. The right half is the mirror image of the left.
# name   x       drain side, 0 for a dummy
set pair_fingers {
    XMDA0 -20.25 0
    XM1Pa -17.75 1
    XM1Na -14.25 1
    XMRNa -10.75 -1
    XM1Nb -7.25  -1
    XM1Pb -4.75  1
    XMRNb -1.25  -1
    XMRNc 1.25   1
    XM1Pc 4.75   -1
    XM1Nc 7.25   1
    XMRNd 10.75  1
    XM1Nd 14.25  -1
    XM1Pd 17.75  -1
    XMDA13 20.25 0
}
set pair_nets {XM1P {o1n inp tail1} XM1N {o1p inn tail1} XMRN {vcm vcm trep}}
foreach {name x side} $pair_fingers {
    if {$side == 0} {
        device $name $cell(pair) $pair_w $pair_l $x $pair_top up 1 dummy {} vss $tie_pair gate one
        continue
    }
    lassign [dict get $pair_nets [string range $name 0 3]] drain gate source
    set ends [expr {$drain eq "vcm" ? "g" : "dg"}]
    device $name $cell(pair) $pair_w $pair_l $x $pair_top up $side \
        $drain $gate $source $tie_pair gate {row one} $ends
}

# ------------------------------------------------------------------
# Stage row and load row
# ------------------------------------------------------------------
# Each column holds a stage device above its load, and the right half
# is the mirror image of the left, with every drain on the outer strip.
# ends names the terminals that are strapped to a channel: a diode that
# only loads its drain has no gate strap, and stage 2 takes its gates
# from o1p and o1n on a Metal3 jumper.
# name    x       drain gate  source ends
set stage_devices {
    XO4D  -2.0    mir   mir   vss   d
    XO4M   2.0    lim   mir   vss   dg
    XM3Na -4.0    o3p   o2n   tail3 dg
    XM3Nb -6.0    o3p   o2n   tail3 dg
    XM3Pa  4.0    o3n   o2p   tail3 dg
    XM3Pb  6.0    o3n   o2p   tail3 dg
    XM2Pa -9.25   o2n   o1p   tail2 d 
    XM2Pb -11.75  o2n   o1p   tail2 d 
    XM2Na  9.25   o2p   o1n   tail2 d 
    XM2Nb  11.75  o2p   o1n   tail2 d 
}
# name    x       w     drain gate  ends
set load_devices {
    XMRP   0.0    4.0   vcm   vcm   g
    XO4N  -2.0    2.0   mir   o3p   dg
    XO4P   2.0    2.0   lim   o3n   dg
    XL3DP -4.0    1.0   o3p   o3p   dg
    XL3DN  4.0    1.0   o3n   o3n   dg
    XL3SP -6.0    3.0   o3p   vcm   dg
    XL3SN  6.0    3.0   o3n   vcm   dg
    XL2DN -9.25   1.0   o2n   o2n   d
    XL2DP  9.25   1.0   o2p   o2p   d
    XL2SN -11.75  3.0   o2n   vcm   dg
    XL2SP  11.75  3.0   o2p   vcm   dg
    XL1DP -13.75  1.5   o1p   o1p   d
    XL1DN  13.75  1.5   o1n   o1n   d
    XL1SP -16.25  4.5   o1p   vcm   dg
    XL1SN  16.25  4.5   o1n   vcm   dg
}

foreach {name x drain gate source ends} $stage_devices {
    set side [expr {$x < 0 ? -1 : 1}]
    device $name $cell(stage) $stage_w $stage_l $x $stage_top up $side \
        $drain $gate $source $tie_stage one two $ends
}
foreach {name x w drain gate ends} $load_devices {
    set side [expr {$x > 0 ? 1 : -1}]
    device $name $cell(p$w) $w $load_l $x $load_top down $side \
        $drain $gate vdd $tie_load three two $ends
}
foreach x {-14.25 14.25} tag {L R} {
    device XMDS$tag $cell(stage) $stage_w $stage_l $x $stage_top up 1 dummy {} vss $tie_stage one two
}
foreach x {-18.75 18.75} tag {L R} {
    device XMDP$tag $cell(p2.0) 2.0 $load_l $x $load_top down 1 dummy {} vdd $tie_load three two
}
set stage_left  -15.1
set stage_right  15.1
set load_left   -19.7
set load_right   19.7

# ------------------------------------------------------------------
# Tail row, gates down, each drain on the strip facing the axis
# ------------------------------------------------------------------
set unit_names {D XM2T1 XM3T1 XM1T1 XM1T2 XMRT XM1T3 XM3T2 XM2T2 D}
set unit_drain [dict create XM1T1 tail1 XM1T2 tail1 XM1T3 tail1 XM2T1 tail2 XM2T2 tail2 \
    XM3T1 tail3 XM3T2 tail3 XMRT trep]
for {set j 0} {$j < 10} {incr j} {
    set name [lindex $unit_names $j]
    set x [expr {($j - 4.5) * 3.0}]
    set side [expr {$x < 0 ? 1 : -1}]
    if {$name eq "D"} {
        device XMDT$j $cell(unit) $unit_w $unit_l $x $unit_top down 1 dummy {} vss $tie_unit four three
    } else {
        device $name $cell(unit) $unit_w $unit_l $x $unit_top down $side \
            [dict get $unit_drain $name] vbn vss $tie_unit four three
    }
}
set unit_left  -14.9
set unit_right  14.9

# ------------------------------------------------------------------
# Straps across the rows
# ------------------------------------------------------------------
# net, x, from channel, to channel
set straps {
    tail1 -1.0   one three
    trep   1.0   one three
    mir    0.0   two one
    o2n   -7.6   two one
    o2p    7.6   two one
}

# ------------------------------------------------------------------
# Ties and the load row's well
# ------------------------------------------------------------------
# The pair's tie runs the full width, so that it also serves the N+
# that the resistors' implant leaves around their bodies.
tie_strip p $tie_pair  [expr {-$edge}] $edge
tie_strip p $tie_stage $stage_left $stage_right
tie_strip p $tie_unit  $unit_left $unit_right
tie_strip n $tie_load  $load_left $load_right
foreach y [list $tie_stage $tie_unit] {
    hwire m1 $y [expr {-$edge}] $edge 0.8
}
# The well reaches under vcm's track, so that vcm is held to vdd rather
# than to the substrate and follows a supply step.
rect nwell [expr {$load_left - 0.9}] [expr {$track(three,vcm) - 0.5}] [expr {$load_right + 0.9}] [expr {$tie_load + 0.9}]

# ------------------------------------------------------------------
# Stubs, straps and tracks
# ------------------------------------------------------------------
foreach terminal $terminals {
    lassign $terminal net x y width channel
    set y_track $track($channel,$net)
    vwire m2 $x $y $y_track $width
    lappend span($channel,$net) $x
}

foreach {net x from to} $straps {
    vwire m2 $x $track($from,$net) $track($to,$net) 0.2
    lappend span($from,$net) $x
    lappend span($to,$net) $x
}

# ------------------------------------------------------------------
# o1p and o1n down to stage 2 and the stage 1 loads
# ------------------------------------------------------------------
# Each net drops on Metal4 beside stage 2, to a Metal3 jumper across the
# gates of its stage 2 device and on to its loads in the stage channel.
# Both drops start at the upper track, so that they are alike.
set jumper_y [expr {$stage_top + 0.38}]
foreach net {o1p o1n} x {-13.2 13.2} gates {{-9.25 -11.75} {9.25 11.75}} {
    vwire m4 $x $track(row,o1n) $track(two,$net) 0.3
    foreach y [list $track(row,$net) $jumper_y $track(two,$net)] {
        square via3 $x $y 0.3
        square m4 $x $y 0.5
    }
    lappend reach(row,$net) $x
    lappend reach(two,$net) $x
    foreach x_gate $gates { track_via $x_gate $jumper_y }
    hwire m3 $jumper_y $x [lindex $gates 0] 0.2
    square m3 $x $jumper_y 0.5
}

# o1p's track runs on past its last vias to the length of o1n's
lappend reach(row,o1p) -16.81 16.81

# ------------------------------------------------------------------
# Tails of stages 2 and 3 on Metal4
# ------------------------------------------------------------------
# Each source of a stage 2 or 3 device drops on Metal4 over the load
# row's vdd strip in its column, and one Metal4 line under the load row
# joins both halves and the tail units.
foreach net {tail2 tail3} {
    set xs [concat $span(two,$net) $span(three,$net)]
    set xs [lsort -real $xs]
    hwire m4 $track(three,$net) [lindex $xs 0] [lindex $xs end] 0.5
    foreach x $span(two,$net) {
        track_via $x $track(two,$net)
        vwire m4 $x $track(two,$net) $track(three,$net) 0.3
        square via3 $x $track(two,$net) 0.3
        square m4 $x $track(two,$net) 0.5
    }
    foreach x $span(three,$net) {
        track_via $x $track(three,$net)
        square via3 $x $track(three,$net) 0.3
        square m4 $x $track(three,$net) 0.5
    }
    unset span(two,$net) span(three,$net)
}

# inp and inn arrive from the resistors on Metal4 at x = -3 and 3, and
# vcm on Metal4 on the axis
lappend reach(gate,inp) -3.0
lappend reach(gate,inn) 3.0
foreach channel {gate three} { lappend reach($channel,vcm) 0.0 }

# A net that meets at one x needs no track. A track reaches on to the
# points in reach, which have no via of their own. Pads closer than a
# pad and a space are joined, so that no notch is left.
foreach key [array names span] {
    set xs [lsort -real -unique $span($key)]
    if {[llength $xs] < 2} { continue }
    foreach x $xs { track_via $x $track($key) }
    set ends $xs
    if {[info exists reach($key)]} { set ends [lsort -real [concat $xs $reach($key)]] }
    hwire m3 $track($key) [lindex $ends 0] [lindex $ends end] 0.2
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        if {$x2 - $x1 < 0.75} { hwire m3 $track($key) $x1 $x2 0.5 }
    }
}

# ------------------------------------------------------------------
# Bias resistors, mirrored about the axis
# ------------------------------------------------------------------
# Each resistor is eight 40 um segments, rotated to lie across the
# block and joined end to end, with both of its ends on the side facing
# the axis: inp or inn on the top segment, vcm on the bottom one.
set res_half   [expr {$res_l / 2.0 + 1.17}]
set res_width  [expr {($segments - 1) * $res_pitch / 2.0 + 0.99}]
set res_gap    5.0
set res_x      [expr {$res_gap + $res_half}]
set res_y      [expr {$gate_top + 1.0 + $res_width}]
set res_end    [expr {$res_l / 2.0 + 0.24}]
set seg_pitch  $res_pitch
set vcm_y      [expr {$res_y - 3.5 * $seg_pitch}]
set inp_y      [expr {$res_y + 3.5 * $seg_pitch}]

foreach side {-1 1} name {XRBP XRBN} {
    set xc [expr {$side * $res_x}]
    box values 0 0 0 0
    getcell $cell(res) 90 child 0 0 parent ${xc}um ${res_y}um
    identify $name
    set inner [expr {$xc - $side * $res_end}]
    set outer [expr {$xc + $side * $res_end}]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set y1 [expr {$res_y + (3.5 - $k) * $seg_pitch}]
        set y2 [expr {$y1 - $seg_pitch}]
        set x_join [expr {$k % 2 == 0 ? $outer : $inner}]
        rect m2 [expr {$x_join - 0.185}] [expr {$y2 - 0.18}] [expr {$x_join + 0.185}] [expr {$y1 + 0.18}]
    }

    # top segment to the input's Metal4 column
    set column [expr {$side * 3.0}]
    hwire m2 $inp_y $inner $column 0.3
    stack $column $inp_y 2 4

    # guard ring to the vss spine
    rect m1 [expr {$xc + $side * ($res_half - 0.18)}] [expr {$res_y - 0.3}] [expr {$side * ($edge + 0.3)}] [expr {$res_y + 0.3}]
}

# vcm: both bottom segments, across the axis, down the axis to the
# load row's gate channel
hwire m2 $vcm_y [expr {-$res_x + $res_end}] [expr {$res_x - $res_end}] 0.3
stack 0 $vcm_y 2 4
vwire m4 0 $vcm_y $track(three,vcm) 0.3
foreach channel {gate three} {
    square via3 0 $track($channel,vcm) 0.3
    square m4 0 $track($channel,vcm) 0.5
}

# ------------------------------------------------------------------
# Coupling caps, mirrored about the axis
# ------------------------------------------------------------------
# XCIP's top plate is inp and its bottom plate rf_in, XCIN's top plate
# inn and its bottom plate vss. Each cap is a 2 x 2 array of units with
# its plates bridged on TopMetal1 and Metal5.
set plate      [expr {$cap_w / 2.0 + 0.6}]
set top        [expr {$cap_w / 2.0 - 0.2}]
set cap_pitch  [expr {2.0 * $plate + 1.0}]
set cap_low    [expr {$res_y + $res_width + 1.5 + $plate}]
set cap_high   [expr {$cap_low + $cap_pitch}]
set cap_inner  [expr {$res_x - $cap_pitch / 2.0}]
set cap_outer  [expr {$res_x + $cap_pitch / 2.0}]

foreach side {-1 1} name {XCIP XCIN} net {inp inn} {
    set x_in  [expr {$side * $cap_inner}]
    set x_out [expr {$side * $cap_outer}]
    foreach x [list $x_in $x_out] tag_x {i o} {
        foreach y [list $cap_low $cap_high] tag_y {l h} {
            place $cell(cap) $x $y $name$tag_x$tag_y
        }
    }
    foreach y [list $cap_low $cap_high] {
        hwire m6 $y $x_in $x_out 3.0
        hwire m5 $y $x_in $x_out 4.0
    }
    foreach x [list $x_in $x_out] {
        vwire m6 $x $cap_low $cap_high 3.0
        vwire m5 $x $cap_low $cap_high 4.0
    }

    # top plate to the input column
    set column [expr {$side * 3.0}]
    hwire m6 $cap_low [expr {$x_in - $side * ($top - 1.0)}] $column 2.0
    stack $column $cap_low 4 6
    vwire m4 $column $cap_low $track(gate,$net) 0.3
    square via3 $column $track(gate,$net) 0.3
    square m4 $column $track(gate,$net) 0.5
}

# rf_in leaves XCIP's bottom plate at the block's left edge
set rf_x [expr {-$cap_outer - $plate - 0.5}]
hwire m5 $cap_low [expr {-$cap_outer - $plate + 1.0}] $rf_x 2.0

# XCIN's bottom plate to the right spine
hwire m5 $cap_low [expr {$cap_outer + $plate - 1.0}] $edge 2.0
stack $edge $cap_low 1 5

# ------------------------------------------------------------------
# vss spines
# ------------------------------------------------------------------
vwire m1 [expr {-$edge}] $tie_unit $res_y 0.6
vwire m1 $edge $tie_unit $cap_low 0.6

# ------------------------------------------------------------------
# Ports and inner nets
# ------------------------------------------------------------------
pin vss   m1 [expr {-$edge + 2.0}] $tie_pair
pin vdd   m1 [expr {$load_left + 1.0}] $tie_load
pin rf_in m5 $rf_x $cap_low
pin lim   m2 2.44 $track(two,lim)

# Each label sits between the last two vias of its track.
proc between {channel net} {
    global span
    set xs [lsort -real -unique $span($channel,$net)]
    return [expr {([lindex $xs end] + [lindex $xs end-1]) / 2.0}]
}
foreach {net channel} {vbn four o2p two o2n two vcm gate} {
    pin $net m3 [between $channel $net] $track($channel,$net)
}
foreach {net channel} {inp gate inn gate tail1 one trep one \
        o1p row o1n row mir two o3p three o3n three} {
    net_label $net m3 [between $channel $net] $track($channel,$net)
}
net_label tail2 m4 0.0 $track(three,tail2)
net_label tail3 m4 0.0 $track(three,tail3)

# ------------------------------------------------------------------
# Write
# ------------------------------------------------------------------
write_cell fskd_limiter
