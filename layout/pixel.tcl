source [file join [file dirname [info script]] draw.tcl]

# PROCEDURES

# Horizontal metal2 and vertical metal1, 0.3 um wide, through the given corners; a via1 at each corner
proc px_route {args} {
    set horizontal 1
    foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
        if {$x1 eq ""} break
        if {$y0 == $y1} {
            draw_rect metal2 [expr {$x0 - 0.15}] [expr {$y0 - 0.15}] [expr {$x1 + 0.15}] [expr {$y1 + 0.15}]
        } else {
            draw_rect metal1 [expr {$x0 - 0.15}] [expr {$y0 - 0.15}] [expr {$x1 + 0.15}] [expr {$y1 + 0.15}]
        }
    }
    foreach {x y} [lrange $args 2 end-2] {
        draw_contact via1 $x $y
    }
}

# A block's outline placed with its lower-left corner at (x, y), mirrored left to right if asked
proc px_place {cell x y {mirror 0}} {
    global px_blocks
    box values 0 0 0 0
    getcell $cell
    if {$mirror} {sideways}
    set bounds [box values]
    move to [draw_i $x] [draw_i $y]
    select clear
    dict set px_blocks $cell [dict create x $x y $y mirror $mirror \
        width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] \
        height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]]
}

# Position in the core of a point given in the block's own coordinates
proc px_at {cell x y} {
    global px_blocks
    set block [dict get $px_blocks $cell]
    if {[dict get $block mirror]} {set x [expr {[dict get $block width] - $x}]}
    return [list [expr {[dict get $block x] + $x}] [expr {[dict get $block y] + $y}]]
}

# A label on a 0.4 um square of metal2 over a block's pin, or on a wire, as a port of the core or a probed net
proc px_label {name x y {index ""}} {
    draw_rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c metal2
    if {$index ne ""} {port make $index}
}

proc px_draw {} {
    global px_blocks
    set px_blocks [dict create]

    # FLOORPLAN
    # Signal flow snakes through three rows: photoreceptor and differentiator, then the threshold stage and the
    # output amplifier mirrored, then the FTC. The gaps hold the routing and keep the MIMs of different blocks
    # 1.34 um apart.
    px_place photoreceptor 0 0
    px_place differentiator 26 0
    px_place output_ota 0 27 1
    px_place threshold 31.2 27 1
    px_place ftc 0 50
    set top [expr {50 + [dict get $px_blocks ftc height]}]

    # SIGNAL CHAIN
    lassign [px_at photoreceptor 23.65 14.92] x y
    px_route $x $y [lindex [px_at differentiator 0.3 14.92] 0] $y
    px_label vpr 25.0 $y

    lassign [px_at photoreceptor 23.65 12.2] x0 y0
    lassign [px_at photoreceptor 23.55 17.22] x1 y1
    px_route $x0 $y0 24.9 $y0 24.9 $y1 $x1 $y1

    lassign [px_at differentiator 35.7 11.25] x0 y0
    lassign [px_at differentiator 35.55 17.2] x1 y1
    px_route $x0 $y0 62.7 $y0 62.7 $y1 $x1 $y1

    lassign [px_at differentiator 35.7 12.0] x0 y0
    lassign [px_at threshold 0.25 15.665] x1 y1
    px_route $x0 $y0 63.7 $y0
    draw_rect metal2 63.55 [expr {$y0 - 0.15}] 63.85 [expr {$y1 + 0.15}]
    px_route 63.7 $y1 $x1 $y1
    px_label vdif 63.7 30.0

    lassign [px_at threshold 30.55 3.2] x0 y0
    lassign [px_at ftc 0.3 2.8] x1 y1
    px_route $x0 $y0 29.0 $y0 29.0 47.4 -1.5 47.4 -1.5 $y1 $x1 $y1
    px_label pulse 20.0 47.4

    lassign [px_at threshold 30.55 2.0] x0 y0
    lassign [px_at ftc 0.3 12.25] x1 y1
    px_route $x0 $y0 28.0 $y0 28.0 48.2 -2.3 48.2 -2.3 $y1 $x1 $y1
    px_label trig_out 20.0 48.2 5

    lassign [px_at ftc 59.3 14.5] x0 y0
    lassign [px_at output_ota 0.3 4.3] x1 y1
    px_route $x0 $y0 61.0 $y0 61.0 46.6 18.0 46.6 18.0 $y1 $x1 $y1
    px_label vleft 40.0 46.6

    lassign [px_at ftc 59.3 19.8] x0 y0
    lassign [px_at output_ota 0.3 3.0] x1 y1
    px_route $x0 $y0 61.8 $y0 61.8 45.8 17.0 45.8 17.0 $y1 $x1 $y1
    px_label vright 40.0 45.8

    lassign [px_at ftc 0.3 7.6] x0 y0
    lassign [px_at output_ota 0.3 7.285] x1 y1
    px_route $x0 $y0 -3.1 $y0 -3.1 49.0 16.0 49.0 16.0 $y1 $x1 $y1
    px_label nb_out -3.1 49.0 18

    # SUPPLY
    # vdd runs down a metal2 strap on the left and vss down one on the right, each fed from every rail.
    draw_rect metal2 -5.3 23.2 -4.7 $top
    foreach {cell rail} {photoreceptor 23.6 output_ota 11.3 ftc 24.8} {
        set y [expr {[dict get $px_blocks $cell y] + $rail}]
        draw_rect metal1 -0.6 [expr {$y - 0.4}] 0.2 [expr {$y + 0.4}]
        draw_contact via1 -0.4 $y
        draw_rect metal2 -5.3 [expr {$y - 0.3}] -0.4 [expr {$y + 0.3}]
    }
    lassign [px_at threshold 30.4 17.6] x y
    draw_contact via1 $x $y
    draw_rect metal2 -5.3 [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    draw_rect metal1 24.0 23.2 26.0 24.0
    px_label vdd -5.0 40.0 1

    draw_rect metal2 64.7 0 65.3 51.1
    draw_rect metal1 24.0 0 26.0 0.8
    draw_rect metal1 14.0 27.0 31.2 27.8
    foreach {cell rail} {differentiator 0.4 threshold 0.4} {
        set y [expr {[dict get $px_blocks $cell y] + $rail}]
        set x [expr {[dict get $px_blocks $cell x] + [dict get $px_blocks $cell width]}]
        draw_rect metal1 [expr {$x - 0.2}] [expr {$y - 0.4}] 65.3 [expr {$y + 0.4}]
        draw_contact via1 65.0 $y
    }
    lassign [px_at ftc 59.2 0.4] x y
    draw_contact via1 $x $y
    draw_rect metal2 $x [expr {$y - 0.3}] 65.3 [expr {$y + 0.3}]
    px_label vss 65.0 20.0 2

    # PORTS
    # Numbered in the order of the core's subcircuit; vdd, vss, trig_out and nb_out are labelled above.
    px_label pd {*}[px_at photoreceptor 0.3 3.35] 3
    px_label fac_out {*}[px_at ftc 0.3 10.0] 4
    px_label fac_in {*}[px_at ftc 0.3 13.75] 6
    px_label trig_in {*}[px_at ftc 0.3 13.0] 7
    px_label iout {*}[px_at output_ota 13.7 10.2] 8
    px_label pb_pr {*}[px_at photoreceptor 0.83 21.705] 9
    px_label pb_thr {*}[px_at threshold 0.25 14.68] 10
    px_label pb_fac {*}[px_at ftc 0.3 21.03] 11
    px_label pb_diff {*}[px_at differentiator 0.3 14.2] 12
    px_label nb_cas {*}[px_at photoreceptor 0.73 4.0] 13
    px_label nb_diff {*}[px_at differentiator 0.3 5.25] 14
    px_label nb_rect {*}[px_at differentiator 0.3 6.2] 15
    px_label nb_hold {*}[px_at threshold 0.25 7.87] 16
    px_label nb_leak {*}[px_at ftc 0.3 8.9] 17
}

# BUILD

set px_here [file dirname [info script]]
foreach block {photoreceptor differentiator threshold ftc output_ota} {
    source [file join $px_here $block.tcl]
}

# The blocks wrote their own devices when they were drawn
draw_cell pixel px_draw 0
gds write pixel.gds
quit -noprompt
