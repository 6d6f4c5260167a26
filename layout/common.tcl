# Shared drawing procedures of the core layout

# snap a value to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# paint one rectangle on the grid, coordinates in um
proc paint_rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# label a port on a drawn shape
proc port_rect {name layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make
}

# paint a shape and label it as a port
proc pin_rect {name layer x0 y0 x1 y1} {
    paint_rect $layer $x0 $y0 $x1 $y1
    port_rect $name $layer $x0 $y0 $x1 $y1
}

# draw wires by their centre line
# The ends reach half the width past the given points, or stop there when ends is flush.
proc wire_h {layer x0 x1 y {w 0.3} {ends reach}} {
    set h [expr {$w / 2.0}]
    set e [expr {$ends eq "flush" ? 0.0 : $h}]
    paint_rect $layer [expr {min($x0, $x1) - $e}] [expr {$y - $h}] [expr {max($x0, $x1) + $e}] [expr {$y + $h}]
}
proc wire_v {layer x y0 y1 {w 0.3} {ends reach}} {
    set h [expr {$w / 2.0}]
    set e [expr {$ends eq "flush" ? 0.0 : $h}]
    paint_rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - $e}] [expr {$x + $h}] [expr {max($y0, $y1) + $e}]
}

# stack vias from metal lo to metal hi, with square pads on each metal
proc via_stack {x y lo hi {pad 0.4}} {
    set h [expr {$pad / 2.0}]
    for {set m $lo} {$m <= $hi} {incr m} {
        paint_rect metal$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        paint_rect via$m [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# generate a device into its own cell and place one use of it, lower left at x y
proc place_device {kind cell params x y} {
    set parent [cellname list window]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        # Draw into a fresh cell, because load would read an older one from disk.
        file delete -force $cell.mag
        load $cell -silent
        box values 0 0 0 0
        set defaults [sg13g2::${kind}_defaults]
        sg13g2::${kind}_draw [dict merge $defaults $params]
        select top cell
        set b [box values]
        move origin [lindex $b 0] [lindex $b 1]
        save $cell
        load $parent -silent
    }
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    return [box values]
}
