source [file join [file dirname [info script]] draw.tcl]

# HELPERS

# Top plate of a MIM brought down to metal2 through its own metal3 island
proc ftc_plate_tap {x y plate_edge} {
    draw_rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    draw_wire m4 0.6 $x $y $x $plate_edge
    draw_via 3 $x $y
    draw_via 2 $x $y
}

# DEVICES

proc ftc_device {name model x y params {flip 0}} {
    global ftc_devices
    draw_box $x $y $x $y
    magic::gencell sky130::$model ftc_$name {*}$params guard 0
    if {$flip} {
        select cell ftc_$name
        sideways
    }
    select cell ftc_$name
    move to [draw_i $x] [draw_i $y]
    select clear
    set kind [expr {[string match *nfet* $model] ? "n" : "p"}]
    dict set ftc_devices $name [dict create kind $kind w [dict get $params w] \
        l [dict get $params l] x $x y $y flip $flip]
}

# Centre of a terminal strip: d, s, gb (lower gate strip), gt (upper gate strip).
# Copy counts the rows of a device drawn with m > 1.
proc ftc_at {name terminal {copy 0}} {
    global ftc_devices
    dict with ftc_devices $name {}
    if {$kind eq "n"} {
        set width [expr {$l + 0.58}]
        set ends [dict create d 0.145 s [expr {$l + 0.435}]]
        set rows [dict create sd [expr {0.44 + $w / 2.0}] gb 0.165 gt [expr {$w + 0.715}]]
        set gate [expr {$l / 2.0 + 0.29}]
        set pitch [expr {$w + 1.09}]
    } else {
        set width [expr {$l + 0.94}]
        set ends [dict create d 0.325 s [expr {$l + 0.615}]]
        set rows [dict create sd [expr {0.5 + $w / 2.0}] gb 0.18 gt [expr {$w + 0.82}]]
        set gate [expr {$l / 2.0 + 0.47}]
        set pitch [expr {$w + 1.21}]
    }
    if {$terminal in {d s}} {
        set px [dict get $ends $terminal]
        set py [dict get $rows sd]
    } else {
        set px $gate
        set py [dict get $rows $terminal]
    }
    if {$flip} {set px [expr {$width - $px}]}
    return [list [expr {$x + $px}] [expr {$y + $py + $copy * $pitch}]]
}

proc ftc_x {name terminal {copy 0}} {return [lindex [ftc_at $name $terminal $copy] 0]}
proc ftc_y {name terminal {copy 0}} {return [lindex [ftc_at $name $terminal $copy] 1]}

# Metal1 from a source or drain strip out to a vertical line at x
proc ftc_stub {name terminal x {copy 0}} {
    lassign [ftc_at $name $terminal $copy] px py
    draw_wire m1 0.3 $px $py $x $py
}

# Gate, drain and source of a dummy shorted on metal1, so the source strip carries the rail
proc ftc_tie {name} {
    global ftc_devices
    dict with ftc_devices $name {}
    lassign [ftc_at $name d] dx dy
    lassign [ftc_at $name s] sx sy
    set top [expr {[ftc_y $name gt] + 0.115}]
    set bottom [expr {$dy - $w / 2.0}]
    set reach [expr {$dx < $sx ? 0.5 : -0.5}]
    draw_rect m1 [expr {min($dx, $dx + $reach) - 0.115}] $bottom [expr {max($dx, $dx + $reach) + 0.115}] $top
    draw_rect m1 [expr {min($sx, $sx - $reach) - 0.115}] $bottom [expr {max($sx, $sx - $reach) + 0.115}] $top
    draw_rect m1 [expr {min($dx, $sx)}] [expr {$top - 0.23}] [expr {max($dx, $sx)}] $top
}

# Drain strapped to the upper gate strip, for a diode
proc ftc_tie_gate {name} {
    global ftc_devices
    dict with ftc_devices $name {}
    lassign [ftc_at $name d] dx dy
    set reach [expr {$flip ? -0.5 : 0.5}]
    draw_rect m1 [expr {min($dx, $dx + $reach) - 0.115}] [expr {$dy - $w / 2.0}] \
        [expr {max($dx, $dx + $reach) + 0.115}] [expr {[ftc_y $name gt] + 0.115}]
}

# CELL

proc ftc_draw {} {
    global ftc_devices
    set ftc_devices [dict create]
    set width 59.6
    set height 25.2
    set rail [expr {$height - 0.8}]
    set left 0.15
    set right [expr {$width - 0.15}]

    # RAILS AND WELLS
    draw_rect m1 0 0 $width 0.8
    draw_rect m1 0 $rail $width $height
    draw_box 0.8 0.315 [expr {$width - 0.8}] 0.485
    sky130::subconn_draw
    draw_box 0.8 0.315 [expr {$width - 0.8}] 0.485
    sky130::mcon_draw
    draw_rect nwell 0.7 14.2 [expr {$width - 0.7}] $height
    draw_rect nsc 1.0 24.615 [expr {$width - 1.0}] 24.785
    draw_rect li 0.92 24.615 [expr {$width - 0.92}] 24.785
    draw_rect nsd 0.88 24.495 [expr {$width - 0.88}] 24.905
    draw_box 1.0 24.615 [expr {$width - 1.0}] 24.785
    sky130::mcon_draw

    # Isolated p-well of the clamp diode
    # The hole is the deep n-well shrunk by 1.03 um, and the vdd n-well around it reaches past the deep n-well.
    draw_rect dnwell 11.47 14.6 19.78 19.16
    draw_box 12.5 15.63 18.75 18.13
    erase nwell

    # FACILITATION
    # xfleak sits between two dummies, stacked in the width direction.
    ftc_device xfleak_dummy_low sky130_fd_pr__pfet_01v8 1.0 19.2 {w 0.42 l 8}
    ftc_device xfleak sky130_fd_pr__pfet_01v8 1.0 20.85 {w 0.42 l 8}
    ftc_device xfleak_dummy_high sky130_fd_pr__pfet_01v8 1.0 22.5 {w 0.42 l 8}
    ftc_device xdischarge sky130_fd_pr__nfet_01v8 2.2 1.1 {w 0.42 l 15}
    ftc_device xlimit sky130_fd_pr__nfet_01v8 18.8 1.1 {w 1 l 4 m 3}

    # DISCHARGE CLAMP
    ftc_device xclampp sky130_fd_pr__pfet_01v8 12.5 19.7 {w 0.63 l 4}
    ftc_device xclampn sky130_fd_pr__nfet_01v8 13.0 16.13 {w 0.63 l 4}
    ftc_device xclampon sky130_fd_pr__nfet_01v8 2.2 3.2 {w 0.42 l 2} 1

    # WINDOW END
    ftc_device xsnap sky130_fd_pr__pfet_01v8_hvt 20.6 21.8 {w 0.42 l 1}
    ftc_device xsense sky130_fd_pr__pfet_01v8_hvt 23.2 21.8 {w 0.42 l 4} 1
    ftc_device xsnapreset sky130_fd_pr__pfet_01v8 28.8 21.8 {w 0.42 l 0.5}

    # DIRECTION SWITCHES
    ftc_device xrtrig sky130_fd_pr__pfet_01v8_hvt 35.6 14.8 {w 2 l 0.5}
    ftc_device xrfac sky130_fd_pr__pfet_01v8 37.8 14.8 {w 2 l 0.5}
    ftc_device xltrig sky130_fd_pr__pfet_01v8_hvt 41.5 14.8 {w 2 l 0.5}
    ftc_device xlfac sky130_fd_pr__pfet_01v8 43.7 14.8 {w 2 l 0.5}

    # LEAK STACK
    # Every nb_leak unit sits in one stack in the width direction, with a dummy at each end.
    set leaks {xleak_dummy_low xsenseload xlleak xrleak xleak_dummy_high}
    foreach leak $leaks index {0 1 2 3 4} {
        ftc_device $leak sky130_fd_pr__nfet_01v8 36.0 [expr {1.1 + 1.55 * $index}] {w 0.42 l 8}
    }

    # CAPACITORS
    # A MIM must stay 1.34 um from any metal3 that does not surround it (capm.11), which sets
    # the gap between plates of different nets and the place of each top plate's metal3 island.
    # xcright and xcleft both sit on vss, so the gap between their plates is filled to make one plate.
    ftc_device xcfac sky130_fd_pr__cap_mim_m3_1 0.65 2.24 {w 22 l 22}
    ftc_device xcright sky130_fd_pr__cap_mim_m3_1 25.65 0.5 {w 16 l 16}
    ftc_device xcleft sky130_fd_pr__cap_mim_m3_1 42.49 0.5 {w 16 l 16}
    foreach cap {xcright xcleft} {
        select cell ftc_$cap
        rotate 90
        move to [draw_i [dict get $ftc_devices $cap x]] 0.5um
        select clear
    }
    draw_rect m3 42.0 0.5 42.55 18.36
    ftc_plate_tap 1.5 0.8 3.05
    ftc_plate_tap 40.5 19.8 17.9
    ftc_plate_tap 43.5 20.6 17.9
    draw_wire m2 0.3 1.5 0.8 0.55 0.8 0.55 1.25
    draw_via 1 0.55 1.25

    # VSS
    foreach copy {0 1 2} {ftc_stub xlimit s 23.75 $copy}
    draw_wire m1 0.3 23.75 [ftc_y xlimit s 2] 23.75 0.4
    foreach leak $leaks {ftc_stub $leak s 44.95}
    draw_wire m1 0.3 44.95 [ftc_y xleak_dummy_high s] 44.95 0.4
    ftc_tie xleak_dummy_low
    ftc_tie xleak_dummy_high
    foreach x {27.0 33.0 48.0 55.0} {
        draw_via 2 $x 0.7
        draw_via 1 $x 0.7
    }

    # VDD
    foreach pfet {xfleak_dummy_low xfleak xfleak_dummy_high} {ftc_stub $pfet s 10.25}
    draw_wire m1 0.3 10.25 [ftc_y xfleak_dummy_low s] 10.25 $rail
    ftc_tie xfleak_dummy_low
    ftc_tie xfleak_dummy_high
    ftc_stub xclampp s 19.35
    draw_wire m1 0.3 19.35 [ftc_y xclampp s] 19.35 $rail
    draw_wire m1 0.3 [ftc_x xsnap s] [ftc_y xsnap s] [ftc_x xsense s] [ftc_y xsense s]
    draw_wire m1 0.3 22.85 [ftc_y xsnap s] 22.85 $rail
    ftc_stub xsnapreset s 30.45
    draw_wire m1 0.3 30.45 [ftc_y xsnapreset s] 30.45 $rail
    ftc_stub xrfac s 39.45
    draw_wire m1 0.3 39.45 [ftc_y xrfac s] 39.45 $rail
    ftc_stub xlfac s 45.35
    draw_wire m1 0.3 45.35 [ftc_y xlfac s] 45.35 $rail
    foreach x {23.3 23.9} {
        draw_via 2 $x 23.8
        draw_via 1 $x 23.8
    }
    draw_wire m1 0.6 23.3 23.8 23.9 23.8 23.9 $rail

    # FAC
    draw_wire m1 0.3 0.55 1.25 0.55 [ftc_y xfleak d]
    ftc_stub xdischarge d 0.55
    ftc_stub xclampon s 0.55
    ftc_stub xfleak d 0.55
    ftc_stub xsnap d 20.3
    draw_wire m1 0.3 20.3 10.0 20.3 [ftc_y xsnap d]
    draw_wire m1 0.3 25.0 10.0 25.0 [ftc_y xsense gb]
    draw_wire m1 0.3 [ftc_x xrfac gb] 10.0 {*}[ftc_at xrfac gb]
    draw_wire m2 0.3 $left 10.0 [ftc_x xrfac gb] 10.0
    foreach x [list 0.55 20.3 25.0 [ftc_x xrfac gb]] {draw_via 1 $x 10.0}

    # PULSE
    draw_wire m1 0.3 3.45 [ftc_y xdischarge gt] 3.45 [ftc_y xclampon gb]
    draw_wire m2 0.3 $left 2.8 3.45 2.8
    draw_via 1 3.45 2.8

    # DISCHARGE_MID
    draw_wire m1 0.3 {*}[ftc_at xdischarge s] [ftc_x xlimit d] [ftc_y xdischarge s]
    # Vias sit high on the drain strips, clear of the link from xdischarge.
    set strap [ftc_x xlimit d]
    draw_wire m2 0.3 $strap [expr {[ftc_y xlimit d 0] + 0.25}] $strap [expr {[ftc_y xlimit d 2] + 0.25}]
    foreach copy {0 1 2} {draw_via 1 $strap [expr {[ftc_y xlimit d $copy] + 0.25}]}

    # NB_OUT
    foreach copy {0 1 2} {draw_via 1 21.1 [ftc_y xlimit gb $copy]}
    draw_wire m2 0.3 21.1 [ftc_y xlimit gb 0] 21.1 7.6 $left 7.6

    # CLAMP_LOW
    ftc_stub xclampon d 5.35
    draw_wire m1 0.3 5.35 [ftc_y xclampon d] 5.35 10.75
    draw_wire m2 0.3 5.35 10.75 18.185 10.75
    draw_wire m1 0.3 18.185 10.75 18.185 [ftc_y xclampn s]
    draw_via 1 5.35 10.75
    draw_via 1 18.185 10.75
    set tap_bottom [expr {[ftc_y xclampn s] - 0.315}]
    draw_box 18.1 $tap_bottom 18.27 [expr {$tap_bottom + 0.63}]
    sky130::subconn_draw
    draw_box 18.1 $tap_bottom 18.27 [expr {$tap_bottom + 0.63}]
    sky130::mcon_draw
    draw_wire m1 0.3 {*}[ftc_at xclampn s] 18.185 [ftc_y xclampn s]

    # CLAMP_MID
    ftc_tie_gate xclampn
    ftc_tie_gate xclampp
    ftc_stub xclampn d 12.15
    ftc_stub xclampp d 12.15
    draw_wire m1 0.3 12.15 [ftc_y xclampp d] 12.15 [ftc_y xclampn d]

    # SNAP
    draw_wire m1 0.3 {*}[ftc_at xsense d] {*}[ftc_at xsnapreset d]
    draw_wire m1 0.3 28.45 [ftc_y xsense d] 28.45 11.5
    draw_wire m2 0.3 28.45 11.5 33.9 11.5
    ftc_stub xsenseload d 33.9
    draw_wire m1 0.3 33.9 [ftc_y xsenseload d] 33.9 11.5
    draw_wire m2 0.3 {*}[ftc_at xsnap gb] [ftc_x xsnap gb] 21.1 28.45 21.1
    foreach point [list {28.45 11.5} {33.9 11.5} {28.45 21.1} [ftc_at xsnap gb]] {draw_via 1 {*}$point}

    # GATE INPUTS
    draw_wire m2 0.3 $left 12.25 [ftc_x xltrig gb] 12.25
    foreach device {xsnapreset xltrig} {
        draw_wire m1 0.3 {*}[ftc_at $device gb] [ftc_x $device gb] 12.25
        draw_via 1 [ftc_x $device gb] 12.25
    }
    draw_wire m2 0.3 $left 13.0 [ftc_x xrtrig gb] 13.0
    draw_wire m1 0.3 {*}[ftc_at xrtrig gb] [ftc_x xrtrig gb] 13.0
    draw_via 1 [ftc_x xrtrig gb] 13.0
    draw_wire m2 0.3 $left 13.75 [ftc_x xlfac gb] 13.75
    draw_wire m1 0.3 {*}[ftc_at xlfac gb] [ftc_x xlfac gb] 13.75
    draw_via 1 [ftc_x xlfac gb] 13.75
    draw_via 1 5.0 [ftc_y xfleak gb]
    draw_wire m2 0.3 $left [ftc_y xfleak gb] 5.0 [ftc_y xfleak gb]
    foreach leak {xsenseload xlleak xrleak} {draw_via 1 40.3 [ftc_y $leak gb]}
    draw_wire m2 0.3 40.3 [ftc_y xsenseload gb] 40.3 8.9 $left 8.9

    # DIRECTION OUTPUTS
    draw_wire m1 0.3 [ftc_x xrfac d] [ftc_y xrfac d] [ftc_x xrtrig s] [ftc_y xrtrig s]
    draw_wire m1 0.3 [ftc_x xlfac d] [ftc_y xlfac d] [ftc_x xltrig s] [ftc_y xltrig s]
    ftc_stub xrleak d 35.3
    ftc_stub xrtrig d 35.3
    draw_wire m1 0.3 35.3 [ftc_y xrleak d] 35.3 19.8
    draw_via 1 35.3 19.8
    draw_wire m2 0.3 35.3 19.8 $right 19.8
    ftc_stub xlleak d 34.6
    draw_wire m1 0.3 34.6 [ftc_y xlleak d] 34.6 14.5
    draw_wire m2 0.3 34.6 14.5 $right 14.5
    ftc_stub xltrig d 41.05
    draw_wire m1 0.3 41.05 14.5 41.05 20.6
    draw_wire m2 0.3 41.05 20.6 43.5 20.6
    foreach point {{34.6 14.5} {41.05 14.5} {41.05 20.6}} {draw_via 1 {*}$point}

    # PINS
    draw_pin vdd 1 m1 0 $rail $width $height
    draw_pin vss 2 m1 0 0 $width 0.8
    set edge [expr {$width - 0.6}]
    foreach {name index y} [list pulse 3 2.8 pulse_n 4 12.25 fac_in 5 13.75 trig_in 6 13.0 fac 7 10.0 \
            pb_fac 10 [ftc_y xfleak gb] nb_leak 11 8.9 nb_out 12 7.6] {
        draw_pin $name $index m2 0 [expr {$y - 0.25}] 0.6 [expr {$y + 0.25}]
    }
    draw_pin vleft 8 m2 $edge 14.25 $width 14.75
    draw_pin vright 9 m2 $edge 19.55 $width 20.05

    draw_box 0 0 $width $height
    property FIXED_BBOX [box values]
}

draw_cell ftc ftc_draw
