# MDAC switch cells

# draw a metal3 bus with a 1 um pin at each end
proc sw_bus {name x0 x1 y width} {
    set y0 [expr {$y - $width / 2.0}]
    set y1 [expr {$y + $width / 2.0}]
    wire_h metal3 $x0 $x1 $y $width flush
    pin_rect $name metal3 $x0 $y0 [expr {$x0 + 1.0}] $y1
    pin_rect $name metal3 [expr {$x1 - 1.0}] $y0 $x1 $y1
}

# draw a substrate tie row
proc sw_ptap {x0 x1 y0 y1} {
    paint_rect psc [expr {$x0 + 0.1}] $y0 [expr {$x1 - 0.1}] $y1
    paint_rect psd [expr {$x0 + 0.03}] [expr {$y0 - 0.07}] [expr {$x1 - 0.03}] [expr {$y1 + 0.07}]
    paint_rect metal1 $x0 [expr {$y0 - 0.1}] $x1 [expr {$y1 + 0.1}]
}

# draw a well tie row
# The tie stops 0.3 um short of the well ends, because NW.e asks 0.24 um of well around it.
proc sw_ntap {x0 x1 y0 y1} {
    paint_rect nsc [expr {$x0 + 0.37}] $y0 [expr {$x1 - 0.37}] $y1
    paint_rect nsd [expr {$x0 + 0.3}] [expr {$y0 - 0.07}] [expr {$x1 - 0.3}] [expr {$y1 + 0.07}]
    paint_rect metal1 $x0 [expr {$y0 - 0.1}] $x1 [expr {$y1 + 0.1}]
}

# open a cell and clear it
proc sw_begin {cell} {
    load $cell -silent
    box values -200um -200um 200um 200um
    select area
    delete
}

# look up a device size (finger width, length, fingers, NMOS cell width, strip and gate contact x)
proc sw_size {size} {
    set sizes {
        feedback  {w 5 l 0.3  nf 2 width 1.66 strips {0.15 0.83 1.51} gate {0.36 1.30}}
        reference {w 4 l 0.13 nf 1 width 0.81 strips {0.15 0.66}      gate {0.275 0.535}}
        zero      {w 4 l 0.3  nf 1 width 0.98 strips {0.15 0.83}      gate {0.36 0.62}}
        series    {w 5 l 0.3  nf 1 width 0.98 strips {0.15 0.83}      gate {0.36 0.62}}
        merge     {w 3 l 0.3  nf 2 width 1.66 strips {0.15 0.83 1.51} gate {0.36 1.30}}
    }
    return [dict get $sizes $size]
}

# place an NMOS with its gate contacts joined and a via below them
proc sw_nmos {size x y} {
    set device [sw_size $size]
    set params [dict create w [dict get $device w] l [dict get $device l] \
        nf [dict get $device nf] topc 0 botc 1 viagate 0]
    place_device sg13_lv_nmos sw_nmos_$size $params [snap $x] [snap $y]
    lassign [dict get $device gate] g0 g1
    paint_rect metal1 [expr {$x + $g0}] [expr {$y - 0.35}] [expr {$x + $g1}] [expr {$y + 0.23}]
    set xgate [expr {$x + ($g0 + $g1) / 2.0}]
    via_stack $xgate [expr {$y - 0.2}] 1 2 0.3
    return $xgate
}

# place a PMOS on the strips of an NMOS at x, gate contacts joined above
# The PMOS cell carries 0.31 um of well on each side, so it sits 0.31 um left of the NMOS.
proc sw_pmos {size x y} {
    set device [sw_size $size]
    set params [dict create w [dict get $device w] l [dict get $device l] \
        nf [dict get $device nf] topc 1 botc 0 viagate 0]
    set height [expr {[dict get $device w] + 0.68}]
    place_device sg13_lv_pmos sw_pmos_$size $params [snap [expr {$x - 0.31}]] [snap $y]
    lassign [dict get $device gate] g0 g1
    paint_rect metal1 [expr {$x + $g0}] [expr {$y + $height - 0.23}] [expr {$x + $g1}] [expr {$y + $height + 0.35}]
    set xgate [expr {$x + ($g0 + $g1) / 2.0}]
    via_stack $xgate [expr {$y + $height + 0.2}] 1 2 0.3
    return $xgate
}

# draw an NMOS and a PMOS that share their source and drain strips
# The offset puts the NMOS left edge relative to the column centre, and mirror flips the pair about it.
# Roles name the track of each strip from left to right, or {n:TRACK p:TRACK} where the two differ.
proc sw_pair {size centre offset mirror y_nmos y_pmos roles nmos_gate pmos_gate tracks} {
    set device [sw_size $size]
    set width [dict get $device width]
    if {$mirror} {
        set x [expr {$centre - $offset - $width}]
        set roles [lreverse $roles]
    } else {
        set x [expr {$centre + $offset}]
    }
    set xn [sw_nmos $size $x $y_nmos]
    set xp [sw_pmos $size $x $y_pmos]

    # drop the gates to their tracks
    set y [dict get $tracks $nmos_gate]
    wire_v metal2 $xn [expr {$y_nmos - 0.2}] $y 0.2 flush
    via_stack $xn $y 2 3 0.3
    set y [dict get $tracks $pmos_gate]
    wire_v metal2 $xp [expr {$y_pmos + [dict get $device w] + 0.88}] $y 0.2 flush
    via_stack $xp $y 2 3 0.3

    # run the strips to the band tracks
    set nmos_top [expr {$y_nmos + [dict get $device w] + 0.24}]
    set pmos_bottom [expr {$y_pmos + 0.44}]
    foreach strip [dict get $device strips] role $roles {
        set xs [expr {$x + $strip}]
        if {[llength $role] == 1} {
            wire_v metal2 $xs $nmos_top $pmos_bottom 0.2 flush
            via_stack $xs [dict get $tracks $role] 2 3 0.2
        } else {
            set yn [dict get $tracks [string range [lindex $role 0] 2 end]]
            set yp [dict get $tracks [string range [lindex $role 1] 2 end]]
            wire_v metal2 $xs $nmos_top [expr {$yn + 0.15}] 0.2 flush
            via_stack $xs $yn 2 3 0.2
            wire_v metal2 $xs $pmos_bottom [expr {$yp - 0.15}] 0.2 flush
            via_stack $xs $yp 2 3 0.2
        }
    }
}

# draw sw_top, the top-plate switches and the output reset
proc draw_sw_top {} {
    sw_begin sw_top
    set edge 10.0
    set top 28.7
    set y_nmos 5.8
    set y_pmos 16.1
    set tracks [dict create ph1e 3.1 ph1 4.5 vcm 11.9 outn 13.3 outp 13.3 \
        top_p 14.45 top_n 15.35 ph1eb 24.2 ph1b 25.6]

    # draw the rails and ties
    sw_bus vss -$edge $edge 1.0 2.0
    sw_ptap -$edge $edge 0.8 1.2
    foreach x {-8.5 -5.5 -2.5 2.5 5.5 8.5} {
        via_stack $x 1.0 1 3 0.38
    }
    sw_bus vdd -$edge $edge [expr {$top - 1.0}] 2.0
    paint_rect nwell -$edge $y_pmos $edge [expr {$y_pmos + 7.2}]
    sw_ntap -$edge $edge [expr {$y_pmos + 6.4}] [expr {$y_pmos + 6.8}]
    foreach x [list [expr {0.6 - $edge}] [expr {$edge - 0.6}]] {
        wire_v metal2 $x [expr {$y_pmos + 6.6}] [expr {$top - 1.0}] 0.3 flush
        via_stack $x [expr {$y_pmos + 6.6}] 1 2 0.3
        via_stack $x [expr {$top - 1.0}] 2 3 0.3
    }

    # draw the clock and common-mode buses
    foreach net {ph1e ph1 vcm ph1eb ph1b} {
        sw_bus $net -$edge $edge [dict get $tracks $net] 1.0
    }

    # place the switches mirrored about the axis
    # Mts is split into its two fingers, one on each side, so that both top plates see the same track.
    sw_pair feedback -6.5 -0.83 0 $y_nmos $y_pmos {top_p vcm top_p} ph1e ph1eb $tracks
    sw_pair feedback 6.5 -0.83 1 $y_nmos $y_pmos {top_n vcm top_n} ph1e ph1eb $tracks
    sw_pair series -2.0 -0.49 0 $y_nmos $y_pmos {top_p top_n} ph1e ph1eb $tracks
    sw_pair series 2.0 -0.49 1 $y_nmos $y_pmos {top_n top_p} ph1e ph1eb $tracks
    sw_pair zero 0 -0.49 0 $y_nmos $y_pmos {outn outp} ph1 ph1b $tracks

    # join the top-plate strips
    wire_h metal3 -7.5 1.76 [dict get $tracks top_p] 0.5 flush
    wire_h metal3 -1.76 7.5 [dict get $tracks top_n] 0.5 flush

    # split the output track at the reset switch
    wire_h metal3 -$edge -0.24 13.3 1.0 flush
    wire_h metal3 0.24 $edge 13.3 1.0 flush
    pin_rect outn metal3 -$edge 12.8 [expr {1.0 - $edge}] 13.8
    pin_rect outp metal3 [expr {$edge - 1.0}] 12.8 $edge 13.8

    # feed the top plates through on metal4
    foreach {net x} {top_p -4.0 top_n 4.0} {
        paint_rect metal4 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $top
        via_stack $x [dict get $tracks $net] 3 4 0.4
        pin_rect $net metal4 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
        pin_rect $net metal4 [expr {$x - 0.5}] [expr {$top - 1.0}] [expr {$x + 0.5}] $top
    }
}

# draw the feedback, zero and reference pairs of one bottom plate
proc sw_column {centre mirror side k bottom y_nmos y_pmos tracks} {
    if {$side eq "p"} {
        set out outp
        set reference_nmos dn$k
        set reference_pmos upb$k
    } else {
        set out outn
        set reference_nmos up$k
        set reference_pmos dnb$k
    }
    sw_pair zero $centre -2.75 $mirror $y_nmos $y_pmos [list $bottom vcm] mz$k mzb$k $tracks
    sw_pair feedback $centre -0.75 $mirror $y_nmos $y_pmos [list $bottom $out $bottom] fb$k fbb$k $tracks
    sw_pair reference $centre 1.93 $mirror $y_nmos $y_pmos [list $bottom {n:vrefn p:vrefp}] \
        $reference_nmos $reference_pmos $tracks
}

# draw sw_bottom, the bottom-plate switches of the eight units and their drivers
proc draw_sw_bottom {} {
    # read the kit inverters once, keeping their own layers
    if {[lsearch [cellname list allcells] sg13g2_inv_1] < 0} {
        set readonly [gds readonly]
        gds readonly true
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
        gds readonly $readonly
    }
    sw_begin sw_bottom
    set edge 48.0
    set top 39.0
    set y_driver 1.0
    set y_nmos 11.4
    set y_pmos 25.8
    set y_jog 10.05
    set rows [dict create fb 6.6 up 7.5 dn 8.4 mz 9.3 \
        vrefn 17.5 outp 18.9 outn 20.3 vcm 21.7 left 22.85 right 23.75 vrefp 24.9 \
        fbb 33.5 upb 34.4 dnb 35.3 mzb 36.2]

    # draw the rails, buses and ties
    sw_bus vss -$edge $edge 1.0 2.0
    wire_h metal3 -$edge $edge 4.8 2.0 flush
    sw_bus vdd -$edge $edge [expr {$top - 1.0}] 2.0
    foreach net {vrefn outp outn vcm vrefp} {
        sw_bus $net -$edge $edge [dict get $rows $net] 1.0
    }
    sw_ptap -$edge $edge 10.1 10.4
    paint_rect nwell -$edge $y_pmos $edge [expr {$y_pmos + 7.2}]
    sw_ntap -$edge $edge [expr {$y_pmos + 6.4}] [expr {$y_pmos + 6.8}]

    # tie the rows and the inner vdd rail at both ends
    foreach s {-1 1} {
        set x [expr {$s * ($edge - 0.6)}]
        wire_v metal2 $x 1.0 10.25 0.3 flush
        via_stack $x 1.0 2 3 0.3
        via_stack $x 10.25 1 2 0.3
        set x [expr {$s * ($edge - 1.4)}]
        wire_v metal4 $x 4.8 [expr {$top - 1.0}] 0.3 flush
        via_stack $x 4.8 3 4 0.4
        via_stack $x [expr {$top - 1.0}] 3 4 0.4
        wire_v metal2 $x [expr {$y_pmos + 6.6}] [expr {$top - 1.0}] 0.3 flush
        via_stack $x [expr {$y_pmos + 6.6}] 1 2 0.3
        via_stack $x [expr {$top - 1.0}] 2 3 0.3
    }

    # draw each unit from its centre, the side of its left column and its index
    foreach {xu left k} {-36 p 0 -12 n 1 12 p 2 36 n 3} {
        set right [expr {$left eq "p" ? "n" : "p"}]
        set s [expr {$xu < 0 ? 1 : -1}]
        set tracks [dict create vrefn 17.5 outp 18.9 outn 20.3 vcm 21.7 vrefp 24.9]
        foreach net {fb up dn mz fbb upb dnb mzb} {
            dict set tracks $net$k [dict get $rows $net]
        }
        if {$s > 0} {
            dict set tracks bot_$left$k [dict get $rows left]
            dict set tracks bot_$right$k [dict get $rows right]
        } else {
            dict set tracks bot_$left$k [dict get $rows right]
            dict set tracks bot_$right$k [dict get $rows left]
        }

        # draw the gate and plate tracks of the unit
        foreach net {fb up dn mz fbb upb dnb mzb} {
            wire_h metal3 [expr {$xu - 8.7}] [expr {$xu + 8.7}] [dict get $rows $net] 0.4 flush
        }
        wire_h metal3 [expr {$xu - 8.8}] [expr {$xu + 1.0}] [dict get $tracks bot_$left$k] 0.5 flush
        wire_h metal3 [expr {$xu - 1.0}] [expr {$xu + 8.8}] [dict get $tracks bot_$right$k] 0.5 flush

        # place the two columns and the merge switch between them
        sw_column [expr {$xu - 6}] 0 $left $k bot_$left$k $y_nmos $y_pmos $tracks
        sw_column [expr {$xu + 6}] 1 $right $k bot_$right$k $y_nmos $y_pmos $tracks
        sw_pair merge $xu -0.83 0 $y_nmos $y_pmos [list bot_p$k bot_n$k bot_p$k] mz$k mzb$k $tracks

        # bring the bottom plates up to the top edge
        foreach {xc net} [list [expr {$xu - 6}] bot_$left$k [expr {$xu + 6}] bot_$right$k] {
            set y [dict get $tracks $net]
            paint_rect metal4 [expr {$xc - 0.5}] [expr {$y - 0.25}] [expr {$xc + 0.5}] $top
            via_stack $xc $y 3 4 0.4
            pin_rect $net metal4 [expr {$xc - 0.5}] [expr {$top - 1.0}] [expr {$xc + 0.5}] $top
        }

        # place the drivers under the unit centre, mirrored in the right half
        set x [expr {$xu - 3.36}]
        foreach {net cell width input output} {fb sg13g2_inv_2 1.92 0.445 0.925 up sg13g2_inv_1 1.44 0.4675 0.97 \
                dn sg13g2_inv_1 1.44 0.4675 0.97 mz sg13g2_inv_2 1.92 0.445 0.925} {
            if {$s > 0} {
                box values ${x}um ${y_driver}um ${x}um ${y_driver}um
                getcell $cell child 0 0
            } else {
                set xm [expr {2 * $xu - $x - $width}]
                box values ${xm}um ${y_driver}um ${xm}um ${y_driver}um
                getcell $cell h child ${width}um 0
            }
            set xa [snap [expr {$xu + $s * ($x + $input - $xu)}]]
            set xy [snap [expr {$xu + $s * ($x + $output - $xu)}]]
            set x [expr {$x + $width}]

            # route the control pin to its NMOS gate track and the driver input
            set ya [expr {$y_driver + 1.685}]
            set y [dict get $rows $net]
            pin_rect $net$k metal4 [expr {$xa - 0.5}] 0 [expr {$xa + 0.5}] 1.0
            wire_v metal4 $xa 0 $y 0.3 flush
            via_stack $xa $y 3 4 0.3
            via_stack $xa $ya 1 2 0.3
            wire_v metal2 $xa $ya $y 0.2 flush
            via_stack $xa $y 2 3 0.3

            # route the driver output up to its PMOS gate track
            set yo [expr {$y_driver + 2.6}]
            via_stack $xy $yo 1 2 0.3
            wire_v metal2 $xy $yo $y_jog 0.2 flush
            via_stack $xy $y_jog 2 3 0.3
            via_stack $xy $y_jog 3 4 0.3
            paint_rect metal3 [expr {$xy - 0.15}] [expr {$y_jog - 0.24}] [expr {$xy + 0.15}] [expr {$y_jog + 0.24}]
            set y [dict get $rows ${net}b]
            wire_v metal4 $xy $y_jog $y 0.3 flush
            via_stack $xy $y 3 4 0.3
        }

        # extend the driver rails and tie them to the metal3 rails
        foreach y [list $y_driver [expr {$y_driver + 3.78}]] {
            paint_rect metal1 [expr {$xu - 4.6}] [expr {$y - 0.22}] [expr {$xu + 4.6}] [expr {$y + 0.22}]
            via_stack [expr {$xu - 4.2}] $y 1 3 0.38
            via_stack [expr {$xu + 4.2}] $y 1 3 0.38
        }
    }
}
