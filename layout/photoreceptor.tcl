source [file join [file dirname [info script]] draw.tcl]

# CELL

proc photo_draw {} {
    set width 24.0
    set height 24.0

    # RAILS

    draw_pin vss 2 metal1 0 0 $width 0.8
    draw_pin vdd 1 metal1 0 [expr {$height - 0.8}] $width $height

    # AMPLIFIER AND SOURCES

    set nmos sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set pmos sky130_fd_pr__pfet_01v8

    draw_centred photo_xinput $nmos 5.015 1.63 w 1 l 8 nf 1 m 1 botc 0 viagb 100
    draw_centred photo_xrise_source $nmos 13.385 1.73 w 1.2 l 4 nf 1 m 1 botc 0 viagb 100
    draw_centred photo_xfall_source $nmos 19.315 1.73 w 1.2 l 4 nf 1 m 1 botc 0 viagb 100

    draw_centred photo_xfeedback $nlvt 3.015 8.13 w 6 l 4 nf 1 m 1 botc 0
    draw_centred photo_xcascode $nmos 7.445 8.13 w 6 l 1 nf 1 m 1 topc 0
    draw_centred photo_xrise_follower $nlvt 12.42 7.63 w 5 l 2 nf 2 m 1 botc 0
    draw_centred photo_xfall_follower $nlvt 18.64 7.63 w 5 l 2 nf 2 m 1 botc 0

    # ADAPTIVE ELEMENT SENSE DEVICES

    draw_centred photo_xrise_sense $nlvt 11.015 14.59 w 0.42 l 20 nf 1 m 1 botc 0
    draw_centred photo_xfall_sense $nlvt 11.715 16.89 w 0.42 l 20 nf 1 m 1 botc 0

    # LOAD AND MIRROR

    draw_centred photo_xload $pmos 3.015 22.345 w 1 l 4 nf 1 m 1 topc 0 viagt 100
    draw_centred photo_xrise_copy $pmos 8.945 22.635 w 0.42 l 4 nf 1 m 1 topc 0 viagt 100
    draw_centred photo_xrise_diode $pmos 14.875 22.635 w 0.42 l 4 nf 1 m 1 topc 0 viagt 100

    # SUBSTRATE TIES
    # The guard rings of the inner rows reach vss through li bridges to the rings on the rail.

    draw_rect locali 2.9 2.76 3.2 4.5
    draw_rect locali 6.4 2.76 6.7 4.5
    draw_rect locali 12.8 2.96 13.1 4.5
    draw_rect locali 18.9 2.96 19.2 4.5
    draw_rect locali 3.5 11.76 3.8 13.75
    draw_rect locali 4.0 15.43 4.3 16.05

    # SOURCES TO RAILS

    foreach x {0.87 11.24 17.17} {
        draw_vwire metal1 $x 0.7 1.1
    }
    foreach x {0.87 6.8 17.02} {
        draw_vwire metal1 $x 22.9 23.3
    }

    # CASCODE

    draw_contact via1 9.16 1.3
    draw_contact via1 8.09 5.6
    draw_hwire metal2 1.3 8.09 9.16
    draw_vwire metal2 8.09 1.3 5.6

    # PD

    draw_vwire metal1 0.87 3.35 5.2
    draw_hwire metal1 3.35 0.25 1.7
    draw_vwire metal1 1.585 2.25 3.35
    draw_contact via1 0.4 3.35
    draw_pin pd 3 metal2 0 3.1 0.6 3.6

    # NB_CAS

    draw_pin nb_cas 8 metal2 0 3.75 1.46 4.25
    draw_contact via1 1.3 4.0
    draw_hwire metal1 4.0 1.14 9.56
    draw_vwire metal1 7.445 4.0 5.01
    draw_contact via1 9.4 4.0
    draw_vwire metal2 9.4 2.45 4.0
    draw_contact via1 9.4 2.45
    draw_hwire metal1 2.45 9.24 21.295

    # RISE_TAIL

    draw_contact via1 15.53 1.3
    draw_vwire metal2 15.53 1.3 13.45
    draw_contact via1 15.53 3.35
    draw_hwire metal1 3.35 10.015 15.69
    draw_vwire metal1 10.13 3.35 5.2
    draw_vwire metal1 14.71 3.35 5.2
    draw_contact via1 15.53 13.45
    draw_hwire metal1 13.45 0.755 15.69
    draw_vwire metal1 0.87 13.45 14.4

    # FALL_TAIL

    draw_contact via1 21.46 1.3
    draw_hwire metal2 1.3 21.46 21.9
    draw_vwire metal2 21.9 1.3 16.735
    draw_contact via1 21.9 3.35
    draw_hwire metal1 3.35 16.235 22.06
    draw_vwire metal1 16.35 3.35 5.2
    draw_vwire metal1 20.93 3.35 5.2
    draw_contact via1 21.9 16.735

    # VDD

    foreach {x y} {5.16 10.5 12.42 9.5 18.64 9.5} {
        draw_contact via1 $x $y
        draw_vwire metal2 $x $y 12.85
        draw_contact via1 $x 12.85
    }
    draw_hwire metal1 12.85 5.0 18.8
    draw_contact via1 13.3 12.85
    draw_vwire metal2 13.3 12.85 23.6
    draw_contact via1 13.3 23.6

    # FB

    draw_vwire metal1 3.0 11.25 12.2
    draw_hwire metal1 12.2 2.885 23.75
    draw_contact via1 23.6 12.2
    draw_pin fb 6 metal2 23.3 11.95 $width 12.45

    # FOLLOWER GATES

    draw_hwire metal1 10.25 10.295 14.545
    draw_hwire metal1 10.25 16.515 20.765

    # VPR

    draw_contact via1 6.8 10.9
    draw_vwire metal2 6.8 10.9 14.92
    draw_contact via1 6.8 14.92
    draw_contact via1 5.16 14.92
    draw_vwire metal2 5.16 14.92 22.5
    draw_contact via1 5.16 22.5
    draw_contact via1 19.5 10.25
    draw_vwire metal2 19.5 10.25 14.92
    draw_contact via1 19.5 14.92
    draw_hwire metal1 14.92 20.9 23.75
    draw_contact via1 23.6 14.92
    draw_pin vpr 4 metal2 23.3 14.67 $width 15.17

    # VFB

    draw_contact via1 11.09 10.25
    draw_vwire metal2 11.09 10.25 22.815
    draw_contact via1 11.09 17.22
    draw_contact via1 11.09 22.815
    draw_rect metal1 1.455 16.8 1.9 17.335
    draw_hwire metal1 17.22 21.6 23.75
    draw_contact via1 23.6 17.22
    draw_pin vfb 5 metal2 23.1 16.97 $width 17.47

    # RISE_MIRROR

    draw_contact via1 21.16 14.435
    draw_vwire metal2 21.16 14.435 19.2
    draw_contact via1 21.16 19.2
    draw_hwire metal1 19.2 16.385 21.32
    draw_vwire metal1 16.5 19.2 22.285
    draw_hwire metal1 22.285 6.965 16.855
    draw_rect metal1 12.615 22.17 12.95 22.75

    # PB_PR

    draw_contact via1 1.5 21.705
    draw_pin pb_pr 7 metal2 0 21.455 1.66 21.955

    # DIVIDER
    # C1 takes the middle column and C2 both outer ones. Units in a column share one merged bottom plate.
    # The 7.85 um row pitch keeps each unit's bottom plate contact (metal4) 0.4 um from the next top plate.

    set columns {3.3 {xc2a xc2b xc2c} 10.95 {xc1a xc1b xc1c} 18.6 {xc2d xc2e xc2f}}
    set rows {4.15 12.0 19.85}
    foreach {x names} $columns {
        foreach name $names y $rows {
            draw_mim photo_$name 6 270 [expr {$x - 3.2}] [expr {$y - 3.93}]
        }
    }

    foreach y $rows {
        draw_rect metal4 1.0 [expr {$y - 1.3}] 22.3 [expr {$y - 0.3}]
    }
    draw_rect metal4 22.05 2.8 23.55 19.6

    # Bottom plates down through the end contact band of the middle row
    draw_contact via1 8.5 14.92
    draw_rect metal2 8.315 14.76 8.685 15.435
    draw_contact via2 8.5 15.25
    foreach x {3.0 17.5} {
        draw_contact mcon $x 15.43
        draw_contact via1 $x 15.43
        draw_rect metal2 [expr {$x - 0.185}] 14.965 [expr {$x + 0.185}] 15.6
        draw_contact via2 $x 15.15
    }

    # Top plates down to the vfb pin, on a metal3 island 1.3 um clear of the bottom plates
    draw_contact via2 23.3 17.22
    draw_rect metal3 23.1 16.9 23.52 18.15
    draw_contact via3 23.31 17.85

    property FIXED_BBOX "0 0 [draw_i $width] [draw_i $height]"
}

# BUILD

draw_cell photoreceptor photo_draw
