source [file join [file dirname [info script]] draw.tcl]

# HELPERS

# Orthogonal path through the points, of the given width. The path stops at its end points and fills
# its corners.
proc thr_wire {layer width args} {
    set half [expr {$width / 2.0}]
    set last [expr {[llength $args] / 2 - 2}]
    for {set i 0} {$i <= $last} {incr i} {
        lassign [lrange $args [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        set start [expr {$i > 0 ? $half : 0}]
        set end [expr {$i < $last ? $half : 0}]
        if {$x1 == $x2} {
            set low [expr {min($y1, $y2) - ($y1 < $y2 ? $start : $end)}]
            set high [expr {max($y1, $y2) + ($y1 < $y2 ? $end : $start)}]
            draw_rect $layer [expr {$x1 - $half}] $low [expr {$x1 + $half}] $high
        } else {
            set low [expr {min($x1, $x2) - ($x1 < $x2 ? $start : $end)}]
            set high [expr {max($x1, $x2) + ($x1 < $x2 ? $end : $start)}]
            draw_rect $layer $low [expr {$y1 - $half}] $high [expr {$y1 + $half}]
        }
    }
}

proc thr_m1 {args} {thr_wire metal1 0.28 {*}$args}
proc thr_m2 {args} {thr_wire metal2 0.28 {*}$args}
proc thr_li {args} {thr_wire locali 0.17 {*}$args}

# Via3 with a metal4 pad narrower than draw_contact's, given as half sizes
proc thr_via3 {x y} {
    foreach {layer half} {metal3 0.19 metal4 0.165 via3 0.16} {
        draw_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Tap diffusion from x1 to x2 with a row of contacts up to metal1
proc thr_taps {diffusion contact x1 x2 y1 y2} {
    set y [expr {($y1 + $y2) / 2.0}]
    draw_rect $diffusion $x1 $y1 $x2 $y2
    draw_rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.25} {set x [expr {$x + 0.5}]} {
        draw_rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        draw_contact mcon $x $y
    }
}

# Places a generator device with its bounding box at (x, y) and records where its terminals landed:
# left and right diffusion contacts, top and bottom gate contacts.
proc thr_mos {name device x y args} {
    global thr_term
    box values [draw_i $x] [draw_i $y] [draw_i $x] [draw_i $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args nf 1 guard 0
    select cell $name
    expand
    set cell [box values]
    set thr_term($name,l) [dict get $args l]
    if {[string match nfet* $device]} {set contact ndiffc} else {set contact pdiffc}
    foreach {key layer} [list sd $contact gate polycont] {
        box values {*}$cell
        select clear
        select area $layer
        set thr_term($name,$key) [lmap v [select bbox] {expr {$v / 200.0}}]
    }
    select clear
    lassign $thr_term($name,sd) x1 y1 x2 y2
    set thr_term($name,left) [list [expr {$x1 + 0.085}] [expr {($y1 + $y2) / 2.0}]]
    set thr_term($name,right) [list [expr {$x2 - 0.085}] [expr {($y1 + $y2) / 2.0}]]
    set thr_term($name,sdlow) [expr {$y1 - 0.06}]
    set thr_term($name,sdhigh) [expr {$y2 + 0.06}]
    lassign $thr_term($name,gate) x1 y1 x2 y2
    set thr_term($name,top) [list [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.085}]]
    set thr_term($name,bottom) [list [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.085}]]
}

proc thr_cap {name x y args} {
    box values [draw_i $x] [draw_i $y] [draw_i $x] [draw_i $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$args
}

proc thr_x {name which} {global thr_term; return [lindex $thr_term($name,$which) 0]}
proc thr_y {name which} {global thr_term; return [lindex $thr_term($name,$which) 1]}

# Centre of a vertical metal1 line that joins a diffusion contact from outside and keeps clear of the
# gate contact
proc thr_hug {name side} {
    global thr_term
    set centre [thr_x $name top]
    set offset [expr {max(0.145, $thr_term($name,l) / 2.0 - 0.02) + 0.30}]
    if {$side eq "left"} {return [expr {$centre - $offset}]}
    return [expr {$centre + $offset}]
}

# Diffusion contact carried up or down to y as metal1 over the contact itself
proc thr_extend {name side y} {
    global thr_term
    set x [thr_x $name $side]
    set from [expr {$y > [thr_y $name $side] ? $thr_term($name,sdlow) : $thr_term($name,sdhigh)}]
    draw_rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $y
}

# Diffusion contact carried to y as locali, for jumpers that pass under metal1
proc thr_extend_li {name side y} {
    set x [thr_x $name $side]
    draw_rect locali [expr {$x - 0.085}] [thr_y $name $side] [expr {$x + 0.085}] $y
}

proc thr_draw {} {
    set width 30.8
    set height 18.0

    # LEAK COLUMN
    # Each end unit is a dummy with gate, source and drain on vss.
    set leak_x 0.45
    thr_mos dummy_bottom nfet_01v8 $leak_x 0.685 w 0.42 l 8 m 1 topc 0 botc 1
    thr_mos xleak nfet_01v8 $leak_x 1.885 w 0.42 l 8 m 1
    thr_mos xlimit nfet_01v8 $leak_x 2.855 w 0.42 l 8 m 10 poverlap 1
    thr_mos dummy_top nfet_01v8 $leak_x 13.095 w 0.42 l 8 m 1 topc 1 botc 0

    # THRESHOLD PAIR
    # xsource is the top row of the pFET stack, with its drain next to xmirror's.
    thr_mos xmirror nfet_01v8 4.45 15.5 w 1 l 4 m 1 topc 0 botc 1
    thr_mos xload pfet_01v8 9.4 9.22 w 2 l 20 m 2 poverlap 1
    thr_mos xsource pfet_01v8 9.4 14.5 w 2 l 20 m 1 topc 0 botc 1

    # LOGIC
    # Columns with each pFET above its nFET. pFET gates are contacted below and nFET gates above, so a
    # pair meets in the channel between the rows.
    foreach {name device x w l} {
        xinp1 pfet_01v8 9.95 0.42 0.5
        xinp2 pfet_01v8 11.84 1 0.15
        xsethit pfet_01v8_hvt 13.38 0.42 1
        xsetarm pfet_01v8_hvt 15.77 0.42 1
        xstp1 pfet_01v8 18.16 0.84 0.15
        xstp2 pfet_01v8 19.70 0.84 0.15
        xstfp pfet_01v8 21.54 0.42 0.15
        xarmp pfet_01v8 23.08 0.42 0.15
        xgp2 pfet_01v8 24.62 0.42 0.15
        xgp1 pfet_01v8 26.16 0.42 0.15
        xoutp pfet_01v8 27.70 1 0.15
    } {
        thr_mos $name $device $x 3.0 w $w l $l m 1 topc 0 botc 1
    }

    foreach {name x w l} {
        xinn1 10.13 0.42 0.5
        xinn2 12.02 0.5 0.15
        xstn2 19.88 0.42 0.15
        xstfn 21.72 0.42 0.15
        xarmn 23.26 0.42 0.15
        xgn2 24.80 0.84 0.15
        xgn1 26.34 0.84 0.15
        xoutn 27.88 0.5 0.15
    } {
        thr_mos $name nfet_01v8 $x [expr {2.0 - $w - 0.13}] w $w l $l m 1 topc 1 botc 0
    }

    # Between the two n-wells
    thr_mos xsense nfet_01v8 9.9 5.87 w 1 l 4 m 1 topc 1 botc 0
    thr_mos xstn1 nfet_01v8 21.15 6.45 w 0.42 l 8 m 1 topc 1 botc 0

    # CAPACITORS
    thr_cap xhold 12.0 8.4 w 9 l 9
    thr_cap xfree 22.8 0.9 w 3 l 3

    # WELLS AND TAPS
    draw_rect nwell 9.4 9.22 30.34 17.95
    draw_rect nwell 9.95 3.0 28.79 5.43
    thr_taps psd psc 0.3 [expr {$width - 0.3}] 0.13 0.52
    thr_taps nsd nsc 10.0 30.14 17.35 17.75
    thr_taps nsd nsc 10.15 28.6 4.85 5.25

    # xmirror is beyond latch-up reach of the bottom taps and has its own in the top corner.
    thr_taps psd psc 0.45 3.9 16.15 16.55

    # RAILS
    draw_rect metal1 0 0 $width 0.8
    draw_rect metal1 0 17.2 $width $height
    draw_rect metal1 10.0 4.72 29.33 5.14
    draw_pin vdd 1 metal1 0 17.2 0.8 $height
    draw_pin vss 2 metal1 0 0 0.8 0.8

    # LEAK COLUMN WIRING
    set source_x [thr_hug xlimit left]
    set drain_x [thr_hug xlimit right]
    thr_m1 $source_x 0.4 $source_x 16.35
    thr_m1 $drain_x 3.3 $drain_x 12.44
    draw_rect metal1 8.7 0.4 9.0 1.545
    draw_rect metal1 8.7 13.225 9.0 14.035
    draw_rect metal1 $source_x 13.805 0.8 14.035

    draw_contact via1 2.0 7.87
    thr_m2 0 7.87 2.0 7.87
    draw_pin nb_hold 7 metal2 0 7.62 0.5 8.12

    # THRESHOLD PAIR WIRING
    draw_rect metal1 $source_x 16.2 [thr_x xmirror left] 16.5
    draw_contact via1 5.0 [thr_y xmirror bottom]
    thr_m2 0 [thr_y xmirror bottom] 5.0 [thr_y xmirror bottom]
    draw_pin vdif 3 metal2 0 15.415 0.5 15.915

    draw_contact via1 7.75 14.68
    thr_m1 7.75 14.68 9.95 14.68
    thr_m2 0 14.68 7.75 14.68
    draw_pin pb_thr 6 metal2 0 14.43 0.5 14.93

    draw_rect metal1 [thr_x xmirror right] 16.2 [thr_x xsource left] 16.6
    draw_contact via1 9.12 16.4
    thr_m2 9.12 16.4 9.12 2.73 [thr_x xinp1 bottom] 2.73
    draw_contact via1 [thr_x xinp1 bottom] 2.73

    thr_extend xsource right 17.3
    set x [thr_hug xload left]
    thr_m1 $x 9.72 $x 14.2
    draw_contact via1 $x 14.2
    thr_m2 $x 14.2 $x 17.6
    draw_contact via1 $x 17.6

    thr_m1 [thr_hug xload right] 14.36 [thr_hug xload right] 7.9 29.0 7.9 29.0 [thr_y xstn1 top]

    # LOGIC WIRING
    foreach name {xinn1 xinn2 xarmn xgn2 xoutn} {thr_extend $name left 0.6}
    foreach name {xinp1 xinp2 xsethit xstp1 xarmp xgp2 xgp1 xoutp} {thr_extend $name left 4.9}

    # Gates of the columns, then drains joined outside the gate contacts
    foreach {top bottom} {xinn1 xinp1 xinn2 xinp2 xstn2 xstp2 xstfn xstfp xarmn xarmp xgn2 xgp2 xgn1 xgp1 xoutn xoutp} {
        thr_m1 [thr_x $top top] [thr_y $top top] [thr_x $bottom bottom] [thr_y $bottom bottom]
    }
    foreach {top bottom} {xinn1 xinp1 xinn2 xinp2 xstn2 xstp2 xarmn xarmp xgn1 xgp1 xoutn xoutp} {
        set x [thr_hug $bottom right]
        thr_m1 $x [thr_y $top right] $x [thr_y $bottom right]
    }

    # Channel hops between neighbouring columns
    set hop 2.73
    thr_m1 [thr_hug xinp1 right] $hop [thr_x xinp2 bottom] $hop
    thr_m1 [thr_hug xinp2 right] $hop [thr_x xsethit bottom] $hop [thr_x xsethit bottom] [thr_y xsethit bottom]
    thr_m1 [thr_x xstp1 bottom] [thr_y xstp1 bottom] [thr_x xstp1 bottom] $hop [thr_x xstp2 bottom] $hop
    thr_m1 [thr_hug xstp2 right] $hop [thr_x xstfp bottom] $hop [thr_x xarmp bottom] $hop
    thr_m1 [thr_hug xarmp right] $hop [thr_x xgp2 bottom] $hop
    thr_m1 [thr_hug xgp1 right] $hop [thr_x xoutp bottom] $hop

    # hold_set, st_p and gate_mid between neighbours
    thr_m1 [thr_x xsethit right] [thr_y xsethit right] [thr_x xsetarm left] [thr_y xsetarm left]
    thr_m1 [thr_x xstp1 right] [thr_y xstp1 right] [thr_x xstp2 left] [thr_y xstp2 left]
    thr_m1 [thr_x xgn2 right] [thr_y xgn2 right] [thr_x xgn1 left] [thr_y xgn1 left]

    # Jumpers in locali above the pFET row (st_p, pulse_n) and below the nFET row (st_n)
    foreach {y from to} {4.615 xstp2.left xstfp.right 4.615 xgp2.right xgp1.right 1.235 xstn2.left xstfn.left} {
        lassign [split $from .] from_name from_side
        lassign [split $to .] to_name to_side
        thr_extend_li $from_name $from_side $y
        thr_extend_li $to_name $to_side $y
        thr_li [expr {[thr_x $from_name $from_side] - 0.085}] $y [expr {[thr_x $to_name $to_side] + 0.085}] $y
    }

    # blank back to xsetarm
    set x [thr_hug xstp2 right]
    draw_contact via1 $x 1.85
    thr_m2 $x 1.85 [thr_x xsetarm bottom] 1.85
    thr_m1 [thr_x xsetarm bottom] [thr_y xsetarm bottom] [thr_x xsetarm bottom] 1.85
    draw_contact via1 [thr_x xsetarm bottom] 1.85

    # Drains of the trigger's feedback devices on the opposite rails
    draw_contact via1 [thr_x xstfp left] [thr_y xstfp left]
    thr_m2 [thr_x xstfp left] [thr_y xstfp left] [thr_x xstfp left] 0.4
    draw_contact via1 [thr_x xstfp left] 0.4
    draw_contact via1 [thr_x xstfn right] [thr_y xstfn right]
    thr_m2 [thr_x xstfn right] [thr_y xstfn right] [thr_x xstfn right] 4.93
    draw_contact via1 [thr_x xstfn right] 4.93

    # st_n from xstn1 down to its jumper
    set x [thr_x xstn1 left]
    draw_contact via1 $x [thr_y xstn1 left]
    thr_m2 $x [thr_y xstn1 left] $x 1.235
    draw_contact via1 $x 1.235
    draw_contact mcon $x 1.235

    set x [thr_hug xstn1 right]
    thr_m1 $x [thr_y xstn1 right] $x 0.4

    # free from xsense over to xstn1 and down to the trigger gates
    set x [thr_hug xsense right]
    thr_m1 $x [thr_y xsense right] $x 7.94 22.0 7.94 22.0 [thr_y xstn1 top]
    set x [thr_x xstp1 bottom]
    draw_contact via1 $x 7.94
    thr_m2 $x 7.94 $x [thr_y xstp1 bottom]
    draw_contact via1 $x [thr_y xstp1 bottom]

    # limit from the leak column
    thr_m1 $drain_x [thr_y xsense left] [thr_x xsense left] [thr_y xsense left]

    # hold from xleak across the top of the logic
    set hold_y 8.6
    set x [expr {[thr_x xoutp left] - 0.32}]
    thr_m1 [thr_x xleak right] [thr_y xleak right] 9.58 [thr_y xleak right] 9.58 3.2
    draw_contact via1 9.58 3.2
    thr_m2 9.58 3.2 9.58 $hold_y $x $hold_y $x [thr_y xgp1 bottom] [thr_x xgp1 bottom] [thr_y xgp1 bottom]
    draw_contact via1 [thr_x xgp1 bottom] [thr_y xgp1 bottom]
    draw_contact via1 12.0 [thr_y xsense top]
    thr_m2 12.0 [thr_y xsense top] 12.0 $hold_y
    draw_contact via1 [thr_x xsetarm right] [thr_y xsetarm right]
    thr_m2 [thr_x xsetarm right] [thr_y xsetarm right] [thr_x xsetarm right] $hold_y

    # Second vdd feed, for the pFET row bus
    draw_contact via1 29.1 4.93
    thr_m2 29.1 4.93 29.1 17.6
    draw_contact via1 29.1 17.6

    # CAPACITOR PLATES
    # Each top plate leaves on metal4 to a metal3 island 1.34 um clear of the MIM, then drops to metal2.
    draw_rect metal4 12.83 6.785 13.17 9.2
    draw_rect metal3 12.75 6.7 13.25 7.2
    thr_via3 13.0 6.95
    draw_contact via2 13.0 6.95
    thr_m2 13.0 6.95 13.0 $hold_y
    draw_contact via2 22.6 17.55
    draw_contact via1 22.6 17.55

    draw_rect metal4 23.83 3.8 24.17 5.915
    draw_rect metal3 23.75 5.5 24.25 6.0
    thr_via3 24.0 5.75
    draw_contact via2 24.0 5.75
    thr_m2 24.0 5.75 24.0 [thr_y xstn1 top]
    draw_contact via1 24.0 [thr_y xstn1 top]
    draw_contact via2 27.2 1.2
    thr_m2 27.2 1.2 27.2 0.4
    draw_contact via1 27.2 0.4

    # OUTPUT PINS
    set x [thr_hug xgp1 right]
    draw_contact via1 $x 2.0
    thr_m2 $x 2.0 $width 2.0
    draw_pin pulse_n 5 metal2 [expr {$width - 0.5}] 1.75 $width 2.25
    set x [thr_hug xoutp right]
    draw_contact via1 $x 3.2
    thr_m2 $x 3.2 $width 3.2
    draw_pin pulse 4 metal2 [expr {$width - 0.5}] 2.95 $width 3.45
}

draw_cell threshold thr_draw
