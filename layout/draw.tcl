# ------------------------------------------------------------------
# draw.tcl  drawing primitives shared by the block scripts
# ------------------------------------------------------------------
# Every coordinate is in um.

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.5}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.5}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via stack between two metals (1 to 7), with pads large enough for the area rules.
proc stack {x y from to} {
    set metals {{} m1 m2 m3 m4 m5 m6 m7}
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            5       { square m5 $x $y 1.0;  square m6 $x $y 2.0;  square via5 $x $y 0.9 }
            6       { square m6 $x $y 2.0;  square m7 $x $y 2.2;  square via6 $x $y 2.0 }
            default {
                square [lindex $metals $level] $x $y 0.5
                square [lindex $metals [expr {$level + 1}]] $x $y 0.5
                square via$level $x $y 0.3
            }
        }
    }
}

proc place {cell x y {name {}}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    if {$name ne {}} { identify $name }
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Start a new top cell at the origin
proc start_cell {cell} {
    drc off
    snap internal
    load $cell -silent
    box values 0 0 0 0
}

# Write the top cell and leave Magic
proc write_cell {cell} {
    select top cell
    puts "$cell bbox (um): [box values]"
    file mkdir build/gds
    gds write build/gds/$cell.gds
    quit -noprompt
}
