# ------------------------------------------------------------------
# fskd_delay.tcl  Magic layout of the delay element
# ------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/fskd_delay.tcl

# ------------------------------------------------------------------
# Device sizes (um), as in the schematic
# ------------------------------------------------------------------
set unit_w      12.06       ;# C1 and C2 unit, w = l
set xcc_w       20.0
set xcg_w       30.0
set mirror_w    40.0
set mirror_l    4.0
set cascode_w   6.0
set cascode_l   0.5
set switch_w    2.0
set switch_l    0.13
set xrc_w       0.5
set xrc_l       80.0
set xrf_w       0.5
set xrf_l       100.0

source [file join [file dirname [info script]] draw.tcl]
start_cell fskd_delay

# Via2 on a switch's narrow drain strip, where a full pad would crowd the source
# Metal2 over a switch's unused bottom gate contact, for the area rule
proc gate_patch {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 1.9}] [expr {$x + 0.15}] [expr {$y - 1.075}]
}

proc drain_via {x y to} {
    square via2 $x $y 0.3
    square m3 $x $y 0.5
    if {$to == 4} { square via3 $x $y 0.3 }
}

# ------------------------------------------------------------------
# Device cells from the kit's generators
# ------------------------------------------------------------------
set half_mirror  [expr {$mirror_w / 2.0}]
set half_cascode [expr {$cascode_w / 2.0}]

set cell_mirror  [magic::gencell_makecell sg13g2::sg13_lv_pmos w $half_mirror l $mirror_l nf 1 m 1 topc 1 botc 0]
set cell_cascode [magic::gencell_makecell sg13g2::sg13_lv_pmos w $half_cascode l $cascode_l nf 1 m 1 topc 0 botc 1]
set cell_switch  [magic::gencell_makecell sg13g2::sg13_lv_nmos w $switch_w l $switch_l nf 1 m 1 guard 1]
set cell_unit    [magic::gencell_makecell sg13g2::cap_cmim w $unit_w l $unit_w]
set cell_xcc     [magic::gencell_makecell sg13g2::cap_cmim w $xcc_w l $xcc_w]
set cell_xcg     [magic::gencell_makecell sg13g2::cap_cmim w $xcg_w l $xcg_w]
set cell_xrc     [magic::gencell_makecell sg13g2::rppd w $xrc_w l $xrc_l bar 0]
set cell_xrf     [magic::gencell_makecell sg13g2::rhigh w $xrf_w l $xrf_l bar 0 n_guard 1]
load fskd_delay

# ------------------------------------------------------------------
# C1 and C2 array inside a ring of dummy units
# ------------------------------------------------------------------
# Core rows in ABBA order. A = C1, top plate on ramp and bottom plate on vss.
# B = C2, top plate on bot and bottom plate on ramp. Top plates are TopMetal1,
# bottom plates Metal5.
# The plates stand 4 um apart instead of 0.6 um, because at the minimum space
# the C2 bottom plates couple strongly to the C1 bottom plates and dummies on
# vss. A wider gap gains nothing, as the fringe to the substrate takes over.
set plate      [expr {$unit_w / 2.0 + 0.6}]
set top        [expr {$unit_w / 2.0 - 0.2}]
set gap        4.0
set ring_gap   4.0
set pitch      [expr {2.0 * $plate + $gap}]
set ring_pitch [expr {2.0 * $plate + $ring_gap}]
set order      {{} {B A A B B} {A B B A A} {}}

proc unit_x {col} {
    global pitch ring_pitch
    if {$col == 0} { return 0.0 }
    set x [expr {$ring_pitch + ($col - 1) * $pitch}]
    if {$col == 6} { set x [expr {$x - $pitch + $ring_pitch}] }
    return $x
}

proc unit_y {row} {
    global pitch ring_pitch
    if {$row == 0} { return 0.0 }
    set y [expr {$ring_pitch + ($row - 1) * $pitch}]
    if {$row == 3} { set y [expr {$y - $pitch + $ring_pitch}] }
    return $y
}

for {set row 0} {$row < 4} {incr row} {
    for {set col 0} {$col < 7} {incr col} {
        set kind D
        if {$row >= 1 && $row <= 2 && $col >= 1 && $col <= 5} {
            set kind [lindex $order $row [expr {$col - 1}]]
        }
        set unit($row,$col) $kind
        place $cell_unit [unit_x $col] [unit_y $row] XC$kind${row}_$col
    }
}
set array_right [expr {[unit_x 6] + $plate}]
set array_top   [expr {[unit_y 3] + $plate}]

proc net_of {kind plate_side} {
    if {$plate_side eq "top"} { return [dict get {A ramp B bot D vss} $kind] }
    return [dict get {A vss B ramp D vss} $kind]
}

# Bridges between neighbours on one net: TopMetal1 for the top plates, Metal5 for the bottom plates
# Each C1 bottom plate reaches vss through one narrow bridge to a dummy, so
# that little vss metal lies under the C1 top plates' fringe and no vss bridge
# under a ramp one. The dummy ring stays open where ramp leaves the array.
set open_pairs {3,2-3,3  2,1-3,1  2,5-2,6}
for {set row 0} {$row < 4} {incr row} {
    for {set col 0} {$col < 7} {incr col} {
        foreach {drow dcol} {0 1 1 0} {
            set row2 [expr {$row + $drow}]
            set col2 [expr {$col + $dcol}]
            if {$row2 > 3 || $col2 > 6} continue
            if {"$row,$col-$row2,$col2" in $open_pairs} continue
            set kind  $unit($row,$col)
            set kind2 $unit($row2,$col2)
            set x  [unit_x $col]
            set y  [unit_y $row]
            set x2 [unit_x $col2]
            set y2 [unit_y $row2]
            if {[net_of $kind top] eq [net_of $kind2 top]} {
                if {$drow} { vwire m6 $x $y $y2 3.0 } else { hwire m6 $y $x $x2 3.0 }
            }
            if {[net_of $kind bottom] eq [net_of $kind2 bottom] && "$kind$kind2" ne "AA"} {
                set width [expr {"A" in [list $kind $kind2] ? 1.0 : 4.0}]
                if {$drow} { vwire m5 $x $y $y2 $width } else { hwire m5 $y $x $x2 $width }
            }
        }
    }
}

# C1 top plate to a neighbouring C2 bottom plate, with the TopVia1 as far from
# the C1 bottom plate as the TopMetal1 space to the C2 top plate allows
proc ramp_join {row col row2 col2} {
    global plate top gap
    set dx  [expr {$col2 - $col}]
    set dy  [expr {$row2 - $row}]
    set x   [unit_x $col]
    set y   [unit_y $row]
    set via [expr {$plate + $gap - 1.84}]
    set far [expr {$plate + $gap + 0.5}]
    set vx  [expr {$x + $dx * $via}]
    set vy  [expr {$y + $dy * $via}]
    if {$dx} {
        hwire m6 $vy [expr {$x + $dx * ($top - 1.0)}] $vx 2.0
        hwire m5 $vy $vx [expr {$x + $dx * $far}] 1.0
    } else {
        vwire m6 $vx [expr {$y + $dy * ($top - 1.0)}] $vy 2.0
        vwire m5 $vx $vy [expr {$y + $dy * $far}] 1.0
    }
    stack $vx $vy 5 6
}

foreach {row col row2 col2} {1 2 1 1  1 3 1 4  2 1 2 2  2 4 2 3  1 2 2 2} {
    ramp_join $row $col $row2 $col2
}

# Two diagonal C2 top plates joined on TopMetal1 through the gaps between them
proc bot_link {row col row2 col2} {
    global top
    set x  [unit_x $col]
    set y  [unit_y $row]
    set x2 [unit_x $col2]
    set y2 [unit_y $row2]
    set sx [expr {$x2 > $x ? 1 : -1}]
    set sy [expr {$y2 > $y ? 1 : -1}]
    set mid [expr {($y + $y2) / 2.0}]
    set x_start [expr {$x + $sx * ($top - 0.82)}]
    set x_end   [expr {$x2 - $sx * ($top - 0.82)}]
    vwire m6 $x_start [expr {$y + $sy * ($top - 0.5)}] $mid 1.64
    hwire m6 $mid $x_start $x_end 1.64
    vwire m6 $x_end $mid [expr {$y2 - $sy * ($top - 0.5)}] 1.64
}

bot_link 1 1 2 2
bot_link 2 3 1 4

# ------------------------------------------------------------------
# Range switch XMS beside the C2 array
# ------------------------------------------------------------------
# XMS lies under the ring gap right of the last C2 unit, so that bot drops
# straight onto its drain and no bot strap passes under a dummy. range_5m
# and vss leave under the dummies instead, where their load does not matter.
set bot_y   [unit_y 1]
set drain_x [expr {[unit_x 5] + $plate + $ring_gap / 2.0}]
set xms_x   [expr {$drain_x + 0.255}]
place $cell_switch $xms_x $bot_y XMS
gate_patch $xms_x $bot_y
drain_via $drain_x $bot_y 3
stack $drain_x $bot_y 3 6
hwire m6 $bot_y [expr {[unit_x 5] + $top - 0.5}] $drain_x 2.0
rect m1 [expr {$xms_x + 0.3}] [expr {$bot_y - 0.4}] [expr {$xms_x + 0.8}] [expr {$bot_y + 0.4}]
vwire m2 $xms_x [expr {$bot_y + 1.3}] [expr {$bot_y + 3.0}] 0.3
hwire m2 [expr {$bot_y + 3.0}] $xms_x [expr {$array_right + 1.0}] 0.3
pin range_5m m2 [expr {$array_right + 1.0}] [expr {$bot_y + 3.0}]

# vss from the dummies' bridge below XMS to its guard ring, and a Metal3 tap right of the array
stack $xms_x 0 1 5
vwire m1 $xms_x 0 [expr {$bot_y - 1.75}] 0.4
set vss_x [expr {$array_right + 1.5}]
set vss_y [expr {$plate - 1.5}]
hwire m5 $vss_y [expr {$array_right - 1.0}] $vss_x 1.0
stack $vss_x $vss_y 3 5

# ------------------------------------------------------------------
# Mirror rows
# ------------------------------------------------------------------
# Mirror row D A B C C B A D (XM1, XM2, XM3), cascodes in the same order
# beneath it, each leg split in two halves. Each cascode source lies
# under its mirror drain so that one Metal2 strip joins them, and a
# channel track joins the two halves of a leg.
set legs    {D A B C C B A D}
set row_x   20.0
set column  6.0
set casc_y  [expr {$array_top + 10.0}]
set track   [expr {$casc_y + $half_cascode / 2.0 + 0.065 + 0.75}]
set tracks  [dict create]
foreach net {ibias ramp gate src3 src2 src1 vdd} {
    if {$net eq "ramp"} { set track [expr {$track + 1.0}] }
    dict set tracks $net $track
    set track [expr {$track + ($net eq "ramp" ? 2.0 : 1.0)}]
}
set mirr_y  [expr {[dict get $tracks vdd] + 0.6 + $half_mirror / 2.0 + 0.065}]
set mirr_top [expr {$mirr_y + $half_mirror / 2.0}]
set gatef_y [expr {$mirr_top + 2.5}]
set tie_top [expr {$gatef_y + 1.5}]
set iref_y  [expr {$casc_y - $half_cascode / 2.0 - 1.5}]
set tie_bot [expr {$iref_y - 1.5}]
set left    [expr {$row_x - 4.6}]
set right   [expr {$row_x + 7 * $column + 3.2}]
set sd_m    [expr {$mirror_l / 2.0 + 0.19}]
set sd_c    [expr {$cascode_l / 2.0 + 0.19}]
set mirr_sd_bot [expr {$mirr_y - 0.095 - $half_mirror / 2.0 + 0.03}]
set casc_sd_top [expr {$casc_y + 0.095 + $half_cascode / 2.0 - 0.03}]
set well_top    [expr {$tie_top + 0.9}]

rect nwell [expr {$left - 0.9}] [expr {$tie_bot - 0.9}] [expr {$right + 0.9}] $well_top
foreach y [list $tie_bot $tie_top] {
    rect nsd [expr {$left - 0.4}] [expr {$y - 0.5}] [expr {$right + 0.4}] [expr {$y + 0.5}]
    rect nsc [expr {$left - 0.2}] [expr {$y - 0.15}] [expr {$right + 0.2}] [expr {$y + 0.15}]
    hwire m1 $y [expr {$left - 0.2}] [expr {$right + 0.2}] 0.8
}

set names {D 1 2 3 3 2 1 D}
set halves {D a a a b b b D}
for {set i 0} {$i < 8} {incr i} {
    set leg [lindex $legs $i]
    set xm  [expr {$row_x + $i * $column}]
    set xc  [expr {$xm - $sd_m - $sd_c}]
    set tag [lindex $names $i][lindex $halves $i]
    if {$leg eq "D"} {
        place $cell_mirror  $xm $mirr_y XMDUM$i
        place $cell_cascode $xc $casc_y XMCDUM$i
    } else {
        place $cell_mirror  $xm $mirr_y XM$tag
        place $cell_cascode $xc $casc_y XMC$tag
    }

    # mirror source to vdd, drain down to the cascode source
    vwire m2 [expr {$xm + $sd_m}] $mirr_sd_bot [dict get $tracks vdd] 0.2
    square via2 [expr {$xm + $sd_m}] [dict get $tracks vdd] 0.3
    vwire m2 [expr {$xm - $sd_m}] $mirr_sd_bot $casc_sd_top 0.2
    if {$leg ne "D"} {
        square via2 [expr {$xm - $sd_m}] [dict get $tracks src[lindex $names $i]] 0.3
    }

    set drain_net [dict get {D vdd A gate B ramp C ibias} $leg]
    if {$leg eq "B"} { set ramp_end [expr {$xc - $sd_c + 0.5}] }
    vwire m2 [expr {$xc - $sd_c}] $casc_sd_top [dict get $tracks $drain_net] 0.2
    square via2 [expr {$xc - $sd_c}] [dict get $tracks $drain_net] 0.3
    if {$leg eq "D"} {
        square via2 [expr {$xm - $sd_m}] [dict get $tracks vdd] 0.3
        vwire m1 $xm $mirr_top $tie_top 0.6
        vwire m1 $xc [expr {$casc_y - $half_cascode / 2.0 - 0.3}] $tie_bot 0.4
        vwire m2 $xc [expr {$casc_y - $half_cascode / 2.0 - 0.2}] [expr {$casc_y - $half_cascode / 2.0 - 0.8}] 0.3
        continue
    }

    # XM1 gates drop across the device to the gate track, so that no gate
    # bus runs beside the gatef bus. XM2 and XM3 gates rise to gatef.
    if {$leg eq "A"} {
        vwire m2 $xm [dict get $tracks gate] $mirr_top 0.3
        square via2 $xm [dict get $tracks gate] 0.3
    } else {
        vwire m2 $xm $mirr_top $gatef_y 0.3
        square via2 $xm $gatef_y 0.3
    }
    vwire m2 $xc [expr {$casc_y - $half_cascode / 2.0 - 0.2}] $iref_y 0.3
    square via2 $xc $iref_y 0.3
}

# channel tracks and the iref bus
set track_left  [expr {$row_x - 4.0}]
set track_right [expr {$right - 0.4}]
# The ramp track stops at the last ramp leg and keeps a wider space to its
# neighbours, because their coupling adds to the ramp capacitance.
dict for {net y} $tracks {
    if {$net in {ramp gate}} continue
    hwire m3 $y $track_left $track_right
}
hwire m3 [dict get $tracks ramp] $track_left $ramp_end

# vdd strap at the row's left end
vwire m2 $left $tie_bot $tie_top 0.5
foreach y [list $tie_bot $tie_top] { square via1 $left $y 0.3 }
square via2 $left [dict get $tracks vdd] 0.3
hwire m3 [dict get $tracks vdd] $left $track_left

# ------------------------------------------------------------------
# Ramp: TopMetal2 up from the core between columns 2 and 3
# ------------------------------------------------------------------
set ramp_x [expr {([unit_x 2] + [unit_x 3]) / 2.0}]
set ramp_y [dict get $tracks ramp]
set exit_y [expr {([unit_y 2] + [unit_y 3]) / 2.0}]
vwire m5 $ramp_x [unit_y 2] $exit_y 1.0
stack $ramp_x $exit_y 5 7
vwire m7 $ramp_x $exit_y $ramp_y 2.2
stack $ramp_x $ramp_y 3 7

# ------------------------------------------------------------------
# Reset switch XMR left of the cascode row
# ------------------------------------------------------------------
set xmr_x [expr {$left - 4.0}]
place $cell_switch $xmr_x $ramp_y XMR
gate_patch $xmr_x $ramp_y
hwire m3 $ramp_y [expr {$xmr_x - 0.255}] $track_left
drain_via [expr {$xmr_x - 0.255}] $ramp_y 3
rect m1 [expr {$xmr_x + 0.3}] [expr {$ramp_y - 0.4}] [expr {$xmr_x + 0.8}] [expr {$ramp_y + 0.4}]
vwire m2 $xmr_x [expr {$ramp_y + 1.3}] [expr {$ramp_y + 3.0}] 0.3
pin rst m2 $xmr_x [expr {$ramp_y + 3.0}]

# vss: dummy tops and bottoms joined at the array's top left corner, then to XMR's ring
set corner_y [expr {$array_top + 3.0}]
vwire m5 0 [expr {$array_top - 1.0}] $corner_y 2.0
vwire m6 0 [expr {[unit_y 3] + $top - 1.0}] $corner_y 2.0
stack 0 $corner_y 1 6
vwire m1 0 $corner_y $ramp_y 0.6
hwire m1 $ramp_y 0 [expr {$xmr_x - 1.1}] 0.6
pin vss m1 0 [expr {$corner_y + 2.0}]

# ------------------------------------------------------------------
# Gate filter: XCG beside the mirror row, XRF above it
# ------------------------------------------------------------------
# Every gatef and gate wire lies over NWell on vdd (the row's, an extension
# under XCG and XRF's own, all joined), so that its parasitic goes to vdd
# and not to the substrate.
set xcg_plate [expr {$xcg_w / 2.0 + 0.6}]
set xcg_x     [expr {$right + 0.9 + 2.0 + $xcg_plate}]
set xcg_y     [expr {$tie_top + 0.5 - $xcg_plate}]
set xcg_right [expr {$xcg_x + $xcg_plate}]
place $cell_xcg $xcg_x $xcg_y XCG

set gatef_x [expr {$xcg_right + 2.0}]
set xrf_end [expr {$xrf_l / 2.0 + 0.24}]
set xrf_x   [expr {$gatef_x - $xrf_end}]
set xrf_y   [expr {$well_top + 1.575 - 0.3}]
box values 0 0 0 0
getcell $cell_xrf 90 child 0 0 parent ${xrf_x}um ${xrf_y}um
identify XRF

# NWell on vdd under XCG, the filter's wiring and XRF's left end
set xrf_left [expr {$xrf_x - $xrf_end}]
set well_right [expr {$array_right + 1.0}]
set well_cap   [expr {$xrf_y + 1.575 + 2.0}]
rect nwell [expr {$right + 0.9}] [expr {$tie_bot - 0.9}] $well_right $well_top
rect nwell [expr {$xrf_left - 3.0}] [expr {$gatef_y - 4.0}] $well_right $well_cap

# gatef: bus over the mirror row, under XCG to its tab, up to XRF's right end
set gatef_left [expr {$row_x + 2 * $column}]
hwire m3 $gatef_y $gatef_left $gatef_x
hwire m6 $gatef_y [expr {$xcg_x + $xcg_w / 2.0 - 2.0}] $gatef_x 2.0
stack $gatef_x $gatef_y 3 6
square via2 $gatef_x $xrf_y 0.3
square m2 $gatef_x $xrf_y 0.5
vwire m3 $gatef_x $gatef_y $xrf_y

# gate: XRF's left end to the XM1 gate at the row's left end
set xm1_x    [expr {$row_x + $column}]
square via2 $xrf_left $xrf_y 0.3
square m2 $xrf_left $xrf_y 0.5
vwire m3 $xrf_left $gatef_y $xrf_y
hwire m3 $gatef_y $xrf_left $xm1_x
vwire m2 $xm1_x $mirr_top $gatef_y 0.3
square via2 $xm1_x $gatef_y 0.3

# XRF's guard ring to the row's top tie
set ring_low [expr {$xrf_y - 1.115}]
foreach x [list $row_x [expr {$row_x + 7 * $column}]] {
    rect m1 [expr {$x - 0.3}] $tie_top [expr {$x + 0.3}] $ring_low
}

# vdd: top tie strip to XCG's bottom plate
set xcg_tap [expr {$xcg_x - $xcg_plate + 1.5}]
hwire m2 $tie_top $left $xcg_tap 0.8
for {set x [expr {$left + 3.0}]} {$x < $right} {set x [expr {$x + 6.0}]} {
    square via1 $x $tie_top 0.3
}
stack $xcg_tap $tie_top 2 5
pin vdd m2 $left [expr {$tie_top + 0.2}]

# ------------------------------------------------------------------
# XRC and XCC right of the array
# ------------------------------------------------------------------
set gate_track [dict get $tracks gate]
set xrc_x  [expr {$array_right + 3.0}]
set xrc_y  [expr {$gate_track - $xrc_l / 2.0 - 0.24}]
place $cell_xrc $xrc_x $xrc_y XRC

# gate: channel track under XCG to XRC's top end
hwire m3 $gate_track $track_left $xrc_x
square via2 $xrc_x $gate_track 0.3
square m2 $xrc_x $gate_track 0.5

# iref: XRC's bottom end, XCC's top plate and the cascode gates
set iref_x     [expr {$xrc_x + 3.0}]
set xcc_plate  [expr {$xcc_w / 2.0 + 0.6}]
set xcc_x      [expr {$iref_x + 2.0 + $xcc_plate}]
set xcc_y      [expr {$iref_y - 20.0 - $xcc_plate}]
place $cell_xcc $xcc_x $xcc_y XCC
set xrc_bottom [expr {$xrc_y - $xrc_l / 2.0 - 0.24}]
hwire m2 $xrc_bottom $xrc_x $iref_x 0.36
stack $iref_x $xrc_bottom 2 4
vwire m4 $iref_x $xrc_bottom $iref_y
hwire m6 $xcc_y [expr {$xcc_x - $xcc_w / 2.0 + 2.0}] $iref_x 2.0
stack $iref_x $xcc_y 4 6
hwire m3 $iref_y $track_left $iref_x
stack $iref_x $iref_y 3 4
pin iref m4 $iref_x [expr {$iref_y - 3.0}]

# vdd: XCG's bottom plate across to XCC's
set vdd_y [expr {$xcg_y - $xcg_plate + 4.0}]
hwire m5 $vdd_y [expr {$xcg_right - 1.0}] $xcc_x 2.0
vwire m5 $xcc_x $vdd_y [expr {$xcc_y + $xcc_plate - 1.0}] 2.0

# vss to XRC's substrate ring
set ring_side [expr {$xrc_x - 0.81}]
hwire m3 $vss_y $vss_x $ring_side
stack $ring_side $vss_y 1 3

# labels of the remaining ports
pin ramp  m3 [expr {$track_left + 0.5}] $ramp_y
pin ibias m3 [expr {$track_left + 0.5}] [dict get $tracks ibias]

# ------------------------------------------------------------------
# Write
# ------------------------------------------------------------------
write_cell fskd_delay
