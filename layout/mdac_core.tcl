# MDAC core layout

set here [file dirname [file normalize [info script]]]
source $here/common.tcl
source $here/ota.tcl
source $here/cap_array.tcl
source $here/switches.tcl

# parts, lower edges from the bottom up
set y_bottom 0.0
set y_array 42.0
set y_top 92.7
set y_ota 127.4

# side trunks on Metal4, left side (the right side mirrors them)
set trunk {
    vss   {-80.0 -77.0}
    vdd   {-76.0 -73.0}
    vcm   {-72.5 -71.5}
    ph1b  {-70.5 -69.5}
    ph1   {-68.5 -67.5}
    ph1eb {-66.5 -65.5}
    ph1e  {-64.5 -63.5}
    out   {-62.5 -61.5}
}

# centres of the control pins of sw_bottom
set control {
    fb {-38.915 -14.915 14.915 38.915}
    up {-36.97 -12.975 12.975 36.97}
    dn {-35.535 -11.535 11.535 35.535}
    mz {-34.115 -10.115 10.115 34.115}
}

proc mirror {x0 x1 side} {
    if {$side < 0} {return [list $x0 $x1]}
    return [list [expr {-$x1}] [expr {-$x0}]]
}

# via3 with both metals around it
proc via34 {x0 y0 x1 y1} {
    paint_rect metal3 $x0 $y0 $x1 $y1
    paint_rect metal4 $x0 $y0 $x1 $y1
    paint_rect via3 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}

# Metal3 stub from a part's side pin (inner edge at x_pin on the left) out to a trunk
proc stub {net side y0 y1 x_pin} {
    lassign [mirror {*}[dict get $::trunk $net] $side] t0 t1
    set x [expr {$side * -$x_pin}]
    paint_rect metal3 [expr {min($t0, $x)}] $y0 [expr {max($t1, $x)}] $y1
    via34 $t0 $y0 $t1 $y1
}

# Metal4 trunk between two heights, both sides
proc trunk_pair {net y0 y1} {
    foreach side {-1 1} {
        lassign [mirror {*}[dict get $::trunk $net] $side] t0 t1
        paint_rect metal4 $t0 $y0 $t1 $y1
    }
}

# Metal4 jog through Metal3 between two vertical pins
proc jog {x_low y_low x_high y_high y_mid w} {
    set h [expr {$w / 2.0}]
    paint_rect metal4 [expr {$x_low - $h}] $y_low [expr {$x_low + $h}] [expr {$y_mid + 0.5}]
    paint_rect metal4 [expr {$x_high - $h}] [expr {$y_mid - 0.5}] [expr {$x_high + $h}] $y_high
    paint_rect metal3 [expr {min($x_low, $x_high) - $h}] [expr {$y_mid - 0.5}] [expr {max($x_low, $x_high) + $h}] [expr {$y_mid + 0.5}]
    paint_rect via3 [expr {$x_low - 0.3}] [expr {$y_mid - 0.3}] [expr {$x_low + 0.3}] [expr {$y_mid + 0.3}]
    paint_rect via3 [expr {$x_high - 0.3}] [expr {$y_mid - 0.3}] [expr {$x_high + 0.3}] [expr {$y_mid + 0.3}]
}

proc place {cell y} {
    box values 0um ${y}um 0um ${y}um
    getcell $cell child 0 0
}

proc draw_mdac_core {} {
    global y_bottom y_array y_top y_ota

    # draw the parts
    draw_ota
    draw_cap_array
    draw_sw_top
    draw_sw_bottom

    load mdac_core -silent
    place sw_bottom $y_bottom
    place cap_array $y_array
    place sw_top $y_top
    place ota $y_ota

    # bottom plates straight up into the array
    set i 0
    foreach net {bot_p0 bot_n0 bot_n1 bot_p1 bot_p2 bot_n2 bot_n3 bot_p3} {
        set x [expr {12.0 * $i - 42.0}]
        paint_rect metal4 [expr {$x - 0.5}] [expr {$y_bottom + 38.0}] [expr {$x + 0.5}] [expr {$y_array + 1.0}]
        port_rect $net metal4 [expr {$x - 0.5}] [expr {$y_bottom + 39.5}] [expr {$x + 0.5}] [expr {$y_array - 0.5}]
        incr i
    }

    # top plates through sw_top to the OTA inputs, mirrored
    foreach side {-1 1} {
        set array_x [expr {$side * 12.0}]
        set switch_x [expr {$side * 4.0}]
        set ota_x [expr {$side * 2.2}]
        jog $array_x [expr {$y_array + 43.7}] $switch_x [expr {$y_top + 1.0}] [expr {$y_array + 47.7}] 1.0
        jog $switch_x [expr {$y_top + 27.7}] $ota_x [expr {$y_ota + 1.0}] [expr {$y_top + 31.7}] 1.0
    }

    # outputs down the sides
    foreach side {-1 1} {
        lassign [mirror {*}[dict get $::trunk out] $side] t0 t1
        set pin_x [expr {$side * 46.0}]
        set y_turn [expr {$y_ota - 3.0}]
        paint_rect metal4 [expr {$pin_x - 0.5}] [expr {$y_turn - 0.5}] [expr {$pin_x + 0.5}] [expr {$y_ota + 1.0}]
        paint_rect metal3 [expr {min($pin_x, $t0) - 0.5}] [expr {$y_turn - 0.5}] [expr {max($pin_x, $t1)}] [expr {$y_turn + 0.5}]
        paint_rect via3 [expr {$pin_x - 0.3}] [expr {$y_turn - 0.3}] [expr {$pin_x + 0.3}] [expr {$y_turn + 0.3}]
        via34 $t0 [expr {$y_turn - 0.5}] $t1 [expr {$y_turn + 0.5}]
        paint_rect metal4 $t0 [expr {$y_bottom + 18.4}] $t1 [expr {$y_turn + 0.5}]
        if {$side < 0} {
            stub out $side [expr {$y_top + 12.8}] [expr {$y_top + 13.8}] -9.0
            stub out $side [expr {$y_bottom + 19.8}] [expr {$y_bottom + 20.8}] -47.0
            paint_rect metal4 $t0 [expr {$y_turn + 0.5}] $t1 [expr {$y_turn + 1.5}]
            port_rect outn metal4 $t0 [expr {$y_turn + 0.5}] $t1 [expr {$y_turn + 1.5}]
        } else {
            stub out $side [expr {$y_top + 12.8}] [expr {$y_top + 13.8}] -9.0
            stub out $side [expr {$y_bottom + 18.4}] [expr {$y_bottom + 19.4}] -47.0
            paint_rect metal4 $t0 [expr {$y_turn + 0.5}] $t1 [expr {$y_turn + 1.5}]
            port_rect outp metal4 $t0 [expr {$y_turn + 0.5}] $t1 [expr {$y_turn + 1.5}]
        }
    }

    # supplies: every rail of every part to both trunks
    set y_end [expr {$y_ota + 72.0}]
    trunk_pair vss $y_bottom $y_end
    trunk_pair vdd $y_bottom $y_end
    foreach side {-1 1} {
        foreach y {0.6 12.6 50.0} {
            stub vss $side [expr {$y_ota + $y}] [expr {$y_ota + $y + 2.0}] -59.0
        }
        foreach y {24.6 36.6} {
            stub vdd $side [expr {$y_ota + $y}] [expr {$y_ota + $y + 2.0}] -59.0
        }
        stub vss $side $y_top [expr {$y_top + 2.0}] -9.0
        stub vdd $side [expr {$y_top + 26.7}] [expr {$y_top + 28.7}] -9.0
        stub vss $side [expr {$y_array + 1.5}] [expr {$y_array + 4.0}] -58.0
        stub vss $side $y_bottom [expr {$y_bottom + 2.0}] -47.0
        stub vdd $side [expr {$y_bottom + 37.0}] [expr {$y_bottom + 39.0}] -47.0
    }
    port_rect vss metal4 -80.0 [expr {$y_end - 1.0}] -77.0 $y_end
    port_rect vdd metal4 -76.0 [expr {$y_end - 1.0}] -73.0 $y_end

    # phases of the top-plate switches
    foreach {net y} {ph1e 2.6 ph1eb 23.7} {
        trunk_pair $net [expr {$y_top + $y}] $y_end
        foreach side {-1 1} {
            stub $net $side [expr {$y_top + $y}] [expr {$y_top + $y + 1.0}] -9.0
        }
        lassign [dict get $::trunk $net] t0 t1
        port_rect $net metal4 $t0 [expr {$y_end - 1.0}] $t1 $y_end
    }

    # vcm and ph1 pairs: side pins of the switches, top pins of the OTA
    set y_line [expr {$y_ota + 64.0}]
    foreach {net y_switch x_ota} {ph1 4.0 0.0 vcm 11.4 4.5 ph1b 25.1 8.0} {
        trunk_pair $net [expr {$y_top + $y_switch}] $y_end
        foreach side {-1 1} {
            stub $net $side [expr {$y_top + $y_switch}] [expr {$y_top + $y_switch + 1.0}] -9.0
            lassign [mirror {*}[dict get $::trunk $net] $side] t0 t1
            via34 $t0 $y_line $t1 [expr {$y_line + 1.0}]
        }
        lassign [dict get $::trunk $net] t0 t1
        paint_rect metal3 $t0 $y_line [expr {-$t0}] [expr {$y_line + 1.0}]
        paint_rect metal4 [expr {$x_ota - 0.5}] [expr {$y_ota + 61.12}] [expr {$x_ota + 0.5}] [expr {$y_line + 1.0}]
        paint_rect via3 [expr {$x_ota - 0.3}] [expr {$y_line + 0.2}] [expr {$x_ota + 0.3}] [expr {$y_line + 0.8}]
        port_rect $net metal4 $t0 [expr {$y_end - 1.0}] $t1 $y_end
        set y_line [expr {$y_line + 2.0}]
    }
    foreach side {-1 1} {
        stub vcm $side [expr {$y_bottom + 21.2}] [expr {$y_bottom + 22.2}] -47.0
    }
    trunk_pair vcm [expr {$y_bottom + 21.2}] [expr {$y_top + 11.4}]

    # OTA-only inputs straight up to the top edge
    foreach {net x} {ib -7.66 ph2 12.0 ph2b 16.0} {
        paint_rect metal4 [expr {$x - 0.5}] [expr {$y_ota + 61.12}] [expr {$x + 0.5}] $y_end
        port_rect $net metal4 [expr {$x - 0.5}] [expr {$y_end - 1.0}] [expr {$x + 0.5}] $y_end
    }

    # references of the bottom switches out to both sides
    foreach {net y} {vrefn 17.0 vrefp 24.4} {
        paint_rect metal3 -84.0 [expr {$y_bottom + $y}] -47.5 [expr {$y_bottom + $y + 1.0}]
        paint_rect metal3 47.5 [expr {$y_bottom + $y}] 84.0 [expr {$y_bottom + $y + 1.0}]
        port_rect $net metal3 -84.0 [expr {$y_bottom + $y}] -83.0 [expr {$y_bottom + $y + 1.0}]
    }

    # control words out of the bottom edge
    foreach net {fb up dn mz} {
        for {set k 0} {$k < 4} {incr k} {
            set x [lindex [dict get $::control $net] $k]
            set x0 [expr {$x - 0.5}]
            set x1 [expr {$x + 0.5}]
            paint_rect metal4 $x0 [expr {$y_bottom - 2.0}] $x1 [expr {$y_bottom + 1.0}]
            port_rect $net$k metal4 $x0 [expr {$y_bottom - 2.0}] $x1 [expr {$y_bottom - 1.0}]
        }
    }
    save mdac_core
}

# draw, then save every cell beside the core
draw_mdac_core
foreach cell [cellname list allcells] {
    if {[string match "(*" $cell]} continue
    load $cell -silent
    save $cell
}
load mdac_core -silent
gds write mdac_core.gds
quit -noprompt
