# Drawing procedures shared by the block scripts of the core and the bias block. Lengths are in um and
# land on Magic's internal grid of 5 nm; draw_cell sets internal units while a block is drawn.

proc draw_i {um} {
    return [expr {int(round($um * 200.0))}]
}

# Box on two corners given in either order
proc draw_box {x1 y1 x2 y2} {
    box values [draw_i [expr {min($x1, $x2)}]] [draw_i [expr {min($y1, $y2)}]] \
        [draw_i [expr {max($x1, $x2)}]] [draw_i [expr {max($y1, $y2)}]]
}

proc draw_rect {layer x1 y1 x2 y2} {
    draw_box $x1 $y1 $x2 $y2
    paint $layer
}

# A path of horizontal and vertical segments through the given points, each segment running half a
# width past its ends so that the corners are filled
proc draw_wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        draw_rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc draw_hwire {layer y x0 x1 {width 0.23}} {
    set half [expr {$width / 2.0}]
    draw_rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc draw_vwire {layer x y0 y1 {width 0.23}} {
    set half [expr {$width / 2.0}]
    draw_rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Via of the given level (1 to 3) centred on (x, y), with the kit's enclosures
proc draw_via {level x y} {
    set half [expr {[dict get {1 0.26 2 0.28 3 0.32} $level] / 2.0}]
    draw_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${level}_draw
}

# Contact cut with square pads of the layers below and above it, centred on (x, y)
proc draw_contact {type x y} {
    set sizes {mcon {0.17 locali 0.17 metal1 0.29} via1 {0.26 metal1 0.32 metal2 0.32}
               via2 {0.28 metal2 0.37 metal3 0.33} via3 {0.32 metal3 0.38 metal4 0.45}}
    lassign [dict get $sizes $type] cut lower lower_size upper upper_size
    foreach {layer size} [list $lower $lower_size $upper $upper_size $type $cut] {
        set half [expr {$size / 2.0}]
        draw_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Port: a painted rectangle with its label
proc draw_pin {name index layer x1 y1 x2 y2} {
    draw_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Device from the kit generator with the centre of its outline moved to (x, y)
proc draw_centred {instance type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $instance {*}$args
    set outline [instance list abutment $instance]
    set dx [expr {[draw_i $x] - ([lindex $outline 0] + [lindex $outline 2]) / 2}]
    set dy [expr {[draw_i $y] - ([lindex $outline 1] + [lindex $outline 3]) / 2}]
    select cell $instance
    set bounds [box values]
    move to [expr {[lindex $bounds 0] + $dx}] [expr {[lindex $bounds 1] + $dy}]
    select clear
}

# Square MIM capacitor of side size, turned by the given angle, the lower-left corner of its outline at (x, y)
proc draw_mim {instance size turn x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w $size l $size
    select cell $instance
    rotate $turn
    set outline [instance list abutment $instance]
    set dx [expr {[draw_i $x] - [lindex $outline 0]}]
    set dy [expr {[draw_i $y] - [lindex $outline 1]}]
    set bounds [box values]
    move to [expr {[lindex $bounds 0] + $dx}] [expr {[lindex $bounds 1] + $dy}]
    select clear
}

# Draws a cell anew by running body in internal units, writes it (with its children, the generated
# devices, unless told not to), and leaves the caller's units and snap as it found them
proc draw_cell {name body {with_children 1}} {
    set saved_units [lindex [units] 0]
    set saved_snap [snap]
    if {[cellname list exists $name] ne "0"} {cellname delete $name}
    cellname create $name
    load $name
    units internal
    snap internal
    uplevel #0 $body
    if {$with_children} {
        writeall force $name {*}[cellname list children $name]
    } else {
        writeall force $name
    }
    snap $saved_snap
    units $saved_units
}
