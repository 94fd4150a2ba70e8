# ------------------------------------------------------------------
# fskd_schmitt.tcl  Magic layout of the Schmitt trigger
# ------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/fskd_schmitt.tcl

# ------------------------------------------------------------------
# Device sizes (um), as in the schematic
# ------------------------------------------------------------------
set stack_nw    0.5
set stack_pw    1.0
set stack_l     0.25
set inv_nw      1.0
set inv_pw      2.0
set inv_l       0.13

source [file join [file dirname [info script]] draw.tcl]
start_cell fskd_schmitt

# ------------------------------------------------------------------
# Device cells from the kit's generators
# ------------------------------------------------------------------
# Every device is drawn with Metal1 alone on its strips and gate, because
# at these widths the generator's Metal2 pads crowd each other (failure
# note 7.4). Vias are placed by hand where a net leaves on Metal2.
set plain {nf 1 m 1 viasrc 0 viadrn 0 viagate 0}
set cell_stack_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w $stack_nw l $stack_l {*}$plain topc 1 botc 0]
set cell_stack_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w $stack_pw l $stack_l {*}$plain topc 0 botc 1]
set cell_inv_n   [magic::gencell_makecell sg13g2::sg13_lv_nmos w $inv_nw l $inv_l {*}$plain topc 1 botc 0]
set cell_inv_p   [magic::gencell_makecell sg13g2::sg13_lv_pmos w $inv_pw l $inv_l {*}$plain topc 0 botc 1]
load fskd_schmitt

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# Four columns, each an NMOS below with its gate contact on top and a PMOS
# above with its gate contact below, so that both gates of a column meet
# in the channel on one Metal1 line. Columns from the left: XMN3/XMP3 and
# XMN4/XMP4 take sch, XMN1/XMP1 and XMN2/XMP2 take in.
#
#   column   NMOS strips      PMOS strips
#   XM?3     vdd   | nlow     vss   | phigh
#   XM?1     nlow  | vss      phigh | vdd
#   XM?2     nlow  | sch      phigh | sch
#   XM?4     vss   | out      vdd   | out
set pitch       1.6
set n_top       0.0         ;# Activ top of the NMOS row
set p_bottom    1.6         ;# Activ bottom of the PMOS row
set gate_mid    0.8         ;# in and sch across the channel
set n_tie       -2.0
set p_tie       4.7
set nlow_y      -0.75
set phigh_y     2.95
set n_via_y     -0.25       ;# vias inside the NMOS strips
set p_via_y     2.1         ;# and inside the PMOS strips
set vdd_lane    -0.95       ;# Metal2, XMN3's drain up to vdd
set vss_lane    -1.5        ;# Metal1, XMP3's drain down to vss
set out_lane    5.6

foreach name {3 1 2 4} i {0 1 2 3} { set x($name) [expr {$i * $pitch}] }
set left  [expr {$vss_lane - 0.4}]
set right [expr {$out_lane + 0.5}]

# ------------------------------------------------------------------
# Local drawing procedures
# ------------------------------------------------------------------
# Source or drain strip centre from a device centre
proc strip {x l side} {
    return [expr {$x + $side * ($l / 2.0 + 0.19)}]
}

# NMOS with its Activ top on y_top, PMOS with its Activ bottom on y_bottom
proc place_n {cell name x_centre y_top w} {
    place $cell $x_centre [expr {$y_top - $w / 2.0 + 0.095}] $name
}

proc place_p {cell name x_centre y_bottom w} {
    place $cell $x_centre [expr {$y_bottom + $w / 2.0 - 0.095}] $name
}

# Via1 on a 0.26 um Metal1 line
proc strip_via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
}

proc tie_strip {kind y x1 x2} {
    if {$kind eq "n"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    rect $diff [expr {$x1 - 0.2}] [expr {$y - 0.5}] [expr {$x2 + 0.2}] [expr {$y + 0.5}]
    rect $cont $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    hwire m1 $y $x1 $x2 0.8
}

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------
foreach name {3 1 2} {
    place_n $cell_stack_n XMN$name $x($name) $n_top $stack_nw
    place_p $cell_stack_p XMP$name $x($name) $p_bottom $stack_pw
}
place_n $cell_inv_n XMN4 $x(4) $n_top $inv_nw
place_p $cell_inv_p XMP4 $x(4) $p_bottom $inv_pw

set n_stack_bottom [expr {$n_top - $stack_nw + 0.07}]
set p_stack_top    [expr {$p_bottom + $stack_pw - 0.07}]
set n_inv_bottom   [expr {$n_top - $inv_nw + 0.07}]
set p_inv_top      [expr {$p_bottom + $inv_pw - 0.07}]

# ------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------
set n_gate [expr {$n_top + 0.14}]
set p_gate [expr {$p_bottom - 0.14}]
foreach name {3 1 2 4} {
    vwire m1 $x($name) [expr {$n_gate + 0.13}] [expr {$p_gate - 0.13}] 0.26
}
hwire m1 $gate_mid $x(1) $x(2) 0.3

# sch from the XM?2 drains to the gates of XM?3 and XM?4
set sch_x [strip $x(2) $stack_l 1]
strip_via $sch_x $n_via_y
strip_via $sch_x $p_via_y
vwire m2 $sch_x $n_via_y $p_via_y 0.26
hwire m2 $gate_mid $x(3) $x(4) 0.3
strip_via $x(3) $gate_mid
strip_via $x(4) $gate_mid

# ------------------------------------------------------------------
# Stack nodes nlow and phigh
# ------------------------------------------------------------------
# Each runs on Metal2 beyond its row, across the vss or vdd strip of XM?1.
set stack_strips [list [strip $x(3) $stack_l 1] [strip $x(1) $stack_l -1] [strip $x(2) $stack_l -1]]
foreach xs $stack_strips {
    vwire m1 $xs $n_stack_bottom $nlow_y 0.26
    strip_via $xs $nlow_y
    vwire m1 $xs $p_stack_top $phigh_y 0.26
    strip_via $xs $phigh_y
}
hwire m2 $nlow_y  [lindex $stack_strips 0] [lindex $stack_strips end] 0.3
hwire m2 $phigh_y [lindex $stack_strips 0] [lindex $stack_strips end] 0.3

# ------------------------------------------------------------------
# Rails and the supply strips
# ------------------------------------------------------------------
tie_strip p $n_tie $left $right
tie_strip n $p_tie [expr {$vdd_lane - 0.3}] $right
rect nwell [expr {$vdd_lane - 0.9}] [expr {$p_bottom - 0.31}] [expr {$right + 0.6}] [expr {$p_tie + 0.9}]

vwire m1 [strip $x(1) $stack_l 1] $n_stack_bottom $n_tie 0.26
vwire m1 [strip $x(4) $inv_l -1]  $n_inv_bottom   $n_tie 0.26
vwire m1 [strip $x(1) $stack_l 1] $p_stack_top    $p_tie 0.26
vwire m1 [strip $x(4) $inv_l -1]  $p_inv_top      $p_tie 0.26

# XMN3's drain on vdd, up the left edge on Metal2
set xmn3_drain [strip $x(3) $stack_l -1]
strip_via $xmn3_drain $n_via_y
hwire m2 $n_via_y $vdd_lane $xmn3_drain 0.3
vwire m2 $vdd_lane $n_via_y $p_tie 0.3
strip_via $vdd_lane $p_tie

# XMP3's drain on vss, down the left edge on Metal1
set xmp3_drain [strip $x(3) $stack_l -1]
hwire m1 $p_via_y $vss_lane $xmp3_drain 0.3
vwire m1 $vss_lane $p_via_y $n_tie 0.3

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------
set out_strip [strip $x(4) $inv_l 1]
hwire m1 [expr {$n_top - $inv_nw / 2.0}] $out_strip $out_lane 0.3
hwire m1 [expr {$p_bottom + $inv_pw / 2.0}] $out_strip $out_lane 0.3
vwire m1 $out_lane [expr {$n_top - $inv_nw / 2.0}] [expr {$p_bottom + $inv_pw / 2.0}] 0.4

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------
pin vss m1 $x(2) $n_tie
pin vdd m1 $x(2) $p_tie
pin in  m1 [expr {($x(1) + $x(2)) / 2.0}] $gate_mid
pin out m1 $out_lane $gate_mid

# ------------------------------------------------------------------
# Write
# ------------------------------------------------------------------
write_cell fskd_schmitt
