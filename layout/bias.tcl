source [file join [file dirname [info script]] draw.tcl]

# HELPERS

# Layer extent inside an instance
proc bias_extent {instance layer} {
    select cell $instance
    expand
    set bounds [box values]
    select clear
    box values {*}$bounds
    select area $layer
    set extent [lmap v [select bbox] {expr {$v / 200.0}}]
    select clear
    return $extent
}

# DEVICES
# A device is generated far from the block and then moved, so that the lower-left corner of its
# diffusion (mimcap for a capacitor) lands on (x, y).

proc bias_device {name model x y params {turn 0}} {
    global bias_devices
    set instance bias_$name
    box values -100000 -100000 -100000 -100000
    magic::gencell sky130::sky130_fd_pr__$model $instance {*}$params
    if {$turn} {
        select cell $instance
        rotate 90
    }
    switch -glob $model {
        nfet* {set kind n; set layer ndiff}
        pfet* {set kind p; set layer pdiff}
        default {set kind c; set layer mimcap}
    }
    lassign [bias_extent $instance $layer] x1 y1 x2 y2
    select cell $instance
    lassign [box values] left bottom
    move to [expr {[draw_i $x] + $left - [draw_i $x1]}] [expr {[draw_i $y] + $bottom - [draw_i $y1]}]
    select clear
    dict set bias_devices $name [dict merge {nf 1 m 1} $params \
        [dict create kind $kind x1 $x y1 $y x2 [expr {$x + $x2 - $x1}] y2 [expr {$y + $y2 - $y1}]]]
}

proc bias_get {name key} {
    global bias_devices
    return [dict get $bias_devices $name $key]
}

# Contact column centre, from the left
proc bias_column {name j} {
    return [expr {[bias_get $name x1] + 0.145 + $j * ([bias_get $name l] + 0.29)}]
}

# Gate strip centre, from the bottom
proc bias_strip {name k} {
    set gap [expr {[bias_get $name kind] eq "n" ? 0.275 : 0.32}]
    return [expr {[bias_get $name y1] - $gap + $k * ([bias_get $name w] + 2 * $gap)}]
}

# Diode bar across all gate strips
proc bias_bar {name j {left 0.19} {right 0.19}} {
    set x [bias_column $name $j]
    draw_rect metal1 [expr {$x - $left}] [expr {[bias_strip $name 0] - 0.115}] \
        [expr {$x + $right}] [expr {[bias_strip $name [bias_get $name m]] + 0.115}]
}

# Source bus at one end
proc bias_bus {name side y1 y2} {
    if {$side eq "left"} {
        set edge [bias_get $name x1]
        draw_rect metal1 [expr {$edge - 0.44}] $y1 [expr {$edge + 0.17}] $y2
    } else {
        set edge [bias_get $name x2]
        draw_rect metal1 [expr {$edge - 0.17}] $y1 [expr {$edge + 0.44}] $y2
    }
}

# Top plate down to metal2
proc bias_plate_tap {x plate island} {
    draw_rect metal3 [expr {$x - 0.3}] [expr {$island - 0.3}] [expr {$x + 0.3}] [expr {$island + 0.3}]
    draw_wire metal4 0.6 $x $island $x $plate
    draw_via 3 $x $island
    draw_via 2 $x $island
}

# Bottom plate to a rail
proc bias_plate_tab {x edge rail} {
    draw_rect metal3 [expr {$x - 0.3}] $edge [expr {$x + 0.3}] [expr {$rail + ($rail > $edge ? 0.3 : -0.3)}]
    draw_via 2 $x $rail
    draw_via 1 $x $rail
}

# CELL

proc bias_draw {} {
    global bias_devices
    set bias_devices [dict create]
    set width 65.0
    set height 29.2
    set top [expr {$height - 0.4}]
    set bottom 0.4

    # RECTIFIER STACK
    # Both rows have gate contacts on top only, so the sources of xrectrise drop straight onto the rail and
    # those of xrectfall onto the gate strip of xrectrise (rect_mid).
    set rect {w 6 l 4 nf 10 topc 1 botc 0 guard 0}
    bias_device xrectrise nfet_01v8 0.35 1.2 $rect
    bias_device xrectfall nfet_01v8 0.35 8.0 $rect

    # NFET REFERENCES
    set leak {w 0.42 l 8 m 10 poverlap 1 guard 0}
    bias_device xhold nfet_01v8 44.15 1.64 $leak
    bias_device xleak nfet_01v8 53.0 1.64 $leak
    bias_device xcas nfet_01v8 44.15 11.89 {w 1.75 l 8 nf 2 guard 0}
    bias_device xdiff nfet_01v8 61.85 6.64 {w 2 l 2 guard 0}
    # xout is turned on end to fit the column beside xleak.
    bias_device xout nfet_01v8 62.6 1.2 {w 1 l 4 guard 0} 1

    # PFET REFERENCES
    bias_device xthr pfet_01v8 0.6 15.2 {w 2 l 20 nf 2 m 5 poverlap 1 guard 0}
    bias_device xdiffref pfet_01v8 41.74 15.2 {w 2 l 2 nf 2 m 5 poverlap 1 guard 0}
    bias_device xpr pfet_01v8 46.88 20.2 {w 1 l 4 nf 2 m 5 poverlap 1 guard 0}
    bias_device xfac pfet_01v8 56.02 17.8 {w 0.42 l 8 m 10 poverlap 1 guard 0}

    # CAPACITORS
    # xcrect is the one vss plate in the top row, kept 1.34 um from the vdd plate beside it (capm.11).
    # The 11.85 um pitch keeps each bottom contact (metal4) 0.4 um from the next top plate (met4.5b).
    set mim {w 10 l 10}
    bias_device xcrect cap_mim_m3_1 0.9 17.1 $mim
    foreach cap {xcthr xcdiffref xcpr xcfac} x {14.0 25.85 37.7 49.55} {
        bias_device $cap cap_mim_m3_1 $x 17.1 $mim
    }
    foreach cap {xccas xchold xcleak xcdiff xcout} x {3.0 14.85 26.7 38.55 50.4} {
        bias_device $cap cap_mim_m3_1 $x 2.1 $mim
    }

    # RAILS, TAPS AND N-WELL
    draw_rect metal1 0 0 $width 0.8
    draw_rect metal1 0 [expr {$height - 0.8}] $width $height
    draw_box 0.5 0.315 [expr {$width - 0.5}] 0.485
    sky130::subconn_draw
    draw_box 0.5 0.315 [expr {$width - 0.5}] 0.485
    sky130::mcon_draw
    draw_rect nsd 0.88 [expr {$top - 0.205}] [expr {$width - 0.88}] [expr {$top + 0.205}]
    draw_rect nsc 1.0 [expr {$top - 0.085}] [expr {$width - 1.0}] [expr {$top + 0.085}]
    draw_rect locali 0.92 [expr {$top - 0.085}] [expr {$width - 0.92}] [expr {$top + 0.085}]
    draw_box 1.0 [expr {$top - 0.085}] [expr {$width - 1.0}] [expr {$top + 0.085}]
    sky130::mcon_draw
    draw_rect nwell 0.2 14.45 [expr {$width - 0.2}] $height

    # RECTIFIER WIRING
    foreach j {0 2 4 6 8 10} {
        set x [bias_column xrectrise $j]
        draw_rect metal1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] 1.5
        set x [bias_column xrectfall $j]
        draw_rect metal1 [expr {$x - 0.115}] [bias_strip xrectrise 1] [expr {$x + 0.115}] 8.3
    }
    foreach name {xrectrise xrectfall} {
        set y [bias_strip $name 1]
        draw_rect metal1 [bias_get $name x1] [expr {$y - 0.115}] [bias_get $name x2] [expr {$y + 0.115}]
        foreach j {1 3 5 7 9} {
            set x [bias_column $name $j]
            draw_rect metal1 [expr {$x - 0.115}] [expr {[bias_get $name y2] - 0.3}] [expr {$x + 0.115}] $y
        }
    }

    # NFET REFERENCE WIRING
    bias_bar xhold 1 0.19 0.115
    bias_bar xleak 0 0.115 0.19
    bias_bar xcas 1
    bias_bar xdiff 1 0.19 0.115
    set cas_top [bias_get xcas y2]
    bias_bus xhold left $bottom $cas_top
    bias_bus xleak right $bottom $cas_top
    draw_rect metal1 [expr {[bias_get xcas x2] - 0.26}] [expr {[bias_get xcas y1] + 0.3}] \
        [expr {[bias_get xleak x2] + 0.1}] [expr {$cas_top - 0.3}]

    # Standing xout
    lassign [list [bias_get xout x1] [bias_get xout y1] [bias_get xout x2] [bias_get xout y2]] x1 y1 x2 y2
    draw_rect metal1 $x1 $bottom $x2 [expr {$y1 + 0.26}]
    draw_rect metal1 [expr {$x1 - 0.39}] [expr {$y2 - 0.45}] [expr {$x2 + 0.39}] [expr {$y2 - 0.03}]

    # PFET REFERENCE WIRING
    foreach name {xthr xdiffref xpr} {bias_bar $name 1}
    bias_bar xfac 1 0.19 0.115
    bias_bus xthr left [bias_get xthr y1] $top
    bias_bus xthr right [bias_get xthr y1] $top
    bias_bus xdiffref right [bias_get xdiffref y1] $top
    bias_bus xpr right [bias_get xfac y1] $top

    # CAPACITOR PLATES
    # xcrect's plate is widened to the left edge, where its via drops to a vss strap.
    foreach {first last} {xcrect xcrect xcthr xcfac xccas xcout} {
        set left [expr {$first eq "xcrect" ? 0.05 : [bias_get $first x1] - 0.2}]
        draw_rect metal3 $left [expr {[bias_get $first y1] - 0.2}] \
            [expr {[bias_get $last x2] + 1.66}] [expr {[bias_get $last y2] + 0.2}]
    }
    foreach x {17.0 36.1 52.5} {bias_plate_tab $x [bias_get xcthr y2] $top}
    foreach x {14.0 25.8 37.6 49.5} {bias_plate_tab $x [bias_get xccas y1] $bottom}
    draw_via 2 0.3 22.0
    draw_wire metal2 0.28 0.3 22.0 0.3 $bottom
    draw_via 1 0.3 $bottom

    # BIAS LINES
    # Each line runs on metal2 from its MIM's island to the right edge and meets its device on the way.
    # A line that starts further left runs nearer the middle of the block, to cross no other line's
    # drop from an island.
    set edge [expr {$width - 0.14}]
    foreach {name cap island x y device_x} [list \
            nb_rect xcrect 2.5 0.9 [bias_strip xrectfall 1] 0.9 \
            pb_thr xcthr 21.035 21.035 [bias_strip xthr 1] [bias_column xthr 1] \
            pb_diff xcdiffref 30.0 30.0 [bias_strip xdiffref 2] [bias_column xdiffref 1] \
            pb_pr xcpr 42.0 42.0 [bias_strip xpr 3] [bias_column xpr 1] \
            pb_fac xcfac 57.0 57.0 [bias_strip xfac 9] [expr {[bias_column xfac 1] - 0.02}]] {
        bias_plate_tap $island [expr {[bias_get $cap y2] - 0.5}] $top
        draw_wire metal2 0.28 $island $top $x $top $x $y $edge $y
        draw_via 1 $device_x $y
        set lines($name) [list $y $device_x]
    }
    foreach {name cap x y device_x} [list \
            nb_cas xccas 8.0 13.3 [bias_column xcas 1] \
            nb_hold xchold 20.0 10.5 [expr {[bias_column xhold 1] - 0.02}] \
            nb_leak xcleak 31.5 9.3 [expr {[bias_column xleak 0] + 0.02}] \
            nb_diff xcdiff 43.0 7.6 [expr {[bias_column xdiff 1] - 0.02}] \
            nb_out xcout 58.0 3.5 [expr {[bias_get xout x2] + 0.275}]] {
        bias_plate_tap $x [expr {[bias_get $cap y1] + 0.5}] $bottom
        draw_wire metal2 0.28 $x $bottom $x $y $edge $y
        draw_via 1 $device_x $y
        set lines($name) [list $y $device_x]
    }

    # PINS
    # A pin reaches back over a via near the edge to avoid a metal2 notch.
    draw_pin vdd 1 metal1 0 [expr {$height - 0.8}] $width $height
    draw_pin vss 2 metal1 0 0 $width 0.8
    set index 3
    foreach name {pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out} {
        lassign $lines($name) y reach
        set x [expr {$reach > $width - 1.0 ? $reach - 0.13 : $width - 0.5}]
        draw_pin $name $index metal2 $x [expr {$y - 0.25}] $width [expr {$y + 0.25}]
        incr index
    }

    draw_box 0 0 $width $height
    property FIXED_BBOX [box values]
}

draw_cell bias bias_draw
