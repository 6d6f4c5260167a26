# Shared drawing procedures of the core layout

# paint one rectangle, coordinates in um
proc paint_rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# label a port on a drawn shape
proc port_rect {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make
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
