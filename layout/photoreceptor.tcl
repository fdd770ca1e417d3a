# PROCEDURES

proc photo_units {value} {
    return [expr {int(round($value * 200.0))}]
}

proc photo_rect {layer x0 y0 x1 y1} {
    box values [photo_units $x0] [photo_units $y0] [photo_units $x1] [photo_units $y1]
    paint $layer
}

proc photo_hwire {layer y x0 x1 {width 0.23}} {
    set half [expr {$width / 2.0}]
    photo_rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc photo_vwire {layer x y0 y1 {width 0.23}} {
    set half [expr {$width / 2.0}]
    photo_rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Contact with its metal pads, centred on (x, y)
proc photo_via {type x y} {
    set sizes {mcon {0.17 locali 0.17 metal1 0.29} via1 {0.26 metal1 0.32 metal2 0.32}
               via2 {0.28 metal2 0.37 metal3 0.33} via3 {0.32 metal3 0.38 metal4 0.45}}
    lassign [dict get $sizes $type] cut lower lower_size upper upper_size
    foreach {layer size} [list $lower $lower_size $upper $upper_size $type $cut] {
        set half [expr {$size / 2.0}]
        photo_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Device from the kit generator, its origin moved to (x, y)
proc photo_device {name type x y args} {
    set instance photo_$name
    box values 0 0 0 0
    magic::gencell sky130::$type $instance {*}$args
    set outline [instance list abutment $instance]
    set dx [expr {[photo_units $x] - ([lindex $outline 0] + [lindex $outline 2]) / 2}]
    set dy [expr {[photo_units $y] - ([lindex $outline 1] + [lindex $outline 3]) / 2}]
    select cell $instance
    set bounds [box values]
    move to [expr {[lindex $bounds 0] + $dx}] [expr {[lindex $bounds 1] + $dy}]
    select clear
}

# Unit MIM turned so that its bottom plate contact faces up, plate's lower-left corner at (x, y)
proc photo_mim {name x y} {
    set instance photo_$name
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w 6 l 6
    select cell $instance
    rotate 270
    set outline [instance list abutment $instance]
    set dx [expr {[photo_units $x] - [lindex $outline 0]}]
    set dy [expr {[photo_units $y] - [lindex $outline 1]}]
    set bounds [box values]
    move to [expr {[lindex $bounds 0] + $dx}] [expr {[lindex $bounds 1] + $dy}]
    select clear
}

proc photo_pin {name index layer x0 y0 x1 y1} {
    photo_rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# CELL

proc photo_draw {} {
    set width 24.0
    set height 24.0

    # RAILS

    photo_pin vss 2 metal1 0 0 $width 0.8
    photo_pin vdd 1 metal1 0 [expr {$height - 0.8}] $width $height

    # AMPLIFIER AND SOURCES

    set nmos sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set pmos sky130_fd_pr__pfet_01v8

    photo_device xinput $nmos 5.015 1.63 w 1 l 8 nf 1 m 1 botc 0 viagb 100
    photo_device xrise_source $nmos 13.385 1.73 w 1.2 l 4 nf 1 m 1 botc 0 viagb 100
    photo_device xfall_source $nmos 19.315 1.73 w 1.2 l 4 nf 1 m 1 botc 0 viagb 100

    photo_device xfeedback $nlvt 3.015 8.13 w 6 l 4 nf 1 m 1 botc 0
    photo_device xcascode $nmos 7.445 8.13 w 6 l 1 nf 1 m 1 topc 0
    photo_device xrise_follower $nlvt 12.42 7.63 w 5 l 2 nf 2 m 1 botc 0
    photo_device xfall_follower $nlvt 18.64 7.63 w 5 l 2 nf 2 m 1 botc 0

    # ADAPTIVE ELEMENT SENSE DEVICES

    photo_device xrise_sense $nlvt 11.015 14.59 w 0.42 l 20 nf 1 m 1 botc 0
    photo_device xfall_sense $nlvt 11.715 16.89 w 0.42 l 20 nf 1 m 1 botc 0

    # LOAD AND MIRROR

    photo_device xload $pmos 3.015 22.345 w 1 l 4 nf 1 m 1 topc 0 viagt 100
    photo_device xrise_copy $pmos 8.945 22.635 w 0.42 l 4 nf 1 m 1 topc 0 viagt 100
    photo_device xrise_diode $pmos 14.875 22.635 w 0.42 l 4 nf 1 m 1 topc 0 viagt 100

    # SUBSTRATE TIES
    # The guard rings of the inner rows reach vss through li bridges to the rings on the rail.

    photo_rect locali 2.9 2.76 3.2 4.5
    photo_rect locali 6.4 2.76 6.7 4.5
    photo_rect locali 12.8 2.96 13.1 4.5
    photo_rect locali 18.9 2.96 19.2 4.5
    photo_rect locali 3.5 11.76 3.8 13.75
    photo_rect locali 4.0 15.43 4.3 16.05

    # SOURCES TO RAILS

    foreach x {0.87 11.24 17.17} {
        photo_vwire metal1 $x 0.7 1.1
    }
    foreach x {0.87 6.8 17.02} {
        photo_vwire metal1 $x 22.9 23.3
    }

    # CASCODE

    photo_via via1 9.16 1.3
    photo_via via1 8.09 5.6
    photo_hwire metal2 1.3 8.09 9.16
    photo_vwire metal2 8.09 1.3 5.6

    # PD

    photo_vwire metal1 0.87 3.35 5.2
    photo_hwire metal1 3.35 0.25 1.7
    photo_vwire metal1 1.585 2.25 3.35
    photo_via via1 0.4 3.35
    photo_pin pd 3 metal2 0 3.1 0.6 3.6

    # NB_CAS

    photo_pin nb_cas 8 metal2 0 3.75 1.46 4.25
    photo_via via1 1.3 4.0
    photo_hwire metal1 4.0 1.14 9.56
    photo_vwire metal1 7.445 4.0 5.01
    photo_via via1 9.4 4.0
    photo_vwire metal2 9.4 2.45 4.0
    photo_via via1 9.4 2.45
    photo_hwire metal1 2.45 9.24 21.295

    # RISE_TAIL

    photo_via via1 15.53 1.3
    photo_vwire metal2 15.53 1.3 13.45
    photo_via via1 15.53 3.35
    photo_hwire metal1 3.35 10.015 15.69
    photo_vwire metal1 10.13 3.35 5.2
    photo_vwire metal1 14.71 3.35 5.2
    photo_via via1 15.53 13.45
    photo_hwire metal1 13.45 0.755 15.69
    photo_vwire metal1 0.87 13.45 14.4

    # FALL_TAIL

    photo_via via1 21.46 1.3
    photo_hwire metal2 1.3 21.46 21.9
    photo_vwire metal2 21.9 1.3 16.735
    photo_via via1 21.9 3.35
    photo_hwire metal1 3.35 16.235 22.06
    photo_vwire metal1 16.35 3.35 5.2
    photo_vwire metal1 20.93 3.35 5.2
    photo_via via1 21.9 16.735

    # VDD

    foreach {x y} {5.16 10.5 12.42 9.5 18.64 9.5} {
        photo_via via1 $x $y
        photo_vwire metal2 $x $y 12.85
        photo_via via1 $x 12.85
    }
    photo_hwire metal1 12.85 5.0 18.8
    photo_via via1 13.3 12.85
    photo_vwire metal2 13.3 12.85 23.6
    photo_via via1 13.3 23.6

    # FB

    photo_vwire metal1 3.0 11.25 12.2
    photo_hwire metal1 12.2 2.885 23.75
    photo_via via1 23.6 12.2
    photo_pin fb 6 metal2 23.3 11.95 $width 12.45

    # FOLLOWER GATES

    photo_hwire metal1 10.25 10.295 14.545
    photo_hwire metal1 10.25 16.515 20.765

    # VPR

    photo_via via1 6.8 10.9
    photo_vwire metal2 6.8 10.9 14.92
    photo_via via1 6.8 14.92
    photo_via via1 5.16 14.92
    photo_vwire metal2 5.16 14.92 22.5
    photo_via via1 5.16 22.5
    photo_via via1 19.5 10.25
    photo_vwire metal2 19.5 10.25 14.92
    photo_via via1 19.5 14.92
    photo_hwire metal1 14.92 20.9 23.75
    photo_via via1 23.6 14.92
    photo_pin vpr 4 metal2 23.3 14.67 $width 15.17

    # VFB

    photo_via via1 11.09 10.25
    photo_vwire metal2 11.09 10.25 22.815
    photo_via via1 11.09 17.22
    photo_via via1 11.09 22.815
    photo_rect metal1 1.455 16.8 1.9 17.335
    photo_hwire metal1 17.22 21.6 23.75
    photo_via via1 23.6 17.22
    photo_pin vfb 5 metal2 23.1 16.97 $width 17.47

    # RISE_MIRROR

    photo_via via1 21.16 14.435
    photo_vwire metal2 21.16 14.435 19.2
    photo_via via1 21.16 19.2
    photo_hwire metal1 19.2 16.385 21.32
    photo_vwire metal1 16.5 19.2 22.285
    photo_hwire metal1 22.285 6.965 16.855
    photo_rect metal1 12.615 22.17 12.95 22.75

    # PB_PR

    photo_via via1 1.5 21.705
    photo_pin pb_pr 7 metal2 0 21.455 1.66 21.955

    # DIVIDER
    # C1 takes the middle column and C2 both outer ones. Units in a column share one merged bottom plate.
    # The 7.85 um row pitch keeps each unit's bottom plate contact (metal4) 0.4 um from the next top plate.

    set columns {3.3 {xc2a xc2b xc2c} 10.95 {xc1a xc1b xc1c} 18.6 {xc2d xc2e xc2f}}
    set rows {4.15 12.0 19.85}
    foreach {x names} $columns {
        foreach name $names y $rows {
            photo_mim $name [expr {$x - 3.2}] [expr {$y - 3.93}]
        }
    }

    foreach y $rows {
        photo_rect metal4 1.0 [expr {$y - 1.3}] 22.3 [expr {$y - 0.3}]
    }
    photo_rect metal4 22.05 2.8 23.55 19.6

    # Bottom plates down through the end contact band of the middle row
    photo_via via1 8.5 14.92
    photo_rect metal2 8.315 14.76 8.685 15.435
    photo_via via2 8.5 15.25
    foreach x {3.0 17.5} {
        photo_via mcon $x 15.43
        photo_via via1 $x 15.43
        photo_rect metal2 [expr {$x - 0.185}] 14.965 [expr {$x + 0.185}] 15.6
        photo_via via2 $x 15.15
    }

    # Top plates down to the vfb pin, on a metal3 island 1.3 um clear of the bottom plates
    photo_via via2 23.3 17.22
    photo_rect metal3 23.1 16.9 23.52 18.15
    photo_via via3 23.31 17.85

    property FIXED_BBOX "0 0 [photo_units $width] [photo_units $height]"
}

# BUILD

set photo_saved_units [units]
set photo_saved_snap [snap]

# A cell left from an earlier run in this session is drawn again from nothing
if {[cellname list exists photoreceptor] ne "0"} {
    cellname delete photoreceptor
}
cellname create photoreceptor
load photoreceptor
units internal
snap internal

photo_draw

writeall force photoreceptor {*}[cellname list children photoreceptor]
snap $photo_saved_snap
units $photo_saved_units
