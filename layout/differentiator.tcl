# PROCEDURES

proc dif_units {value} {
    return [expr {int(round($value * 200.0))}]
}

proc dif_rect {layer x0 y0 x1 y1} {
    box values [dif_units $x0] [dif_units $y0] [dif_units $x1] [dif_units $y1]
    paint $layer
}

proc dif_hwire {layer y x0 x1 {width 0.23}} {
    set half [expr {$width / 2.0}]
    dif_rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc dif_vwire {layer x y0 y1 {width 0.23}} {
    set half [expr {$width / 2.0}]
    dif_rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Contact with its metal pads, centred on (x, y)
proc dif_via {type x y} {
    set sizes {mcon {0.17 locali 0.17 metal1 0.29} via1 {0.26 metal1 0.32 metal2 0.32}
               via2 {0.28 metal2 0.37 metal3 0.33} via3 {0.32 metal3 0.38 metal4 0.45}}
    lassign [dict get $sizes $type] cut lower lower_size upper upper_size
    foreach {layer size} [list $lower $lower_size $upper $upper_size $type $cut] {
        set half [expr {$size / 2.0}]
        dif_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Device from the kit generator, its origin moved to (x, y)
proc dif_device {name type x y args} {
    set instance dif_$name
    box values 0 0 0 0
    magic::gencell sky130::$type $instance {*}$args
    set outline [instance list abutment $instance]
    set dx [expr {[dif_units $x] - ([lindex $outline 0] + [lindex $outline 2]) / 2}]
    set dy [expr {[dif_units $y] - ([lindex $outline 1] + [lindex $outline 3]) / 2}]
    select cell $instance
    set bounds [box values]
    move to [expr {[lindex $bounds 0] + $dx}] [expr {[lindex $bounds 1] + $dy}]
    select clear
}

# MIM turned so that its bottom plate contact faces down, plate's lower-left corner at (x, y)
proc dif_mim {name size x y} {
    set instance dif_$name
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w $size l $size
    select cell $instance
    rotate 90
    set outline [instance list abutment $instance]
    set dx [expr {[dif_units $x] - [lindex $outline 0]}]
    set dy [expr {[dif_units $y] - [lindex $outline 1]}]
    set bounds [box values]
    move to [expr {[lindex $bounds 0] + $dx}] [expr {[lindex $bounds 1] + $dy}]
    select clear
}

proc dif_pin {name index layer x0 y0 x1 y1} {
    dif_rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# CELL

proc dif_draw {} {
    set width 36.0
    set height 24.0

    # RAILS

    dif_pin vss 2 metal1 0 0 $width 0.8
    dif_pin vdd 1 metal1 0 [expr {$height - 0.8}] $width $height

    # DEVICES

    set nmos sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set pmos sky130_fd_pr__pfet_01v8

    dif_device xload $nmos 2.015 1.63 w 1 l 2 nf 1 m 1 botc 0 viagb 100
    dif_device xloadout $nmos 5.945 1.63 w 1 l 2 nf 1 m 1 botc 0 viagb 100
    dif_device xsink $nmos 9.875 3.13 w 4 l 2 nf 1 m 1 botc 0 viagb 100
    dif_device xrise $nmos 14.805 1.63 w 1 l 4 nf 1 m 1 botc 0 viagb 100
    dif_device xfold $nmos 20.735 1.63 w 1 l 4 nf 1 m 1 botc 0 viagb 100
    dif_device xdif $nmos 26.665 1.63 w 1 l 4 nf 1 m 1 botc 0 viagb 100

    dif_device xfollow $nlvt 10.375 9.13 w 4 l 1 nf 1 m 1 botc 0
    dif_device xfall $nmos 20.735 4.63 w 1 l 4 nf 1 m 1 botc 0

    dif_device xtail $pmos 2.015 21.845 w 2 l 2 nf 1 m 1 topc 0 viagt 100
    dif_device xinp $pmos 5.445 20.845 w 4 l 1 nf 1 m 1 topc 0 viagt 100
    dif_device xinn $pmos 8.375 20.845 w 4 l 1 nf 1 m 1 topc 0 viagt 100
    dif_device xsum $pmos 25.025 22.345 w 1 l 4 nf 1 m 1 topc 0 viagt 100
    dif_device xcopy $pmos 30.955 22.345 w 1 l 4 nf 1 m 1 topc 0 viagt 100

    # SUBSTRATE TIES

    dif_rect locali 9.5 5.76 9.8 6.5
    dif_rect locali 20.5 2.76 20.8 3.5

    # SOURCES TO RAILS

    foreach x {0.87 4.8 8.73 12.66 18.59 24.52} {
        dif_vwire metal1 $x 0.7 1.1
    }
    foreach x {0.87 27.17 33.1} {
        dif_vwire metal1 $x 22.9 23.3
    }

    # TAIL

    foreach x {3.16 4.8 7.73} {
        dif_via via1 $x 22.6
    }
    dif_hwire metal2 22.6 3.16 7.73 0.2

    # MIRROR

    dif_via via1 6.09 19.4
    dif_vwire metal2 6.09 3.3 19.4 0.2
    dif_via via1 6.09 3.3
    dif_hwire metal1 3.3 1.885 6.205
    dif_vwire metal1 2.0 2.25 3.3
    dif_vwire metal1 5.9 2.25 3.3
    dif_rect metal1 2.9 1.8 3.275 2.365

    # VO

    dif_via via1 7.09 1.4
    dif_vwire metal2 7.09 1.4 3.8 0.2
    dif_hwire metal2 3.8 7.09 9.02 0.2
    dif_vwire metal2 9.02 3.8 19.4 0.2
    dif_via via1 9.02 19.4
    dif_via via1 9.02 17.2
    dif_hwire metal1 17.2 8.9 35.75
    dif_via via1 35.6 17.2
    dif_pin vo 5 metal2 35.1 16.95 $width 17.45

    # VC

    dif_via via2 11.02 1.05
    dif_via via1 11.02 1.6
    dif_vwire metal2 11.02 1.05 16.5 0.2
    dif_via via1 11.02 7.4
    dif_via via1 11.02 16.5
    dif_hwire metal1 16.5 8.26 11.18
    dif_vwire metal1 8.375 16.5 18.705

    # VG

    dif_hwire metal1 11.25 10.8 35.75
    dif_via via1 35.6 11.25
    dif_pin vg 6 metal2 35.4 11.0 $width 11.5

    # VB

    dif_hwire metal1 2.25 12.825 22.715
    dif_rect metal1 16.7 1.8 17.065 2.365
    dif_via via1 17.77 2.25
    dif_vwire metal2 17.77 2.25 16.5 0.2
    dif_via via1 18.59 4.4
    dif_hwire metal2 4.4 17.77 18.59 0.2
    dif_via via1 17.77 16.5
    dif_hwire metal1 16.5 17.61 24.6

    # VSUM

    foreach y {1.4 4.4 22.5} {
        dif_via via1 22.88 $y
    }
    dif_vwire metal2 22.88 1.4 22.5 0.2
    dif_rect metal1 22.765 21.59 23.2 22.2
    dif_hwire metal1 21.705 23.045 32.935

    # VDIF

    dif_rect metal1 28.55 1.8 28.925 2.365
    foreach y {1.4 12.0 22.5} {
        dif_via via1 28.81 $y
    }
    dif_vwire metal2 28.81 1.4 22.5 0.2
    dif_hwire metal1 12.0 28.65 35.75
    dif_via via1 35.6 12.0
    dif_pin vdif 4 metal2 35.4 11.75 $width 12.25

    # VDD

    dif_via via1 9.73 10.6
    dif_vwire metal2 9.73 10.6 23.6 0.2
    dif_via via1 9.73 23.6

    # VPR
    # The pin sits at the height of the photoreceptor's vpr pin.

    dif_via via1 0.4 14.92
    dif_hwire metal1 14.92 0.25 5.6
    dif_via via1 5.445 14.92
    dif_vwire metal2 5.445 14.92 18.705 0.2
    dif_via via1 5.445 18.705
    dif_pin vpr 3 metal2 0 14.67 0.6 15.17

    # BIAS

    dif_hwire metal2 14.2 0 1.5 0.2
    dif_vwire metal2 1.5 14.2 20.705 0.2
    dif_via via1 1.5 20.705
    dif_pin pb_diff 7 metal2 0 13.95 0.6 14.45

    dif_hwire metal1 5.25 0.25 8.95
    dif_via via1 0.4 5.25
    dif_pin nb_diff 8 metal2 0 5.0 0.6 5.5

    dif_hwire metal1 6.2 0.25 19.115
    dif_vwire metal1 19.0 5.25 6.2
    dif_via via1 0.4 6.2
    dif_pin nb_rect 9 metal2 0 5.95 0.6 6.45

    # CAPACITORS
    # xcap fills the left of the block and xslew the right. Their top plates come down on metal3 islands
    # in the corner above xslew, which keeps the 1.2 um that the kit asks between them and any bottom plate.

    dif_mim xcap 22 0 1.53
    dif_mim xslew 12 23.6 1.53

    # xslew bottom plate to vss
    dif_via via2 31.0 1.05
    dif_via via1 31.0 0.4
    dif_rect metal2 30.815 0.24 31.185 1.235

    # xcap top plate to vb
    dif_via via1 24.45 16.5
    dif_via via2 24.15 16.5
    dif_rect metal2 23.915 16.3 24.635 16.7
    dif_rect metal3 23.9 16.2 24.6 17.6
    dif_via via3 24.25 17.25
    dif_rect metal4 21.5 16.9 24.7 17.6

    # xslew top plate to vo
    dif_via via2 35.3 17.2
    dif_rect metal3 35.1 16.9 35.55 18.15
    dif_via via3 35.31 17.85
    dif_rect metal4 34.5 13.0 35.56 18.3

    property FIXED_BBOX "0 0 [dif_units $width] [dif_units $height]"
}

# BUILD

set dif_saved_units [units]
set dif_saved_snap [snap]

# A cell left from an earlier run in this session is drawn again from nothing
if {[cellname list exists differentiator] ne "0"} {
    cellname delete differentiator
}
cellname create differentiator
load differentiator
units internal
snap internal

dif_draw

writeall force differentiator {*}[cellname list children differentiator]
snap $dif_saved_snap
units $dif_saved_units
