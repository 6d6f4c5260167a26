# Capacitor array of the MDAC core

# set the unit grid
set array_pitch 12.0
set array_half 4.7
set array_row_y {5.7 17.7 29.7}
set array_active_x {-42 -30 -18 -6 6 18 30 42}
set array_active_net {p0 n0 n1 p1 p2 n2 n3 p3}
set array_edge_x 59.0

# Half contact coverage leaves a TopMetal1 plate 3.9 um wide, so that a vss
# TopMetal1 strip fits between two units.
set array_unit {w 8.2 l 8.2 ccov 50}

proc draw_cap_array {} {
    global array_pitch array_half array_row_y array_active_x array_active_net array_edge_x array_unit
    load cap_array -silent
    set h $array_half
    lassign $array_row_y y_bottom y_active y_top

    # place the dummy ring and the active row
    set ring_x {}
    for {set i 0} {$i < 10} {incr i} {
        lappend ring_x [expr {-54.0 + $i * $array_pitch}]
    }
    foreach x $ring_x {
        place_device cap_cmim cap_array_unit $array_unit [expr {$x - $h}] [expr {$y_bottom - $h}]
        place_device cap_cmim cap_array_unit $array_unit [expr {$x - $h}] [expr {$y_top - $h}]
    }
    foreach x [concat -54 $array_active_x 54] {
        place_device cap_cmim cap_array_unit $array_unit [expr {$x - $h}] [expr {$y_active - $h}]
    }

    # fill Metal5 with vss around the active units
    set sheet_y0 [expr {$y_bottom - $h}]
    set sheet_y1 [expr {$y_top + $h}]
    paint_rect metal5 [expr {-54.0 - $h}] $sheet_y0 [expr {54.0 + $h}] $sheet_y1
    foreach x $array_active_x {
        box values [expr {$x - $h - 0.6}]um [expr {$y_active - $h - 0.6}]um \
            [expr {$x + $h + 0.6}]um [expr {$y_active + $h + 0.6}]um
        erase metal5
    }

    # shield the columns with vss on TopMetal1
    # The Metal5 sheet alone does not stop the side fringe of a top plate
    # from reaching the bottom plate of the next unit in the extraction.
    # The strips keep 0.6 um from the MIM (MIM.e).
    for {set i 0} {$i < 9} {incr i} {
        set xg [expr {-48.0 + $i * $array_pitch}]
        paint_rect metal6 [expr {$xg - 1.3}] $y_bottom [expr {$xg + 1.3}] $y_top
    }

    # tie the dummy top plates to the sheet
    foreach y [list $y_bottom $y_top] {
        paint_rect metal6 -55.0 [expr {$y - 1.0}] 55.0 [expr {$y + 1.0}]
        foreach x [lrange $ring_x 0 end-1] {
            set xg [expr {$x + $array_pitch / 2.0}]
            paint_rect via5 [expr {$xg - 0.6}] [expr {$y - 0.6}] [expr {$xg + 0.6}] [expr {$y + 0.6}]
        }
    }
    foreach x {-54.0 54.0} {
        paint_rect metal6 [expr {$x - 1.0}] $y_bottom [expr {$x + 1.0}] $y_top
        foreach y [list [expr {($y_bottom + $y_active) / 2.0}] [expr {($y_active + $y_top) / 2.0}]] {
            paint_rect via5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        }
    }

    # draw the vss rail and the substrate tap
    set e $array_edge_x
    paint_rect metal3 -$e 1.5 $e 4.0
    paint_rect psd -57.0 1.6 57.0 2.4
    paint_rect psc -56.8 1.75 56.8 2.25
    paint_rect metal1 -56.8 1.65 56.8 3.65
    paint_rect metal2 -56.8 2.8 56.8 3.85
    for {set i 0} {$i < 19} {incr i} {
        set x [expr {-54.0 + $i * 6.0}]
        if {$i % 2} {
            paint_rect via1 [expr {$x - 0.3}] 2.9 [expr {$x + 0.3}] 3.5
        } else {
            paint_rect via2 [expr {$x - 0.3}] 2.9 [expr {$x + 0.3}] 3.5
        }
    }

    # drop vss from the rail to the sheet between the bottom dummies
    for {set i 0} {$i < 9} {incr i} {
        set xg [expr {-48.0 + $i * $array_pitch}]
        paint_rect metal4 [expr {$xg - 0.6}] 1.6 [expr {$xg + 0.6}] 3.9
        paint_rect via3 [expr {$xg - 0.5}] 1.7 [expr {$xg + 0.5}] 2.5
        paint_rect via4 [expr {$xg - 0.5}] 3.0 [expr {$xg + 0.5}] 3.8
    }
    port_rect vss metal3 -$e 1.5 [expr {-$e + 1.0}] 4.0
    port_rect vss metal3 [expr {$e - 1.0}] 1.5 $e 4.0

    # route the bottom plates down to the lower edge
    # Each plate drops to Metal4 in its own lower lip and runs straight down
    # under the vss sheet, so it never meets a top-plate net.
    foreach x $array_active_x net $array_active_net {
        set lip [expr {$y_active - $h}]
        paint_rect metal4 [expr {$x - 0.5}] 0.0 [expr {$x + 0.5}] [expr {$lip + 0.4}]
        paint_rect via4 [expr {$x - 0.45}] [expr {$lip + 0.1}] [expr {$x + 0.45}] [expr {$lip + 0.35}]
        port_rect bot_$net metal4 [expr {$x - 0.5}] 0.0 [expr {$x + 0.5}] 1.0
    }

    # strap the top plates on TopMetal2
    # The bus heights set the strap lengths, which balance top_p and top_n
    # to vss within 0.1 fF in the extraction.
    set bus_n_y0 [expr {$y_top + 7.0}]
    set bus_n_y1 [expr {$y_top + 9.0}]
    set bus_p_y0 [expr {$y_top + 11.0}]
    set bus_p_y1 [expr {$y_top + 13.0}]
    set top_edge [expr {$y_top + 15.0}]
    foreach x $array_active_x net $array_active_net {
        set tv_y0 [expr {$y_active + 1.95}]
        paint_rect via6 [expr {$x - 0.95}] $tv_y0 [expr {$x + 0.95}] [expr {$tv_y0 + 1.9}]
        if {[string index $net 0] eq "p"} {
            paint_rect metal7 [expr {$x - 1.0}] [expr {$tv_y0 - 0.05}] [expr {$x + 1.0}] $bus_p_y1
        } else {
            paint_rect metal7 [expr {$x - 1.0}] [expr {$tv_y0 - 0.05}] [expr {$x + 1.0}] $bus_n_y1
            paint_rect via6 [expr {$x - 0.95}] [expr {$bus_n_y0 + 0.05}] [expr {$x + 0.95}] [expr {$bus_n_y1 - 0.05}]
        }
    }

    # join top_n on TopMetal1 and top_p on TopMetal2
    paint_rect metal6 -31.0 $bus_n_y0 31.0 $bus_n_y1
    paint_rect metal7 -43.0 $bus_p_y0 43.0 $bus_p_y1

    # bring the top pins down to Metal4
    # The vias of a stack sit side by side because Magic keeps one contact
    # type per plane.
    set xp -12.0
    paint_rect metal6 [expr {$xp - 6.05}] $bus_p_y0 [expr {$xp - 1.6}] $bus_p_y1
    paint_rect via6 [expr {$xp - 6.0}] [expr {$bus_p_y0 + 0.05}] [expr {$xp - 4.1}] [expr {$bus_p_y1 - 0.05}]
    array_stack $xp -1 $bus_p_y0 $bus_p_y1 $top_edge
    port_rect top_p metal4 [expr {$xp - 1.0}] [expr {$top_edge - 1.0}] [expr {$xp + 1.0}] $top_edge

    set xn 12.0
    array_stack $xn 1 $bus_n_y0 $bus_n_y1 $top_edge
    port_rect top_n metal4 [expr {$xn - 1.0}] [expr {$top_edge - 1.0}] [expr {$xn + 1.0}] $top_edge
}

# drop from TopMetal1 to a Metal4 riser at x, with the TopVia1 on the side given by sign
proc array_stack {x sign y0 y1 top_edge} {
    set x5a [expr {$x + $sign * 2.0}]
    set x5b [expr {$x + $sign * 3.2}]
    set x5c [expr {$x - $sign * 1.0}]
    paint_rect metal5 [expr {min($x5b, $x5c)}] [expr {$y0 + 0.2}] [expr {max($x5b, $x5c)}] [expr {$y1 - 0.2}]
    paint_rect via5 [expr {min($x5a, $x5b)}] [expr {$y0 + 0.4}] [expr {max($x5a, $x5b)}] [expr {$y1 - 0.4}]
    paint_rect metal4 [expr {$x - 1.0}] [expr {$y0 + 0.2}] [expr {$x + 1.0}] $top_edge
    paint_rect via4 [expr {$x - 0.8}] [expr {$y0 + 0.4}] [expr {$x + 0.8}] [expr {$y1 - 0.4}]
}
