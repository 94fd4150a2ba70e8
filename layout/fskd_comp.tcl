# ------------------------------------------------------------------
# fskd_comp.tcl  Magic layout of the ramp comparator
# ------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/fskd_comp.tcl

# ------------------------------------------------------------------
# Device sizes (um), as in the schematic
# ------------------------------------------------------------------
set pair_w      10.0
set pair_l      0.5
set mirror_w    4.0
set mirror_l    1.6
set unit_w      4.0         ;# tail and bias units
set unit_l      2.0
set xm6_w       2.0
set xm5_w       1.0
set xm5_l       1.0
set xmy_w       1.0
set xmy_l       0.5
set switch_w    1.0
set switch_l    0.13
set nor_w       4.0
set xmrn_w      0.5
set xcr_w       18.0
set xcd_w       9.0

source [file join [file dirname [info script]] draw.tcl]
start_cell fskd_comp

# ------------------------------------------------------------------
# Device cells from the kit's generators
# ------------------------------------------------------------------
# The PMOS of the vdd row have their gate contact below and the NMOS of
# the logic above, so that both face the channel between the rows. The
# pair has its gates above and the mirror below, away from the drain straps.
set half_pair   [expr {$pair_w / 2.0}]
set half_mirror [expr {$mirror_w / 2.0}]

set cell_pair    [magic::gencell_makecell sg13g2::sg13_lv_pmos w $half_pair l $pair_l nf 1 m 1 topc 1 botc 0]
set cell_mirror  [magic::gencell_makecell sg13g2::sg13_lv_nmos w $half_mirror l $mirror_l nf 1 m 1 topc 0 botc 1]
set cell_unit    [magic::gencell_makecell sg13g2::sg13_lv_pmos w $unit_w l $unit_l nf 1 m 1 topc 0 botc 1]
set cell_xm6     [magic::gencell_makecell sg13g2::sg13_lv_pmos w $xm6_w l $unit_l nf 1 m 1 topc 0 botc 1]
set cell_pswitch [magic::gencell_makecell sg13g2::sg13_lv_pmos w $switch_w l $switch_l nf 1 m 1 topc 0 botc 1]
set cell_pnor    [magic::gencell_makecell sg13g2::sg13_lv_pmos w $nor_w l $switch_l nf 1 m 1 topc 0 botc 1]
set cell_nswitch [magic::gencell_makecell sg13g2::sg13_lv_nmos w $switch_w l $switch_l nf 1 m 1 topc 1 botc 0]
set cell_xmrn    [magic::gencell_makecell sg13g2::sg13_lv_nmos w $xmrn_w l $switch_l nf 1 m 1 topc 1 botc 0 viasrc 0 viadrn 0]
set cell_xmy     [magic::gencell_makecell sg13g2::sg13_lv_nmos w $xmy_w l $xmy_l nf 1 m 1 topc 1 botc 0]
set cell_xm5     [magic::gencell_makecell sg13g2::sg13_lv_nmos w $xm5_w l $xm5_l nf 1 m 1 topc 1 botc 0]
set cell_xcr     [magic::gencell_makecell sg13g2::cap_cmim w $xcr_w l $xcr_w]
set cell_xcd     [magic::gencell_makecell sg13g2::cap_cmim w $xcd_w l $xcd_w]
load fskd_comp

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# NMOS row with its Activ tops on y = 1, PMOS row with its Activ bottoms
# on y = 7, and a channel of Metal3 tracks between them. Every device has
# its drain on the left. The pair row (own NWell on tail) stands above
# the mirror row, the vdd row right of it, the two MIMs above both.
set n_top       1.0
set p_bottom    7.0
set n_tie       -2.6
set p_tie       11.9
set pair_tie    6.2
set pair_bottom 7.2

# Channel tracks. o2, rangen and out reuse the tail, dly and o1 tracks on
# stretches of their own.
set t_o1n       2.0
set t_o1        2.8
set t_hold      3.6
set t_dly       4.4
set t_tail      5.2
set t_vbp       6.0

set column      3.2
set mirror_x0   1.6
set pair_top    [expr {$pair_bottom + $half_pair}]
set t_inp       [expr {$pair_top + 1.05}]
set t_inn       [expr {$pair_top + 1.9}]

# vdd row and the NMOS beneath it
set tails {XMTa XMTb XMTc XMTd XMTe XMTf}
foreach name $tails pos {22.6 26.0 29.4 32.8 36.2 39.6} { set x($name) $pos }
set x(XM6)    43.0
set x(XMD2)   45.3
set x(XMD1)   47.3
set x(XMP8)   49.6
set x(XMP7)   51.0
set x(XMY2)   52.4
set x(XMY1)   54.4
set x(XMRP)   56.7
set x(XM5)    42.5
set x(XMD3)   45.3
set x(XMY)    47.3
set x(XMN8)   49.6
set x(XMN7)   51.0
set x(XMY3)   52.4
set x(XMRN)   56.7

set pair_well_right 18.9
set vdd_well_left   20.9
set vdd_well_right  57.8
set vss_x           19.9

# ------------------------------------------------------------------
# Local drawing procedures
# ------------------------------------------------------------------
# Source or drain strip offset from a device centre
proc sd {l} { return [expr {$l / 2.0 + 0.19}] }

# PMOS with its gate below and its Activ bottom on y_bottom
proc place_p {cell name x_centre y_bottom w} {
    place $cell $x_centre [expr {$y_bottom + $w / 2.0 - 0.095}] $name
}

# NMOS with its gate above and its Activ top on y_top
proc place_n {cell name x_centre y_top w} {
    place $cell $x_centre [expr {$y_top - $w / 2.0 + 0.095}] $name
}

proc track_via {x y} {
    square via2 $x $y 0.3
    square m3 $x $y 0.5
}

# A drain leaves sideways past the gate contact, then runs to its track.
# The jog starts exactly at the strip's end, which the generator sets back
# further on short wide devices, so that no notch is left beside the lane.
proc drain_lane {x l w y_edge y_track} {
    set strip [expr {$x - [sd $l]}]
    set lane  [expr {$strip - 0.35}]
    set inset [expr {$l < 0.2 && $w >= 1.0 ? 0.135 : 0.03}]
    set sign  [expr {$y_track > $y_edge ? -1 : 1}]
    set y1 [expr {$y_edge + $sign * $inset}]
    set y2 [expr {$y_edge + $sign * ($inset + 0.3)}]
    rect m2 [expr {$strip + 0.1}] $y1 [expr {$lane - 0.15}] $y2
    vwire m2 $lane [expr {($y1 + $y2) / 2.0}] $y_track 0.3
    return $lane
}

proc gate_stub {x y_edge y_track} {
    set sign [expr {$y_track > $y_edge ? 1 : -1}]
    vwire m2 $x [expr {$y_edge + $sign * 0.22}] $y_track 0.2
}

# A source strip runs straight on to its tie on the side away from the gate
proc source_to_tie {x l y_edge y_tie} {
    set strip [expr {$x + [sd $l]}]
    rect m1 [expr {$strip - 0.13}] $y_edge [expr {$strip + 0.13}] $y_tie
}

# Series node between a switch's source and the next device's drain
proc jumper {x_left l_left x_right l_right y} {
    set from [expr {$x_left + [sd $l_left]}]
    set to   [expr {$x_right - [sd $l_right]}]
    rect m1 [expr {$from - 0.13}] [expr {$y - 0.2}] [expr {$to + 0.13}] [expr {$y + 0.2}]
}

proc tie_strip {kind y x1 x2} {
    if {$kind eq "n"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    rect $diff [expr {$x1 - 0.2}] [expr {$y - 0.5}] [expr {$x2 + 0.2}] [expr {$y + 0.5}]
    rect $cont $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    hwire m1 $y $x1 $x2 0.8
}

proc net_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# ------------------------------------------------------------------
# Input pair, D A B B A D in its own NWell on tail
# ------------------------------------------------------------------
# A = XM1 (inp), B = XM2 (inn), each as two halves. The pair columns sit
# left of the mirror columns by the difference of their strip offsets, so
# that each pair drain lies straight above the mirror drain of the same net.
set order {D A B B A D}
set pair_sd [sd $pair_l]
for {set i 0} {$i < 6} {incr i} {
    set xm($i) [expr {$mirror_x0 + $i * $column}]
    set xp($i) [expr {$xm($i) - [sd $mirror_l] + [sd $pair_l]}]
}
set tags {DUMP0 1a 2a 2b 1b DUMP5}
for {set i 0} {$i < 6} {incr i} {
    place $cell_pair $xp($i) [expr {$pair_bottom + $half_pair / 2.0 + 0.095}] XM[lindex $tags $i]
}

set pair_left  [expr {$xp(0) - 1.0}]
set pair_right [expr {$xp(5) + 1.0}]
rect nwell [expr {$pair_left - 0.6}] [expr {$pair_tie - 0.9}] $pair_well_right [expr {$pair_top + 0.6}]
tie_strip n $pair_tie $pair_left $pair_right

# sources and the well to tail, drains straight down to the mirror
set gate_y [expr {$pair_top + 0.22}]
set strip_bottom [expr {$pair_bottom + 0.03}]
for {set i 0} {$i < 6} {incr i} {
    set source [expr {$xp($i) + $pair_sd}]
    set drain  [expr {$xp($i) - $pair_sd}]
    vwire m2 $source $strip_bottom $t_tail 0.2
    square via1 $source $pair_tie 0.3
    track_via $source $t_tail
    switch [lindex $order $i] {
        D {
            vwire m2 $xp($i) $gate_y [expr {$gate_y + 0.3}] 0.3
            rect m1 [expr {$xp($i) - 0.84}] [expr {$pair_top - 0.3}] [expr {$xp($i) + 0.84}] [expr {$gate_y + 0.105}]
        }
        A {
            vwire m2 $drain $strip_bottom $n_top 0.2
            track_via $drain $t_o1n
            vwire m2 $xp($i) $gate_y $t_inp 0.3
        }
        B {
            vwire m2 $drain $strip_bottom $n_top 0.2
            track_via $drain $t_o1
            vwire m2 $xp($i) $gate_y [expr {$gate_y + 0.3}] 0.3
            square via2 $xp($i) $gate_y 0.3
            vwire m3 $xp($i) $gate_y $t_inn 0.3
        }
    }
}

# ramp strap from the block's left edge to the far XM1 half, and vref
set inp_left [expr {$pair_left - 1.2}]
hwire m2 $t_inp $inp_left $xp(4) 0.3
hwire m3 $t_inn $xp(2) $xp(3) 0.3

# ------------------------------------------------------------------
# Load mirror, D A B B A D below the pair
# ------------------------------------------------------------------
# A = XM3 (diode, o1n), B = XM4 (o1), each as two halves. The gates are
# joined below the row, and XM3's side reaches o1n over the device on
# Metal3.
set mirror_sd [sd $mirror_l]
set mirror_bottom [expr {$n_top - $half_mirror}]
set mirror_gate [expr {$mirror_bottom - 0.22}]
set tags {DUMN0 3a 4a 4b 3b DUMN5}
for {set i 0} {$i < 6} {incr i} {
    place $cell_mirror $xm($i) [expr {$mirror_bottom + $half_mirror / 2.0 - 0.095}] XM[lindex $tags $i]
    set source [expr {$xm($i) + $mirror_sd}]
    if {[lindex $order $i] eq "D"} {
        rect m1 [expr {$xm($i) - 1.14}] [expr {$mirror_gate - 0.105}] [expr {$xm($i) + 1.14}] [expr {$mirror_bottom + 0.3}]
        vwire m1 $xm($i) $mirror_gate $n_tie 0.4
        continue
    }
    # source leaves right of the gate contact
    rect m1 [expr {$source - 0.15}] [expr {$mirror_bottom + 0.07}] [expr {$source + 0.55}] [expr {$mirror_bottom + 0.42}]
    rect m1 [expr {$source + 0.25}] $n_tie [expr {$source + 0.55}] [expr {$mirror_bottom + 0.42}]
}
hwire m2 [expr {$mirror_gate - 0.25}] [expr {$xm(1) - 0.69}] [expr {$xm(4) + 0.69}] 0.3
square via2 $xm(1) $mirror_gate 0.3
vwire m3 $xm(1) $mirror_gate $t_o1n 0.3

# ------------------------------------------------------------------
# vdd row: tail units, bias units and the PMOS of the logic
# ------------------------------------------------------------------
set unit_sd [sd $unit_l]
set switch_sd [sd $switch_l]
foreach name [concat $tails XMD1 XMY1] {
    place_p $cell_unit $name $x($name) $p_bottom $unit_w
}
place_p $cell_xm6 XM6 $x(XM6) $p_bottom $xm6_w
foreach name {XMD2 XMY2 XMRP} {
    place_p $cell_pswitch $name $x($name) $p_bottom $switch_w
}
foreach name {XMP8 XMP7} {
    place_p $cell_pnor $name $x($name) $p_bottom $nor_w
}

rect nwell $vdd_well_left [expr {$p_bottom - 0.31}] $vdd_well_right [expr {$p_tie + 0.9}]
tie_strip n $p_tie [expr {$vdd_well_left + 0.6}] [expr {$vdd_well_right - 0.6}]

# sources on vdd
set vdd_sources {}
foreach name [concat $tails XMD1 XMY1] { lappend vdd_sources $name $unit_l $unit_w }
lappend vdd_sources XM6 $unit_l $xm6_w XMP7 $switch_l $nor_w XMRP $switch_l $switch_w
foreach {name l w} $vdd_sources {
    source_to_tie $x($name) $l [expr {$p_bottom + $w - 0.1}] $p_tie
}

# bias gates on vbp
foreach name [concat $tails XM6 XMD1 XMY1] {
    gate_stub $x($name) $p_bottom $t_vbp
    track_via $x($name) $t_vbp
}
hwire m3 $t_vbp $x(XMTa) $x(XMY1) 0.3

# tail unit drains
foreach name $tails {
    track_via [drain_lane $x($name) $unit_l $unit_w $p_bottom $t_tail] $t_tail
}
hwire m3 $t_tail [expr {$xp(0) + $pair_sd}] [expr {$x([lindex $tails end]) - $unit_sd - 0.35}] 0.3

# series nodes dsrc, pu and ysrc
set jumper_y [expr {$p_bottom + 0.5}]
jumper $x(XMD2) $switch_l $x(XMD1) $unit_l $jumper_y
jumper $x(XMP8) $switch_l $x(XMP7) $switch_l $jumper_y
jumper $x(XMY2) $switch_l $x(XMY1) $unit_l $jumper_y

# ------------------------------------------------------------------
# NMOS of the second stage, range delay and output gate
# ------------------------------------------------------------------
place_n $cell_xm5 XM5 $x(XM5) $n_top $xm5_w
place_n $cell_xmy XMY $x(XMY) $n_top $xmy_w
foreach name {XMD3 XMN8 XMN7 XMY3} {
    place_n $cell_nswitch $name $x($name) $n_top $switch_w
}
place_n $cell_xmrn XMRN $x(XMRN) $n_top $xmrn_w

# sources on vss
foreach {name l w} [list XM5 $xm5_l $xm5_w XMY $xmy_l $xmy_w XMD3 $switch_l $switch_w \
        XMN8 $switch_l $switch_w XMN7 $switch_l $switch_w XMY3 $switch_l $switch_w \
        XMRN $switch_l $xmrn_w] {
    source_to_tie $x($name) $l [expr {$n_top - $w + 0.1}] $n_tie
}

# o2 lane of XM6 and XM5
set o2_left [drain_lane $x(XM6) $unit_l $xm6_w $p_bottom $t_tail]
drain_lane $x(XM5) $xm5_l $xm5_w $n_top $t_tail
track_via $o2_left $t_tail

gate_stub $x(XM5) $n_top $t_o1
track_via $x(XM5) $t_o1
hwire m3 $t_o1 [expr {$xm(2) - $mirror_sd}] $x(XM5) 0.3
hwire m3 $t_o1n [expr {$xm(1) - $mirror_sd}] [expr {$xm(4) - $mirror_sd}] 0.3

# inverter pairs, common gate and drain lane
foreach {pname pw nname gate_track drain_track} [list \
    XMD2 $switch_w XMD3 t_tail t_dly \
    XMP8 $nor_w    XMN8 t_hold t_o1 \
    XMY2 $switch_w XMY3 t_dly  t_hold \
    XMRP $switch_w XMRN {}     t_dly] {
    set xc $x($pname)
    vwire m2 $xc [expr {$n_top + 0.22}] [expr {$p_bottom - 0.22}] 0.2
    if {$gate_track ne {}} { track_via $xc [set $gate_track] }
    set lane($pname) [drain_lane $xc $switch_l $pw $p_bottom [set $drain_track]]
    track_via $lane($pname) [set $drain_track]
    if {$nname ne "XMRN"} {
        drain_lane $xc $switch_l $switch_w $n_top [set $drain_track]
    }
}

# XMRN is drawn without Metal2 on its strips, because at this width the
# generator puts them too close to the gate contact. Its drain reaches the
# lane on Metal1.
set xmrn_drain [expr {$x(XMRN) - $switch_sd}]
set xmrn_bottom [expr {$n_top - $xmrn_w}]
rect m1 [expr {$lane(XMRP) - 0.15}] [expr {$xmrn_bottom + 0.07}] [expr {$xmrn_drain + 0.15}] [expr {$n_top - 0.07}]
square via1 $lane(XMRP) [expr {$n_top - $xmrn_w / 2.0}] 0.3
vwire m2 $lane(XMRP) [expr {$n_top - $xmrn_w / 2.0}] $t_dly 0.3

# XMP7 and XMN7 on o2, XMN7's drain on out
vwire m2 $x(XMP7) [expr {$n_top + 0.22}] [expr {$p_bottom - 0.22}] 0.2
track_via $x(XMP7) $t_tail
set lane(XMN7) [drain_lane $x(XMN7) $switch_l $switch_w $n_top $t_o1]
track_via $lane(XMN7) $t_o1

# XMY from dly to hold
gate_stub $x(XMY) $n_top $t_dly
track_via $x(XMY) $t_dly
set lane(XMY) [drain_lane $x(XMY) $xmy_l $xmy_w $n_top $t_hold]
track_via $lane(XMY) $t_hold

# o2, dly, hold, rangen and out tracks
hwire m3 $t_tail $o2_left $x(XMP7) 0.3
hwire m3 $t_dly  $lane(XMD2) $x(XMY) 0.3
hwire m3 $t_hold $lane(XMY) $lane(XMY2) 0.3
hwire m3 $t_dly  $x(XMY2) $lane(XMRP) 0.3
hwire m3 $t_o1   $lane(XMP8) $lane(XMN7) 0.3

# ------------------------------------------------------------------
# Substrate tie under the NMOS row
# ------------------------------------------------------------------
tie_strip p $n_tie [expr {$xm(0) - 1.0}] [expr {$x(XMRN) + 0.8}]

# ------------------------------------------------------------------
# XCR over the pair, XCD over the range delay
# ------------------------------------------------------------------
set cap_bottom 15.7
set xcr_plate [expr {$xcr_w / 2.0 + 0.6}]
set xcd_plate [expr {$xcd_w / 2.0 + 0.6}]
set xcr_x [expr {($xp(0) + $xp(5)) / 2.0}]
set xcr_y [expr {$cap_bottom + $xcr_plate}]
set xcd_x 46.2
set xcd_y [expr {$cap_bottom + $xcd_plate}]
place $cell_xcr $xcr_x $xcr_y XCR
place $cell_xcd $xcd_x $xcd_y XCD

# inn from the B gates up to XCR's top plate
set inn_x [expr {($xp(2) + $xp(3)) / 2.0}]
set inn_y [expr {$cap_bottom - 1.0}]
vwire m3 $inn_x $t_inn $inn_y 0.5
stack $inn_x $inn_y 3 6
vwire m6 $inn_x $inn_y [expr {$xcr_y - $xcr_w / 2.0 + 1.2}] 2.0

# dly from XCD's top plate down to its track
set dly_y [expr {$cap_bottom - 0.8}]
stack $xcd_x $dly_y 4 6
vwire m6 $xcd_x $dly_y [expr {$xcd_y - $xcd_w / 2.0 + 1.2}] 2.0
vwire m4 $xcd_x $t_dly $dly_y 0.5
stack $xcd_x $t_dly 3 4

# bottom plates to vss between the two wells
set bridge_y [expr {$cap_bottom + 0.5}]
hwire m5 $bridge_y [expr {$xcr_x + $xcr_plate - 0.5}] [expr {$xcd_x - $xcd_plate + 0.5}] 1.0
stack $vss_x $bridge_y 4 5
vwire m4 $vss_x $n_tie $bridge_y 0.5
stack $vss_x $n_tie 1 4

# ------------------------------------------------------------------
# Ports and inner nets
# ------------------------------------------------------------------
pin vss      m1 [expr {$xm(2) + 1.6}] $n_tie
pin vdd      m1 [expr {$x(XMD1)}] $p_tie
pin inp      m2 [expr {$inp_left + 0.2}] $t_inp
pin inn      m3 [expr {$xp(2) + 0.6}] $t_inn
pin vbp      m3 [expr {$x(XMTa) + 1.0}] $t_vbp
pin range_5m m2 $x(XMRP) [expr {($t_o1 + $t_hold) / 2.0}]
pin out      m3 [expr {($lane(XMP8) + $lane(XMN7)) / 2.0}] $t_o1

# vbn feeds no device here, so its port is a lone Metal3 tab
set vbn_x [expr {$vdd_well_right + 0.5}]
hwire m3 $t_vbp [expr {$vbn_x - 1.0}] $vbn_x 0.3
pin vbn      m3 [expr {$vbn_x - 0.5}] $t_vbp

net_label tail m3 $vss_x $t_tail
net_label o1   m3 [expr {$vss_x + 2.0}] $t_o1
net_label o1n  m3 [expr {$xm(2)}] $t_o1n
net_label o2   m3 [expr {$x(XMD1)}] $t_tail
net_label dly  m3 [expr {$x(XMD2) + 0.5}] $t_dly
net_label hold m3 [expr {$x(XMN8) - 0.3}] $t_hold

# ------------------------------------------------------------------
# Write
# ------------------------------------------------------------------
write_cell fskd_comp
