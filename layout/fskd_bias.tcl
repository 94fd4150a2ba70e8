# ------------------------------------------------------------------
# fskd_bias.tcl  Magic layout of the bias references
# ------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/fskd_bias.tcl

# ------------------------------------------------------------------
# Device sizes (um), as in the schematic
# ------------------------------------------------------------------
set nmos_w     2.0
set nmos_l     2.0
set cascode_l  1.0
set pmos_w     4.0
set diode_w    3.8
set pmos_l     2.0
set cap_w      12.0
set xrf_w      0.5
set xrf_l      5.0

source [file join [file dirname [info script]] draw.tcl]
start_cell fskd_bias

# ------------------------------------------------------------------
# Device cells from the kit's generators
# ------------------------------------------------------------------
set cell_nmos    [magic::gencell_makecell sg13g2::sg13_lv_nmos w $nmos_w l $nmos_l nf 1 m 1]
set cell_cascode [magic::gencell_makecell sg13g2::sg13_lv_nmos w $nmos_w l $cascode_l nf 1 m 1]
set cell_pmos    [magic::gencell_makecell sg13g2::sg13_lv_pmos w $pmos_w l $pmos_l nf 1 m 1 guard 1]
set cell_diode   [magic::gencell_makecell sg13g2::sg13_lv_pmos w $diode_w l $pmos_l nf 1 m 1 guard 1]
set cell_cap     [magic::gencell_makecell sg13g2::cap_cmim w $cap_w l $cap_w]
set cell_xrf     [magic::gencell_makecell sg13g2::rppd w $xrf_w l $xrf_l bar 0]
load fskd_bias

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# One NMOS row on y = 0, every device with its drain on the left: the 2 um
# units D XD1 XMD XMN D, then the cascodes D XD2 XMNC XSU. XRF stands left of
# the row, XMP and XMP2 right of it, XCN above the units and XCP above the
# PMOS pair.
set pitch     4.0
set pitch_c   3.0
set sd        1.19                      ;# source and drain strips from a device centre
set sd_c      [expr {$cascode_l / 2.0 + 0.19}]
set half_nmos [expr {$nmos_w / 2.0}]
set gate_pad  [expr {$half_nmos + 0.22}]
set tie_y     -3.0
set vbn_y     2.2
set vcn_y     2.2
set gate_p_y  3.0
set stack_y   7.0
set low_y     -0.45                     ;# xd on Metal4, vbp on Metal3
set high_y    0.45                      ;# xn on Metal3

set plate     [expr {$cap_w / 2.0 + 0.6}]
set top       [expr {$cap_w / 2.0 - 0.2}]
set xcn_x     3.4
set cap_y     11.0
set xmp_x     34.0
set xmp2_x    39.0
set xcp_x     36.0
set xrf_x     [expr {$xcn_x - $plate - 1.5}]
set xrf_y     [expr {$vbn_y - $xrf_l / 2.0 - 0.28}]

# ------------------------------------------------------------------
# NMOS row and its substrate tie
# ------------------------------------------------------------------
set row_names {XMDUML XD1 XMD XMN XMDUMR}
for {set i 0} {$i < 5} {incr i} {
    set x($i) [expr {$i * $pitch}]
    place $cell_nmos $x($i) 0 [lindex $row_names $i]
}
set cascode_names {XCDUML XD2 XMNC XSU}
for {set i 0} {$i < 4} {incr i} {
    set xc($i) [expr {$x(4) + $pitch + $i * $pitch_c}]
    place $cell_cascode $xc($i) 0 [lindex $cascode_names $i]
}
set row_right [expr {$xc(3) + $sd_c + 0.71}]

set tie_left [expr {$xcn_x - $plate + 0.6}]
rect psd [expr {$tie_left - 0.2}] [expr {$tie_y - 0.5}] [expr {$row_right + 0.3}] [expr {$tie_y + 0.5}]
rect psc $tie_left [expr {$tie_y - 0.15}] [expr {$row_right + 0.1}] [expr {$tie_y + 0.15}]
hwire m1 $tie_y $tie_left [expr {$row_right + 0.1}] 0.8

# A source leaves beside its device, clear of the gate pads
proc to_tie {x_source} {
    global tie_y
    rect m1 [expr {$x_source - 0.15}] -0.93 [expr {$x_source + 0.71}] -0.1
    rect m1 [expr {$x_source + 0.31}] -0.5 [expr {$x_source + 0.71}] $tie_y
}

# Dummies on vss
proc dummy {x_centre strip} {
    global gate_pad tie_y
    rect m1 [expr {$x_centre - $strip - 0.15}] -0.5 [expr {$x_centre + $strip}] -0.1
    to_tie [expr {$x_centre + $strip}]
    vwire m1 $x_centre [expr {-$gate_pad}] $tie_y 0.4
}
dummy $x(0) $sd
dummy $x(4) $sd
dummy $xc(0) $sd_c
foreach i {1 2 3} { to_tie [expr {$x($i) + $sd}] }

# Diode connections of XD1 and XD2
proc diode {x_centre strip half} {
    rect m2 [expr {$x_centre - $strip - 0.1}] [expr {$half - 0.2}] $x_centre [expr {$half + 0.365}]
}
diode $x(1) $sd $half_nmos
diode $xc(1) $sd_c $half_nmos

# vbn strap over the gates of XMD and XMN
foreach i {2 3} {
    vwire m2 $x($i) $gate_pad $vbn_y 0.4
}
hwire m2 $vbn_y $xrf_x $x(3) 0.4

# xd on Metal4 from XD1's drain to XD2's source
set xd_left  [expr {$x(1) - $sd}]
set xd_right [expr {$xc(1) + $sd_c}]
stack $xd_left  $low_y 2 4
stack $xd_right $low_y 2 4
hwire m4 $low_y $xd_left $xd_right

# xn on Metal3 from XMN's drain to the sources of XMNC and XSU
set xn_left  [expr {$x(3) - $sd}]
set xn_right [expr {$xc(3) + $sd_c}]
foreach xs [list $xn_left [expr {$xc(2) + $sd_c}] $xn_right] {
    square via2 $xs $high_y 0.3
    square m3 $xs $high_y 0.5
}
hwire m3 $high_y $xn_left $xn_right

# ------------------------------------------------------------------
# XRF beside the row
# ------------------------------------------------------------------
# Its guard ring joins the row's tie, and its top end sits on the vbn strap.
place $cell_xrf $xrf_x $xrf_y XRF
rect m1 [expr {$xrf_x + 0.8}] [expr {$tie_y - 0.4}] $tie_left [expr {$tie_y + 0.4}]

# ibias from XMD's drain to XRF's bottom end
set ibias_y [expr {$xrf_y - $xrf_l / 2.0 - 0.28}]
set xmd_drain [expr {$x(2) - $sd}]
square via2 $xmd_drain 0 0.3
square m3 $xmd_drain 0 0.5
vwire m3 $xmd_drain 0 $ibias_y
hwire m3 $ibias_y $xrf_x $xmd_drain
square via2 $xrf_x $ibias_y 0.3
square m2 $xrf_x $ibias_y 0.5

# ------------------------------------------------------------------
# XMP and XMP2 right of the row, each in its own guarded well
# ------------------------------------------------------------------
place $cell_diode $xmp_x  0 XMP
place $cell_pmos  $xmp2_x 0 XMP2
set xmp_drain  [expr {$xmp_x - $sd}]
set xmp2_drain [expr {$xmp2_x - $sd}]
set ring_left  [expr {$xmp_x + 1.78}]
set ring_outer [expr {$xmp2_x + 1.78}]

# Diode connection of XMP and the gate of XMP2
diode $xmp_x $sd [expr {$diode_w / 2.0}]
vwire m2 $xmp_x  [expr {$diode_w / 2.0 + 0.22}] $gate_p_y 0.4
vwire m2 $xmp2_x [expr {$pmos_w / 2.0 + 0.22}] $gate_p_y 0.4
hwire m2 $gate_p_y $xmp_x $xmp2_x 0.4

# Sources to the well rings, both rings joined, vdd up to XCP
rect m1 [expr {$xmp_x + 1.04}]  -0.4 $ring_left 0.4
rect m1 [expr {$xmp2_x + 1.04}] -0.4 $ring_outer 0.4
hwire m1 0 $ring_left [expr {$xmp2_x - 1.78}]
set vdd_x [expr {$ring_outer + 0.25}]
set vdd_y [expr {$cap_y - $plate + 1.0}]
vwire m1 $vdd_x 0 $vdd_y 0.5

# vbp on Metal3 from XMNC's drain to XMP's drain, up to XCP on Metal4
set xmnc_drain [expr {$xc(2) - $sd_c}]
set vbp_x      [expr {$xcp_x - $plate - 1.5}]
foreach xs [list $xmnc_drain $xmp_drain] {
    square via2 $xs $low_y 0.3
    square m3 $xs $low_y 0.5
}
hwire m3 $low_y $xmnc_drain $xmp_drain
set xsu_drain [expr {$xc(3) - $sd_c}]
square via2 $xsu_drain $low_y 0.3
square m3 $xsu_drain $low_y 0.5

# vbn on Metal5 from the strap's end to XSU's gate
set su_y 3.2
stack $x(3) $vbn_y 2 5
hwire m5 $su_y $x(3) $xc(3)
vwire m5 $x(3) $vbn_y $su_y
stack $xc(3) $su_y 2 5
vwire m2 $xc(3) $gate_pad $su_y 0.4
stack $vbp_x $low_y 3 4
vwire m4 $vbp_x $low_y $stack_y

# vcn from the gates of XD2 and XMNC to XMP2's drain
foreach xs [list $xc(1) $xc(2)] {
    vwire m2 $xs $gate_pad $vcn_y 0.4
}
hwire m2 $vcn_y $xc(1) $xc(2) 0.4
square via2 $xc(2) $vcn_y 0.3
square m3 $xc(2) $vcn_y 0.5
hwire m3 $vcn_y $xc(2) $xmp2_drain
vwire m3 $xmp2_drain $vcn_y 1.4
square via2 $xmp2_drain 1.4 0.3

# ------------------------------------------------------------------
# Bypass caps above the devices
# ------------------------------------------------------------------
place $cell_cap $xcn_x $cap_y XCN
place $cell_cap $xcp_x $cap_y XCP

# XCN top plate to the vbn strap
set vbn_x $xrf_x
hwire m6 $stack_y [expr {$xcn_x - $top + 1.0}] $vbn_x 2.0
stack $vbn_x $stack_y 2 6
vwire m2 $vbn_x $vbn_y $stack_y 0.4

# XCN bottom plate to the tie
set vss_x [expr {$xcn_x - $plate + 1.0}]
set vss_y [expr {$cap_y - $plate + 1.0}]
stack $vss_x $vss_y 1 5
vwire m1 $vss_x $vss_y $tie_y 0.5

# XCP top plate left to vbp, bottom plate to vdd
hwire m6 $stack_y [expr {$xcp_x - $top + 1.0}] $vbp_x 2.0
stack $vbp_x $stack_y 4 6
stack $vdd_x $vdd_y 1 5

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------
pin vss   m1 [expr {($x(2) + $x(3)) / 2.0}] $tie_y
pin vdd   m1 $vdd_x [expr {$vdd_y - 1.5}]
pin vbn   m2 [expr {($x(2) + $x(3)) / 2.0}] $vbn_y
pin vbp   m3 [expr {($xmnc_drain + $xmp_drain) / 2.0}] $low_y
pin ibias m3 [expr {$xrf_x + 1.5}] $ibias_y

# ------------------------------------------------------------------
# Write
# ------------------------------------------------------------------
write_cell fskd_bias
