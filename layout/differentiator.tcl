source [file join [file dirname [info script]] draw.tcl]

# CELL

proc dif_draw {} {
    set width 36.0
    set height 24.0

    # RAILS

    draw_pin vss 2 metal1 0 0 $width 0.8
    draw_pin vdd 1 metal1 0 [expr {$height - 0.8}] $width $height

    # DEVICES

    set nmos sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set pmos sky130_fd_pr__pfet_01v8

    draw_centred dif_xload $nmos 2.015 1.63 w 1 l 2 nf 1 m 1 botc 0 viagb 100
    draw_centred dif_xloadout $nmos 5.945 1.63 w 1 l 2 nf 1 m 1 botc 0 viagb 100
    draw_centred dif_xsink $nmos 9.875 3.13 w 4 l 2 nf 1 m 1 botc 0 viagb 100
    draw_centred dif_xrise $nmos 14.805 1.63 w 1 l 4 nf 1 m 1 botc 0 viagb 100
    draw_centred dif_xfold $nmos 20.735 1.63 w 1 l 4 nf 1 m 1 botc 0 viagb 100
    draw_centred dif_xdif $nmos 26.665 1.63 w 1 l 4 nf 1 m 1 botc 0 viagb 100

    draw_centred dif_xfollow $nlvt 10.375 9.13 w 4 l 1 nf 1 m 1 botc 0
    draw_centred dif_xfall $nmos 20.735 4.63 w 1 l 4 nf 1 m 1 botc 0

    draw_centred dif_xtail $pmos 2.015 21.845 w 2 l 2 nf 1 m 1 topc 0 viagt 100
    draw_centred dif_xinp $pmos 5.445 20.845 w 4 l 1 nf 1 m 1 topc 0 viagt 100
    draw_centred dif_xinn $pmos 8.375 20.845 w 4 l 1 nf 1 m 1 topc 0 viagt 100
    draw_centred dif_xsum $pmos 25.025 22.345 w 1 l 4 nf 1 m 1 topc 0 viagt 100
    draw_centred dif_xcopy $pmos 30.955 22.345 w 1 l 4 nf 1 m 1 topc 0 viagt 100

    # SUBSTRATE TIES

    draw_rect locali 9.5 5.76 9.8 6.5
    draw_rect locali 20.5 2.76 20.8 3.5

    # SOURCES TO RAILS

    foreach x {0.87 4.8 8.73 12.66 18.59 24.52} {
        draw_vwire metal1 $x 0.7 1.1
    }
    foreach x {0.87 27.17 33.1} {
        draw_vwire metal1 $x 22.9 23.3
    }

    # TAIL

    foreach x {3.16 4.8 7.73} {
        draw_contact via1 $x 22.6
    }
    draw_hwire metal2 22.6 3.16 7.73 0.2

    # MIRROR

    draw_contact via1 6.09 19.4
    draw_vwire metal2 6.09 3.3 19.4 0.2
    draw_contact via1 6.09 3.3
    draw_hwire metal1 3.3 1.885 6.205
    draw_vwire metal1 2.0 2.25 3.3
    draw_vwire metal1 5.9 2.25 3.3
    draw_rect metal1 2.9 1.8 3.275 2.365

    # VO

    draw_contact via1 7.09 1.4
    draw_vwire metal2 7.09 1.4 3.8 0.2
    draw_hwire metal2 3.8 7.09 9.02 0.2
    draw_vwire metal2 9.02 3.8 19.4 0.2
    draw_contact via1 9.02 19.4
    draw_contact via1 9.02 17.2
    draw_hwire metal1 17.2 8.9 35.75
    draw_contact via1 35.6 17.2
    draw_pin vo 5 metal2 35.1 16.95 $width 17.45

    # VC

    draw_contact via2 11.02 1.05
    draw_contact via1 11.02 1.6
    draw_vwire metal2 11.02 1.05 16.5 0.2
    draw_contact via1 11.02 7.4
    draw_contact via1 11.02 16.5
    draw_hwire metal1 16.5 8.26 11.18
    draw_vwire metal1 8.375 16.5 18.705

    # VG

    draw_hwire metal1 11.25 10.8 35.75
    draw_contact via1 35.6 11.25
    draw_pin vg 6 metal2 35.4 11.0 $width 11.5

    # VB

    draw_hwire metal1 2.25 12.825 22.715
    draw_rect metal1 16.7 1.8 17.065 2.365
    draw_contact via1 17.77 2.25
    draw_vwire metal2 17.77 2.25 16.5 0.2
    draw_contact via1 18.59 4.4
    draw_hwire metal2 4.4 17.77 18.59 0.2
    draw_contact via1 17.77 16.5
    draw_hwire metal1 16.5 17.61 24.6

    # VSUM

    foreach y {1.4 4.4 22.5} {
        draw_contact via1 22.88 $y
    }
    draw_vwire metal2 22.88 1.4 22.5 0.2
    draw_rect metal1 22.765 21.59 23.2 22.2
    draw_hwire metal1 21.705 23.045 32.935

    # VDIF

    draw_rect metal1 28.55 1.8 28.925 2.365
    foreach y {1.4 12.0 22.5} {
        draw_contact via1 28.81 $y
    }
    draw_vwire metal2 28.81 1.4 22.5 0.2
    draw_hwire metal1 12.0 28.65 35.75
    draw_contact via1 35.6 12.0
    draw_pin vdif 4 metal2 35.4 11.75 $width 12.25

    # VDD

    draw_contact via1 9.73 10.6
    draw_vwire metal2 9.73 10.6 23.6 0.2
    draw_contact via1 9.73 23.6

    # VPR
    # The pin sits at the height of the photoreceptor's vpr pin.

    draw_contact via1 0.4 14.92
    draw_hwire metal1 14.92 0.25 5.6
    draw_contact via1 5.445 14.92
    draw_vwire metal2 5.445 14.92 18.705 0.2
    draw_contact via1 5.445 18.705
    draw_pin vpr 3 metal2 0 14.67 0.6 15.17

    # BIAS

    draw_hwire metal2 14.2 0 1.5 0.2
    draw_vwire metal2 1.5 14.2 20.705 0.2
    draw_contact via1 1.5 20.705
    draw_pin pb_diff 7 metal2 0 13.95 0.6 14.45

    draw_hwire metal1 5.25 0.25 8.95
    draw_contact via1 0.4 5.25
    draw_pin nb_diff 8 metal2 0 5.0 0.6 5.5

    draw_hwire metal1 6.2 0.25 19.115
    draw_vwire metal1 19.0 5.25 6.2
    draw_contact via1 0.4 6.2
    draw_pin nb_rect 9 metal2 0 5.95 0.6 6.45

    # CAPACITORS
    # xcap fills the left of the block and xslew the right. Their top plates come down on metal3 islands
    # in the corner above xslew, which keeps the 1.2 um that the kit asks between them and any bottom plate.

    draw_mim dif_xcap 22 90 0 1.53
    draw_mim dif_xslew 12 90 23.6 1.53

    # xslew bottom plate to vss
    draw_contact via2 31.0 1.05
    draw_contact via1 31.0 0.4
    draw_rect metal2 30.815 0.24 31.185 1.235

    # xcap top plate to vb
    draw_contact via1 24.45 16.5
    draw_contact via2 24.15 16.5
    draw_rect metal2 23.915 16.3 24.635 16.7
    draw_rect metal3 23.9 16.2 24.6 17.6
    draw_contact via3 24.25 17.25
    draw_rect metal4 21.5 16.9 24.7 17.6

    # xslew top plate to vo
    draw_contact via2 35.3 17.2
    draw_rect metal3 35.1 16.9 35.55 18.15
    draw_contact via3 35.31 17.85
    draw_rect metal4 34.5 13.0 35.56 18.3

    property FIXED_BBOX "0 0 [draw_i $width] [draw_i $height]"
}

# BUILD

draw_cell differentiator dif_draw
