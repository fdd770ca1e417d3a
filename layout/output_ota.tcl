source [file join [file dirname [info script]] draw.tcl]

# HELPERS

# DEVICES

# Places a generated device with its lower left corner at x y, after an optional
# mirror and a clockwise quarter turn.
proc ota_device {name model x y params {flip 0} {turn 0}} {
    global ota_devices
    draw_box 0 0 0 0
    magic::gencell sky130::$model ota_$name {*}$params guard 0
    select cell ota_$name
    if {$flip} {sideways}
    if {$turn} {rotate 90}
    select cell ota_$name
    move to [draw_i $x] [draw_i $y]
    select clear
    set kind [expr {[string match *nfet* $model] ? "n" : "p"}]
    set top [expr {[dict exists $params topc] ? [dict get $params topc] : 1}]
    set bottom [expr {[dict exists $params botc] ? [dict get $params botc] : 1}]
    # Without its lower gate contact the generator drops the device by this much
    set shift [expr {(!$bottom && $kind eq "n") ? -0.31 : 0.0}]
    dict set ota_devices $name [dict create kind $kind w [dict get $params w] l [dict get $params l] \
        x $x y $y flip $flip turn $turn shift $shift]
}

# Centre of a terminal strip: d, s, gb (lower gate strip), gt (upper gate strip).
# Row counts the rows of the tail, which share their gate contacts at a 1.55 um pitch.
proc ota_at {name terminal {row 0}} {
    global ota_devices
    dict with ota_devices $name {}
    if {$kind eq "n"} {
        set width [expr {$l + 0.58}]
        set ends [dict create d 0.145 s [expr {$l + 0.435}]]
        set rows [dict create sd [expr {0.44 + $w / 2.0}] gb 0.165 gt [expr {$w + 0.715}]]
        set gate [expr {$l / 2.0 + 0.29}]
    } else {
        set width [expr {$l + 0.94}]
        set ends [dict create d 0.325 s [expr {$l + 0.615}]]
        set rows [dict create sd [expr {0.5 + $w / 2.0}] gb 0.18 gt [expr {$w + 0.82}]]
        set gate [expr {$l / 2.0 + 0.47}]
    }
    if {$terminal in {d s}} {
        set px [dict get $ends $terminal]
        set py [dict get $rows sd]
    } else {
        set px $gate
        set py [dict get $rows $terminal]
    }
    set py [expr {$py + $shift + $row * 1.55}]
    if {$flip} {set px [expr {$width - $px}]}
    if {$turn} {lassign [list $py [expr {$width - $px}]] px py}
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

proc ota_x {name terminal {row 0}} {return [lindex [ota_at $name $terminal $row] 0]}
proc ota_y {name terminal {row 0}} {return [lindex [ota_at $name $terminal $row] 1]}

# CELL

proc ota_draw {} {
    global ota_devices
    set ota_devices [dict create]
    set width 14.0
    set height 11.7
    set left 0.15
    set right [expr {$width - 0.15}]

    # RAILS AND WELLS
    draw_rect m1 0 0 $width 0.8
    draw_rect m1 0 [expr {$height - 0.8}] $width $height
    draw_box 0.8 0.315 [expr {$width - 0.8}] 0.485
    sky130::subconn_draw
    draw_box 0.8 0.315 [expr {$width - 0.8}] 0.485
    sky130::mcon_draw
    draw_rect nwell 1.0 9.21 10.81 $height
    draw_rect nsc 1.3 11.215 10.51 11.385
    draw_rect li 1.22 11.215 10.59 11.385
    draw_rect nsd 1.18 11.095 10.63 11.505
    draw_box 1.3 11.215 10.51 11.385
    sky130::mcon_draw

    # TAIL
    # Two fingers and five rows sharing their gate contacts keep the ten units square.
    ota_device xtail sky130_fd_pr__nfet_01v8 4.68 0.92 {w 1 l 4 nf 2 m 5 poverlap 1}

    # INPUT PAIR
    # One ABBA row of w = 2 fingers, turned into a column. Neighbouring fingers overlap
    # on their shared source or drain, and xright takes its gates on the left side, xleft on the right.
    set fingers {xright_1 0 0 xleft_1 1 1 xleft_2 2 0 xright_2 3 1}
    foreach {name slot flip} $fingers {
        set lower [string match xright* $name]
        set params [expr {$lower ? {w 2 l 1 topc 0} : {w 2 l 1 botc 0}}]
        set row_y [expr {$lower ? 0.0 : 0.31}]
        ota_device $name sky130_fd_pr__nfet_01v8 [expr {1.4 + $row_y}] \
            [expr {0.92 + 5.45 - 1.29 * $slot - 1.58}] $params $flip 1
    }

    # MIRROR
    # One ABBA row of w = 1 fingers with shared diffusion and all gates on the lower side.
    set fingers {xdiode_1 0 0 xsource_1 1 1 xsource_2 2 0 xdiode_2 3 1}
    foreach {name slot flip} $fingers {
        ota_device $name sky130_fd_pr__pfet_01v8 [expr {1.0 + 2.29 * $slot}] 9.21 {w 1 l 2 topc 0} $flip
    }
    # VSS
    set rows {0 1 2 3 4}
    set source [ota_x xtail s]
    foreach row $rows {draw_via 1 $source [ota_y xtail s $row]}
    draw_via 1 $source 0.4
    draw_wire m2 0.3 $source 0.4 $source [ota_y xtail s 4]

    # TAIL
    # The source column of xtail splits its two drain columns, so they meet above the top row.
    foreach column [list [ota_x xtail d] [expr {[ota_x xtail d] + 8.58}]] {
        foreach row $rows {draw_via 1 $column [ota_y xtail d $row]}
        draw_wire m2 0.3 $column [ota_y xtail d 0] $column 8.9
    }
    draw_wire m2 0.3 [ota_x xtail d] 8.9 [expr {[ota_x xtail d] + 8.58}] 8.9
    foreach finger {xright_1 xleft_2} {
        draw_via 1 {*}[ota_at $finger s]
        draw_wire m2 0.3 {*}[ota_at $finger s] [ota_x xtail d] [ota_y $finger s]
    }

    # NB_OUT
    draw_wire m1 0.23 [expr {[ota_x xtail s] - 0.2}] [ota_y xtail gb] [expr {[ota_x xtail s] + 0.2}] [ota_y xtail gb]
    draw_wire m1 0.23 4.35 [ota_y xtail gb 4] 5.2 [ota_y xtail gb 4]
    draw_via 1 4.35 [ota_y xtail gb 4]
    draw_wire m2 0.3 $left [ota_y xtail gb 4] 4.35 [ota_y xtail gb 4]

    # VRIGHT AND VLEFT
    draw_wire m1 0.23 {*}[ota_at xright_2 gb] {*}[ota_at xright_1 gb]
    draw_wire m1 0.23 {*}[ota_at xleft_2 gt] {*}[ota_at xleft_1 gt]
    draw_via 1 [ota_x xright_1 gb] 3.0
    draw_wire m2 0.3 $left 3.0 [ota_x xright_1 gb] 3.0
    draw_via 1 [ota_x xleft_1 gt] 4.3
    draw_wire m2 0.3 $left 4.3 [ota_x xleft_1 gt] 4.3

    # MIRROR
    set gate [ota_y xdiode_1 gb]
    draw_wire m1 0.23 [ota_x xdiode_1 d] $gate [ota_x xdiode_2 d] $gate
    foreach diode {xdiode_1 xdiode_2} {
        lassign [ota_at $diode d] dx dy
        draw_rect m1 [expr {$dx - 0.115}] [expr {$gate - 0.115}] [expr {$dx + 0.115}] [expr {$dy + 0.5}]
    }
    foreach source [list [ota_x xdiode_1 s] [ota_x xdiode_2 s]] {
        draw_wire m1 0.3 $source [ota_y xdiode_1 s] $source [expr {$height - 0.4}]
    }
    foreach point [list [list 2.84 1.1] [ota_at xright_1 d]] {
        draw_via 1 {*}$point
        draw_wire m2 0.3 {*}$point 1.05 [lindex $point 1]
        draw_via 1 1.05 [lindex $point 1]
    }
    draw_wire m1 0.3 1.05 1.1 1.05 $gate [ota_x xdiode_1 d] $gate

    # IOUT
    draw_via 1 {*}[ota_at xleft_1 d]
    draw_wire m2 0.3 {*}[ota_at xleft_1 d] 0.55 [ota_y xleft_1 d]
    draw_via 1 0.55 [ota_y xleft_1 d]
    draw_wire m1 0.3 0.55 [ota_y xleft_1 d] 0.55 10.2
    draw_via 1 0.55 10.2
    draw_via 1 [ota_x xsource_1 d] 10.2
    draw_wire m2 0.3 0.55 10.2 $right 10.2

    # PINS
    draw_pin vdd 1 m1 0 [expr {$height - 0.8}] $width $height
    draw_pin vss 2 m1 0 0 $width 0.8
    draw_pin vright 3 m2 0 2.75 0.6 3.25
    draw_pin vleft 4 m2 0 4.05 0.6 4.55
    draw_pin iout 5 m2 [expr {$width - 0.6}] 9.95 $width 10.45
    set bias [ota_y xtail gb 4]
    draw_pin nb_out 6 m2 0 [expr {$bias - 0.25}] 0.6 [expr {$bias + 0.25}]

    draw_box 0 0 $width $height
    property FIXED_BBOX [box values]
}

draw_cell output_ota ota_draw
