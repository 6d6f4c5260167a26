# OTA layout

# read the contacts of a generated cell
proc ota_geometry {cell} {
    set f [open $cell.mag]
    set text [read $f]
    close $f
    set unit 0.01
    if {[regexp {magscale 1 2} $text]} {set unit 0.005}
    set strips {}
    set pads {}
    set ring {}
    set layer ""
    set x1max 0
    set y1max 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} continue
        set r [list [expr {$a * $unit}] [expr {$b * $unit}] [expr {$c * $unit}] [expr {$d * $unit}]]
        if {$layer ne "checkpaint"} {
            if {[lindex $r 2] > $x1max} {set x1max [lindex $r 2]}
            if {[lindex $r 3] > $y1max} {set y1max [lindex $r 3]}
        }
        switch -regexp -- $layer {
            {^(hv)?[np]diffc$} {lappend strips $r}
            {^polycont$} {lappend pads $r}
            {subdiffcont$} {lappend ring $r}
        }
    }
    set fx 0.0
    set fy 0.0
    if {[regexp {FIXED_BBOX (-?\d+) (-?\d+)} $text -> a b]} {
        set fx [expr {$a * $unit}]
        set fy [expr {$b * $unit}]
    }
    set strips [lsort -real -index 0 $strips]
    set sy0 0
    if {[llength $strips]} {set sy0 [lindex $strips 0 1]}
    set top {}
    set bottom {}
    foreach p [lsort -real -index 0 $pads] {
        if {[lindex $p 1] > $sy0} {lappend top $p} else {lappend bottom $p}
    }
    set ry0 1e9
    foreach r $ring {
        if {[lindex $r 1] < $ry0} {set ry0 [lindex $r 1]}
    }
    return [dict create strips $strips top $top bottom $bottom ringy $ry0 w $x1max h $y1max fx $fx fy $fy]
}

# generate a device cell once, away from the layout
proc ota_cell {kind cell params} {
    set base {guard 1 viasrc 0 viadrn 0 viagate 0}
    if {[lsearch [cellname list allcells] $cell] < 0} {
        place_device $kind $cell [dict merge $base $params] 500 500
        delete
    }
    return [ota_geometry $cell]
}

# width of a single finger device
proc ota_one_width {kind cell w l} {
    return [dict get [ota_cell $kind $cell [list w $w l $l nf 1 gtc 0 full_metal 0]] w]
}

# place a device and record its contacts
proc ota_mos {name kind cell params x y} {
    global ota_dev
    set g [ota_cell $kind $cell $params]
    place_device $kind $cell {} [expr {$x + [dict get $g fx]}] [expr {$y + [dict get $g fy]}]
    set strips {}
    foreach s [dict get $g strips] {
        lassign $s a b c d
        lappend strips [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]
    }
    foreach side {top bottom} {
        set l {}
        foreach s [dict get $g $side] {
            lassign $s a b c d
            lappend l [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]
        }
        set ota_dev($name,$side) $l
    }
    set ota_dev($name,strips) $strips
    set ota_dev($name,box) [list $x $y [expr {$x + [dict get $g w]}] [expr {$y + [dict get $g h]}]]
    set ota_dev($name,ringy) [expr {$y + [dict get $g ringy]}]
    set ota_dev($name,kind) $kind
    return $ota_dev($name,box)
}

proc ota_sx {name i} {
    global ota_dev
    lassign [lindex $ota_dev($name,strips) $i] x0 y0 x1 y1
    return [snap [expr {($x0 + $x1) / 2.0}]]
}

proc ota_gx {name i} {
    global ota_dev
    lassign [lindex $ota_dev($name,top) $i] x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2.0}]
}

proc ota_top {name} {
    global ota_dev
    return [lindex $ota_dev($name,box) 3]
}

# strap source or drain strips on a metal2 bar
proc ota_bar {name net strips level {height 1.0}} {
    global ota_dev
    lassign [lindex $ota_dev($name,strips) 0] sx0 sy0 sx1 sy1
    set span [expr {$sy1 - $sy0}]
    if {$span < 2.0 * $height + 0.9} {
        set height [expr {($span - 0.9) / 2.0}]
    }
    if {$height < 0.2} {set height 0.2}
    if {$level eq "low"} {
        set y0 [expr {$sy0 + 0.2}]
    } elseif {$level eq "mid"} {
        set y0 [expr {($sy0 + $sy1 - $height) / 2.0}]
    } else {
        set y0 [expr {$sy1 - 0.25 - $height}]
    }
    set y1 [expr {$y0 + $height}]
    set xs {}
    foreach i $strips {
        set x [ota_sx $name $i]
        lappend xs $x
        paint_rect via1 [expr {$x - 0.1}] [expr {$y0 + 0.05}] [expr {$x + 0.1}] [expr {$y1 - 0.05}]
    }
    set xs [lsort -real $xs]
    set x0 [expr {[lindex $xs 0] - 0.15}]
    set x1 [expr {[lindex $xs end] + 0.15}]
    paint_rect metal2 $x0 $y0 $x1 $y1
    set ota_dev($name,$net) [list $x0 $x1 [expr {($y0 + $y1) / 2.0}]]
    return [expr {($y0 + $y1) / 2.0}]
}

# join gate pads on a metal2 bar
proc ota_gate {name net fingers {side top}} {
    global ota_dev
    set xs {}
    foreach i $fingers {
        lassign [lindex $ota_dev($name,$side) $i] x0 y0 x1 y1
        set cx [snap [expr {($x0 + $x1) / 2.0}]]
        set cy [snap [expr {($y0 + $y1) / 2.0}]]
        paint_rect metal1 [expr {$cx - 0.225}] [expr {$cy - 0.105}] [expr {$cx + 0.225}] [expr {$cy + 0.105}]
        paint_rect via1 [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]
        lappend xs $cx
    }
    set xs [lsort -real $xs]
    set x0 [expr {[lindex $xs 0] - 0.15}]
    set x1 [expr {[lindex $xs end] + 0.15}]
    if {$x1 - $x0 < 0.7} {
        set x0 [expr {($x0 + $x1) / 2.0 - 0.35}]
        set x1 [expr {$x0 + 0.7}]
    }
    paint_rect metal2 $x0 [expr {$cy - 0.105}] $x1 [expr {$cy + 0.105}]
    set ota_dev($name,G) [list $x0 $x1 $cy]
    set ota_dev($name,G$side) [list $x0 $x1 $cy]
    return $cy
}

# enlarge unused gate pads
proc ota_pads {name side fingers} {
    global ota_dev
    foreach i $fingers {
        lassign [lindex $ota_dev($name,$side) $i] x0 y0 x1 y1
        set cx [snap [expr {($x0 + $x1) / 2.0}]]
        set cy [snap [expr {($y0 + $y1) / 2.0}]]
        paint_rect metal1 [expr {$cx - 0.225}] [expr {$cy - 0.105}] [expr {$cx + 0.225}] [expr {$cy + 0.105}]
    }
}

# tie dummy gates to the guard ring
proc ota_dummy {name fingers} {
    global ota_dev
    foreach i $fingers {
        lassign [lindex $ota_dev($name,bottom) $i] x0 y0 x1 y1
        paint_rect metal1 $x0 [expr {$ota_dev($name,ringy) + 0.02}] $x1 $y1
    }
}

# tie a dummy gate to its outer strip
# A dummy that is shorted on gate, source and drain is dropped by LVS.
proc ota_dummy_strip {name finger strip} {
    global ota_dev
    lassign [lindex $ota_dev($name,bottom) $finger] x0 y0 x1 y1
    set cx [snap [expr {($x0 + $x1) / 2.0}]]
    set cy [snap [expr {($y0 + $y1) / 2.0}]]
    lassign [lindex $ota_dev($name,strips) $strip] sx0 sy0 sx1 sy1
    paint_rect metal1 [expr {min($sx0, $cx - 0.225)}] [expr {$cy - 0.105}] [expr {max($sx1, $cx + 0.225)}] [expr {$cy + 0.105}]
    paint_rect metal1 $sx0 [expr {$cy - 0.105}] $sx1 [expr {$sy0 + 0.1}]
}

# stack from a metal2 bar to metal4
proc ota_pt {name key x} {
    global ota_dev
    lassign $ota_dev($name,$key) x0 x1 y
    via_stack $x $y 2 4
    return [list $x $y]
}

# stack on the outer end of a side pin
proc ota_pinpt {name key {x ""}} {
    global ota_dev
    lassign $ota_dev($name,$key) x0 x1 y
    lassign $ota_dev($name,box) bx0 by0 bx1 by1
    if {$x eq ""} {
        if {$x1 > $bx1} {set x [expr {$bx1 + 0.35}]} else {set x [expr {$bx0 - 0.35}]}
    }
    via_stack $x $y 2 4
    return [list $x $y]
}

# take a gate out over the device top
proc ota_gout {name x} {
    global ota_dev
    if {[info exists ota_dev($name,m1gate)]} {
        # leave on metal1 through the open top of the ring
        set gx $ota_dev($name,m1gate)
        lassign [lindex $ota_dev($name,top) 0] px0 py0 px1 py1
        set yt [expr {[ota_top $name] + 0.35}]
        paint_rect metal1 [expr {$gx - 0.15}] [expr {($py0 + $py1) / 2.0}] [expr {$gx + 0.15}] $yt
        if {abs($x - $gx) < 0.01} {
            via_stack $gx $yt 1 4
        } else {
            via_stack $gx $yt 1 2
            wire_h metal2 $gx $x $yt
            via_stack $x $yt 2 4
        }
        return [list $x $yt]
    }
    lassign $ota_dev($name,G) x0 x1 y
    if {$x < $x0 || $x > $x1} {
        wire_h metal2 [expr {min($x, $x0)}] [expr {max($x, $x1)}] $y 0.21
    }
    set yt [expr {max([ota_top $name] + 0.35, $y + 0.6)}]
    wire_v metal2 $x $y $yt
    via_stack $x $yt 2 4
    return [list $x $yt]
}

# drop points to a metal3 track
proc ota_track {y pts} {
    set xs {}
    foreach p $pts {
        lassign $p x py
        if {abs($py - $y) > 0.01} {wire_v metal4 $x $py $y}
        via_stack $x $y 3 4
        lappend xs $x
    }
    set xs [lsort -real $xs]
    if {[llength $xs] > 1} {wire_h metal3 [lindex $xs 0] [lindex $xs end] $y}
}

# drop a point straight to a rail
proc ota_drop {pt rail} {
    lassign $pt x y
    wire_v metal4 $x $y $rail
    via_stack $x $rail 3 4
}

# tie a source bar to a rail
proc ota_tie {name key rail xs} {
    foreach x $xs {
        ota_drop [ota_pt $name $key $x] $rail
    }
}

# tie the guard ring to the rail below
proc ota_ring {name} {
    global ota_dev
    lassign $ota_dev($name,box) bx0 by0 bx1 by1
    set ry $ota_dev($name,ringy)
    set xs [list [expr {($bx0 + $bx1) / 2.0}]]
    if {$bx1 - $bx0 > 6.0} {lappend xs [expr {$bx0 + 1.5}] [expr {$bx1 - 1.5}]}
    foreach x $xs {
        paint_rect metal1 [expr {$x - 0.2}] [expr {$by0 - 0.35}] [expr {$x + 0.2}] [expr {$ry + 0.16}]
        via_stack $x [expr {$by0 - 0.15}] 1 3
    }
}

# strap a single finger sideways on metal2
proc ota_pins {name left right {y ""}} {
    global ota_dev
    lassign [lindex $ota_dev($name,strips) 0] sx0 sy0 sx1 sy1
    if {$y eq ""} {set y [expr {($sy0 + $sy1) / 2.0}]}
    lassign $ota_dev($name,box) bx0 by0 bx1 by1
    set xl [ota_sx $name 0]
    set xr [ota_sx $name 1]
    paint_rect via1 [expr {$xl - 0.1}] [expr {$y - 0.1}] [expr {$xl + 0.1}] [expr {$y + 0.1}]
    paint_rect via1 [expr {$xr - 0.1}] [expr {$y - 0.1}] [expr {$xr + 0.1}] [expr {$y + 0.1}]
    paint_rect metal2 [expr {$bx0 - 0.6}] [expr {$y - 0.15}] [expr {$xl + 0.105}] [expr {$y + 0.15}]
    paint_rect metal2 [expr {$xr - 0.105}] [expr {$y - 0.15}] [expr {$bx1 + 0.6}] [expr {$y + 0.15}]
    set ota_dev($name,$left) [list [expr {$bx0 - 0.6}] $xl $y]
    set ota_dev($name,$right) [list $xr [expr {$bx1 + 0.6}] $y]
    return $y
}

# list source and drain strips
proc ota_sd {count dummies} {
    set s {}
    set d {}
    if {$dummies} {
        lappend s 0
        for {set i 1} {$i <= $count + 1} {incr i} {
            if {($i - 1) % 2 == 0} {lappend s $i} else {lappend d $i}
        }
        if {$count % 2 == 0} {lappend s [expr {$count + 2}]} else {lappend d [expr {$count + 2}]}
    } else {
        for {set i 0} {$i <= $count} {incr i} {
            if {$i % 2 == 0} {lappend s $i} else {lappend d $i}
        }
    }
    return [list $s $d]
}

proc ota_range {a b} {
    set l {}
    for {set i $a} {$i <= $b} {incr i} {lappend l $i}
    return $l
}

# draw a multi-finger device
proc ota_fet {name kind cell w l count dummies x y snet dnet gnet} {
    set nf [expr {$dummies ? $count + 2 : $count}]
    set box [ota_mos $name $kind $cell [list w $w l $l nf $nf] $x $y]
    lassign [ota_sd $count $dummies] s d
    ota_bar $name $snet $s low
    ota_bar $name $dnet $d high
    if {$dummies} {
        ota_gate $name $gnet [ota_range 1 $count]
        set rails {vss vdd}
        if {[lsearch $rails $snet] >= 0 && $count % 2 == 0} {
            ota_dummy $name [list 0 [expr {$count + 1}]]
        } else {
            ota_dummy_strip $name 0 0
            ota_dummy_strip $name [expr {$count + 1}] [expr {$count + 2}]
        }
        ota_pads $name top [list 0 [expr {$count + 1}]]
        ota_pads $name bottom [ota_range 1 $count]
    } else {
        ota_gate $name $gnet [ota_range 0 [expr {$count - 1}]]
        ota_pads $name bottom [ota_range 0 [expr {$count - 1}]]
    }
    ota_ring $name
    return $box
}

# draw a matched pair mirrored about x = 0
proc ota_fet_pair {left right kind cell w l count dummies x y nets_left nets_right} {
    set box [ota_fet $right $kind $cell $w $l $count $dummies $x $y {*}$nets_right]
    set width [expr {[lindex $box 2] - [lindex $box 0]}]
    ota_fet $left $kind $cell $w $l $count $dummies [expr {-$x - $width}] $y {*}$nets_left
    return $width
}

# draw a single finger device
proc ota_one {name kind cell w l x y snet dnet gnet {swap 0}} {
    global ota_dev
    set box [ota_mos $name $kind $cell [list w $w l $l nf 1 gtc 0 full_metal 0] $x $y]
    if {$swap} {ota_pins $name $dnet $snet} else {ota_pins $name $snet $dnet}
    ota_pads $name top 0
    ota_pads $name bottom 0
    set ota_dev($name,m1gate) [ota_gx $name 0]
    ota_ring $name
    return $box
}

proc draw_ota {} {
    global ota_dev
    load ota -silent
    set xe 60.0

    # stack rows, channels and rails
    set rows {n1 7.1 3 n2 7.1 3 p1 7.1 3 p2 7.1 5 n3 4.12 6}
    set railnets {vss vss vdd vdd vss}
    set y 2.5
    set rail(0) 1.6
    set i 0
    foreach {row height count} $rows {
        set base($row) $y
        set top [expr {$y + $height}]
        set track($row) {}
        for {set k 0} {$k < $count} {incr k} {
            lappend track($row) [expr {$top + 1.0 + 0.7 * $k}]
        }
        set y [expr {[lindex $track($row) end] + 0.6 + 1.9}]
        incr i
        if {$i < 5} {set rail($i) [expr {$y - 0.9}]}
    }
    set ytop [expr {[lindex $track(n3) end] + 1.6}]
    for {set i 0} {$i < 5} {incr i} {
        set net [lindex $railnets $i]
        set y0 [expr {$rail($i) - 1.0}]
        set y1 [expr {$rail($i) + 1.0}]
        paint_rect metal3 -$xe $y0 $xe $y1
        port_rect $net metal3 -$xe $y0 [expr {-$xe + 1.0}] $y1
        port_rect $net metal3 [expr {$xe - 1.0}] $y0 $xe $y1
    }
    set yn1 $base(n1)
    set yn2 $base(n2)
    set yp1 $base(p1)
    set yp2 $base(p2)
    set yn3 $base(n3)

    # place the input pair, ABBA with dummies
    ota_mos pair sg13_lv_nmos ota_pair {w 4 l 0.5 nf 8} -4.49 $yn1
    ota_bar pair dp {0 1 5} low 0.9
    ota_bar pair dn {3 7 8} high 0.9
    ota_bar pair tail {2 4 6} mid 0.6
    ota_gate pair inp {1 4 5} top
    set ota_dev(pair,inp) $ota_dev(pair,G)
    ota_gate pair inn {2 3 6} bottom
    set ota_dev(pair,inn) $ota_dev(pair,G)
    ota_dummy_strip pair 0 0
    ota_dummy_strip pair 7 8
    ota_pads pair top {0 2 3 6 7}
    ota_pads pair bottom {1 4 5}
    ota_ring pair

    # place cascodes and output sinks
    ota_fet_pair m3 m4 sg13_lv_nmos ota_m34 4 1 3 1 6.2 $yn1 {dp o1n vnc} {dn o1p vnc}
    ota_fet_pair m14 m13 sg13_lv_nmos ota_m1314 5 2 12 1 16.6 $yn1 {vss outn vbn} {vss outp vbn}

    # split the tail around the reset switch
    ota_fet_pair mtl mtr sg13_lv_nmos ota_mt 5 2 12 0 4.0 $yn2 {vss tail vbt} {vss tail vbt}
    set w [ota_one_width sg13_lv_nmos ota_mrn 5 0.3]
    ota_one mrn sg13_lv_nmos ota_mrn 5 0.3 [expr {-$w / 2.0}] $yn2 o1n o1p ph1

    # strap the 0.3 um diode by hand, as its contacts are too short for the bar straps
    ota_mos mb4 sg13_lv_nmos ota_mb4 {w 0.3 l 1 nf 1 viasrc 100 viadrn 100 guard 0} 35.7 $yn2
    set y [ota_pins mb4 tail vnc]
    foreach i {0 1} side {-1 1} {
        set x [ota_sx mb4 $i]
        paint_rect metal1 [expr {$x - 0.15 + 0.2 * $side}] [expr {$y - 0.105}] [expr {$x + 0.15 + 0.2 * $side}] [expr {$y + 0.105}]
    }
    ota_gate mb4 vnc 0
    ota_pads mb4 bottom 0
    lassign $ota_dev(mb4,G) gx0 gx1 gy
    paint_rect metal2 $gx0 [expr {$y - 0.15}] [expr {[lindex $ota_dev(mb4,box) 2] + 0.6}] [expr {$gy + 0.105}]

    # place the common-mode sink and tail bias
    ota_fet m15 sg13_lv_nmos ota_m15 4 2 3 0 38.6 $yn2 vss vpl ctl
    ota_fet mb10 sg13_lv_nmos ota_mb10 4.285 2 4 0 -47.0 $yn2 vss vbt vbt
    ota_one mb2 sg13_lv_nmos ota_mb2 3 2 -52.5 $yn2 vss vbn vbn

    # place first-stage loads and drivers
    set w [ota_one_width sg13_lv_pmos ota_mrp 5 0.2]
    ota_one mrp sg13_lv_pmos ota_mrp 5 0.2 [expr {-$w / 2.0}] $yp1 o1n o1p ph1b
    ota_fet_pair m9 m10 sg13_lv_pmos ota_m910 4.5 0.3 8 1 2.5 $yp1 {sn vdd vpl} {sp vdd vpl}
    ota_fet_pair m5 m6 sg13_lv_pmos ota_m56 5 0.5 12 1 14.5 $yp1 {sn o1n vpc} {sp o1p vpc}
    ota_fet_pair m12 m11 sg13_lv_pmos ota_m1112 5 0.3 32 1 30.1 $yp1 {vdd outn o1n} {vdd outp o1p}

    # place the pull-up and bias mirrors
    ota_fet m16 sg13_lv_pmos ota_m16 4.5 0.3 8 0 -4.49 $yp2 vdd vplx vpl
    ota_fet m16c sg13_lv_pmos ota_m16c 5 0.5 12 0 6.0 $yp2 vplx vpl vpc
    set x -6.0
    foreach {name net} {mb0 ib mb1 vbn mb9 vbt mb3 vnc} {
        set x [expr {$x - 3.32}]
        ota_one $name sg13_lv_pmos ota_mbp[expr {$name eq "mb3" ? "s" : ""}] [expr {$name eq "mb3" ? 1.7 : 4}] 1 $x $yp2 vdd $net ib
        set x [expr {$x - 1.5}]
    }
    ota_one mb7 sg13_lv_pmos ota_mb7 2 1 20.0 $yp2 vdd vref ib
    ota_one mb6 sg13_hv_pmos ota_mb6 3 0.4 24.8 $yp2 vdd vpc vpc

    # place the sense switches, mirrored
    set wp [ota_one_width sg13_lv_pmos ota_msp 2 0.2]
    set wn [ota_one_width sg13_lv_nmos ota_msn 1 0.3]
    set x 30.4
    foreach right {1 2 3 4} left {5 6 7 8} {
        # the vref and ctl side takes the narrow pair
        if {$right % 2} {
            set sizes {ota_msp 2 ota_msn 1}
        } else {
            set sizes {ota_msp_narrow 0.5 ota_msn_narrow 0.5}
        }
        lassign $sizes pcell pw ncell nw
        ota_one ms${right}p sg13_lv_pmos $pcell $pw 0.2 $x $yp2 {*}[ota_swnets $right p]
        ota_one ms${left}p sg13_lv_pmos $pcell $pw 0.2 [expr {-$x - $wp}] $yp2 {*}[ota_swnets $left p] 1
        ota_one ms${right}n sg13_lv_nmos $ncell $nw 0.3 $x $yn3 {*}[ota_swnets $right n]
        ota_one ms${left}n sg13_lv_nmos $ncell $nw 0.3 [expr {-$x - $wn}] $yn3 {*}[ota_swnets $left n] 1
        set x [expr {$x + 4.2}]
    }
    ota_one mb5 sg13_lv_nmos ota_mb5 0.9 2 -5.5 $yn3 vss vpc vbn
    ota_one mb8 sg13_lv_nmos ota_mb8 1.95 2 1.18 $yn3 vss vref vref

    # place the zero resistors at the ends
    ota_rz_cell
    load ota -silent
    if {[lsearch [cellname list allcells] ota_scratch] >= 0} {cellname delete ota_scratch}
    foreach name {rz2 rz1} x {-59.44 56.4} {
        ota_res $name $x $yn2
    }

    # route every net
    ota_route $ytop [array get track] [array get rail]

    # join the supply rails at both ends
    foreach side {-1 1} {
        wire_v metal4 [expr {59.4 * $side}] $rail(0) $rail(4) 0.6
        foreach i {0 1 4} {via_stack [expr {59.4 * $side}] $rail($i) 3 4}
        wire_v metal4 [expr {55.9 * $side}] $rail(2) $rail(3) 0.6
        foreach i {2 3} {via_stack [expr {55.9 * $side}] $rail($i) 3 4}
    }

    # place and connect the capacitors
    ota_caps $base(n2) $base(p1) $base(p2) $base(n3)
    save ota
}

# find the centre of a bar or gate
proc ota_mid {name key} {
    global ota_dev
    if {$key eq "G" && [info exists ota_dev($name,m1gate)]} {return $ota_dev($name,m1gate)}
    lassign $ota_dev($name,$key) x0 x1 y
    return [snap [expr {($x0 + $x1) / 2.0}]]
}

# hop on metal3 to a metal2 bar
proc ota_hop {pt x} {
    lassign $pt x0 y
    via_stack $x0 $y 3 4
    wire_h metal3 $x0 $x $y
    via_stack $x $y 2 3
}

# draw a metal4 port to the outline
proc ota_port {name x y0 y1} {
    paint_rect metal4 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    set edge [expr {$y0 < 1.0 ? $y0 : $y1}]
    if {$edge == $y0} {set e0 $y0; set e1 [expr {$y0 + 1.0}]} else {set e0 [expr {$y1 - 1.0}]; set e1 $y1}
    paint_rect metal4 [expr {$x - 0.5}] $e0 [expr {$x + 0.5}] $e1
    port_rect $name metal4 [expr {$x - 0.5}] $e0 [expr {$x + 0.5}] $e1
}

proc ota_route {ytop tracklist raillist} {
    global ota_dev
    array set track $tracklist
    array set rail $raillist
    foreach row {n1 n2 p1 p2 n3} {
        for {set k 0} {$k < [llength $track($row)]} {incr k} {set t$row$k [lindex $track($row) $k]}
    }

    # route the inputs
    ota_port inp -2.2 0 [lindex [ota_pt pair inp -2.2] 1]
    ota_port inn 2.2 0 [lindex [ota_pt pair inn 2.2] 1]

    # join first-stage sources on metal2
    lassign $ota_dev(pair,dp) px0 px1 py
    lassign $ota_dev(m3,dp) mx0 mx1 my
    wire_h metal2 $mx1 $px0 $py 0.7
    lassign $ota_dev(pair,dn) px0 px1 py
    lassign $ota_dev(m4,dn) mx0 mx1 my
    set xj [expr {$px1 - 0.25}]
    wire_v metal2 $xj $py $my 0.5
    wire_h metal2 $xj $mx0 $my 0.7

    # route the tail
    set ty [lindex $ota_dev(pair,tail) 2]
    via_stack 0 $ty 2 3
    wire_h metal3 -3.4 3.4 $ty
    foreach side {-1 1} name {mtl mtr} {
        set x [expr {3.4 * $side}]
        set yb [lindex $ota_dev($name,tail) 2]
        via_stack $x $ty 3 4
        wire_v metal4 $x $ty $yb
        lassign $ota_dev($name,tail) bx0 bx1
        set inner [expr {$side > 0 ? $bx0 + 0.3 : $bx1 - 0.3}]
        ota_hop [list $x $yb] $inner
    }
    set pt [ota_pinpt mb4 tail]
    set yb [lindex $ota_dev(mtr,tail) 2]
    wire_v metal4 [lindex $pt 0] [lindex $pt 1] $yb
    ota_hop [list [lindex $pt 0] $yb] [expr {[lindex $ota_dev(mtr,tail) 1] - 0.3}]

    # route the cascode bias
    set gl [ota_gout m3 -12.0]
    set gr [ota_gout m4 12.0]
    ota_track $tn10 [list $gl $gr [list 12.8 $tn20]]
    ota_track $tn20 [list [list 12.8 $tn20] [ota_gout mb4 [ota_mid mb4 G]] [ota_pinpt mb4 vnc] [ota_pinpt mb3 vnc]]

    # route the sink bias
    wire_v metal4 -10.47 $tn11 $tn33
    ota_track $tn11 [list [ota_gout m14 -30.0] [ota_gout m13 30.0] [ota_gout mb2 [ota_mid mb2 G]] [ota_pinpt mb2 vbn] [list -10.47 $tn11]]
    ota_pinpt mb1 vbn
    ota_track $tn33 [list [list -10.47 $tn33] [ota_gout mb5 [ota_mid mb5 G]]]

    # route the tail bias
    ota_track $tn21 [list [ota_gout mtl -18.0] [ota_gout mtr 18.0] [ota_pt mb10 vbt -41.0] [ota_gout mb10 -38.0] [ota_pinpt mb9 vbt]]

    # route the first-stage outputs
    foreach side {-1 1} c {m3 m4} l {m5 m6} d {m12 m11} r {mrn mrp} net {o1n o1p} rz {rz2 rz1} {
        set a [ota_pinpt mrn $net]
        set x [lindex $a 0]
        set b [ota_pinpt mrp $net $x]
        wire_v metal4 $x [lindex $a 1] [lindex $b 1]
        set pts [list [list $x $tn22]]
        lassign $ota_dev($c,$net) bx0 bx1
        lappend pts [ota_pt $c $net [expr {$side > 0 ? $bx0 + 0.3 : $bx1 - 0.3}]]
        lappend pts [ota_pt $l $net [expr {17.5 * $side}]]
        lappend pts [ota_gout $d [expr {32.5 * $side}]]
        lappend pts [ota_rzpt $rz top]
        ota_track $tn22 $pts
    }

    # join cascode sources on metal2
    foreach a {m9 m10} b {m5 m6} net {sn sp} {
        lassign $ota_dev($a,$net) ax0 ax1 ay
        lassign $ota_dev($b,$net) bx0 bx1 by
        if {$ax0 < 0} {wire_h metal2 $ax0 $bx1 $ay 0.8} else {wire_h metal2 $ax1 $bx0 $ay 0.8}
    }

    # tie sources to the rails
    foreach side {-1 1} {
        set l [lindex {m9 m10} [expr {$side > 0}]]
        set o [lindex {m12 m11} [expr {$side > 0}]]
        set s [lindex {m14 m13} [expr {$side > 0}]]
        set t [lindex {mtl mtr} [expr {$side > 0}]]
        set xs {}; foreach x {8.7 5.6} {lappend xs [expr {$x * $side}]}
        ota_tie $l vdd $rail(2) $xs
        set xs {}; foreach x {34.0 40.0 50.0} {lappend xs [expr {$x * $side}]}
        ota_tie $o vdd $rail(2) $xs
        set xs {}; foreach x {18.5 25.0 35.0 42.0 50.5} {lappend xs [expr {$x * $side}]}
        ota_tie $s vss $rail(0) $xs
        set xs [expr {$side > 0 ? {8.0 16.0 22.0 28.0 33.0} : {-9.5 -16.0 -22.0 -28.0 -33.0}}]
        ota_tie $t vss $rail(1) $xs
    }
    ota_tie m15 vss $rail(1) {39.5 42.5}
    ota_tie mb10 vss $rail(1) {-44.0 -36.5}
    ota_tie m16 vdd $rail(3) {-3.3 -1.0}
    ota_drop [ota_pinpt mb2 vss] $rail(1)
    foreach name {mb0 mb1 mb9 mb3 mb7 mb6} {ota_drop [ota_pinpt $name vdd] $rail(3)}
    foreach name {mb5 mb8} {ota_drop [ota_pinpt $name vss] $rail(4)}

    # route the cascode gate bias
    set pts [list [ota_gout m5 -21.0] [ota_gout m6 21.0]]
    set r [ota_pinpt mb6 vpc]
    wire_v metal4 [lindex $r 0] $tp10 $tp20
    lappend pts [list [lindex $r 0] $tp10]
    ota_track $tp10 $pts
    ota_track $tp20 [list [list [lindex $r 0] $tp20] [ota_gout mb6 [ota_mid mb6 G]] [ota_gout m16c 12.0] [ota_pinpt mb5 vpc]]

    # route the load gate bias
    wire_v metal4 5.25 $tp11 $tp21
    ota_track $tp11 [list [ota_gout m9 -7.0] [ota_gout m10 7.0] [ota_pt m15 vpl 45.0] [list 5.25 $tp11]]
    ota_track $tp21 [list [list 5.25 $tp21] [ota_gout m16 -1.8] [ota_pt m16c vpl 8.0]]

    # route the pull-up cascode node
    set a [ota_pt m16 vplx 0.8]
    set yl [lindex $ota_dev(m16c,vplx) 2]
    wire_v metal4 0.8 [lindex $a 1] $yl
    ota_hop [list 0.8 $yl] [expr {[lindex $ota_dev(m16c,vplx) 0] + 0.3}]

    # route the bias input
    set pts {}
    foreach name {mb0 mb1 mb9 mb3 mb7} {lappend pts [ota_gout $name [ota_mid $name G]]}
    lappend pts [ota_pinpt mb0 ib]
    ota_track $tp22 $pts
    ota_port ib [lindex $pts 0 0] $tp22 $ytop

    # route the outputs
    foreach side {-1 1} net {outn outp} s {m14 m13} o {m12 m11} t {ms7 ms3} {
        set x [expr {46.0 * $side}]
        set a [ota_pt $s $net $x]
        set b [ota_pt $o $net $x]
        ota_port $net $x 0 $tp12
        set c [ota_pinpt ${t}p $net]
        set d [ota_pinpt ${t}n $net [lindex $c 0]]
        wire_v metal4 [lindex $c 0] $tp12 [lindex $d 1]
        ota_track $tp12 [list [list $x $tp12] [list [lindex $c 0] $tp12]]
    }

    # route switch plates and far ends
    set far(vcm) {}; set far(vref) {}; set far(ctl) {}
    # Keep ctl two tracks from the clocks, because 8 fF from ph1 on ctl
    # upset the common-mode loop in every amplify phase.
    set fary(ctl) $tn30; set fary(vcm) $tn31; set fary(vref) $tn32
    set clk(ph1) {}; set clk(ph2) {}; set clk(ph1b) {}; set clk(ph2b) {}
    set plate(rpa) {}; set plate(rpb) {}; set plate(rna) {}; set plate(rnb) {}
    for {set i 1} {$i <= 8} {incr i} {
        lassign [ota_swnets $i n] f p c
        set a [ota_pinpt ms${i}p $p]
        set b [ota_pinpt ms${i}n $p [lindex $a 0]]
        wire_v metal4 [lindex $a 0] [lindex $a 1] [lindex $b 1]
        lappend plate($p) [lindex $a 0]
        set ota_dev(plate,$i) [lindex $a 0]
        if {$f ne "outp" && $f ne "outn"} {
            set a [ota_pinpt ms${i}p $f]
            ota_pinpt ms${i}n $f [lindex $a 0]
            lappend far($f) [lindex $a 0]
            wire_v metal4 [lindex $a 0] [lindex $a 1] $fary($f)
        }
        lappend clk($c) [ota_gout ms${i}n [ota_mid ms${i}n G]]
        lappend clk(${c}b) [ota_gout ms${i}p [ota_mid ms${i}p G]]
    }
    foreach net {rpa rna} {
        set pts {}; foreach x $plate($net) {lappend pts [list $x $tp20]}
        ota_track $tp20 $pts
    }
    foreach net {rpb rnb} {
        set pts {}; foreach x $plate($net) {lappend pts [list $x $tp21]}
        ota_track $tp21 $pts
    }
    foreach net {vcm vref ctl} t [list $tn31 $tn32 $tn30] {
        set pts {}; foreach x $far($net) {lappend pts [list $x $t]}
        set far($net) $pts
    }

    # route vcm, vref and ctl
    ota_port vcm 4.5 $tn31 $ytop
    ota_track $tn31 [concat $far(vcm) [list [list 4.5 $tn31]]]
    ota_track $tn32 [concat $far(vref) [list [ota_pinpt mb7 vref] [ota_pinpt mb8 vref] [ota_gout mb8 [ota_mid mb8 G]]]]
    set g [ota_gout m15 47.3]
    wire_v metal4 -47.3 [expr {[lindex $ota_dev(m12,box) 1] + 2.01}] $tn30
    ota_track $tn30 [concat $far(ctl) [list $g [list -47.3 $tn30]]]

    # route the clocks
    # run the reset clock up the axis, between o1n and o1p
    set mrn [ota_gout mrn 0.0]
    ota_track $tn34 [concat $clk(ph1) [list $mrn]]
    ota_port ph1 0.0 $tn34 $ytop
    ota_track $tn35 $clk(ph2)
    ota_port ph2 12.0 $tn35 $ytop
    ota_track $tn35 [list [list 12.0 $tn35] [lindex $clk(ph2) 0]]
    ota_track $tp23 [concat $clk(ph1b) [list [ota_gout mrp 2.0]]]
    ota_port ph1b 8.0 $tp23 $ytop
    ota_track $tp23 [list [list 8.0 $tp23] [lindex $clk(ph1b) 0]]
    ota_track $tp24 $clk(ph2b)
    ota_port ph2b 16.0 $tp24 $ytop
    ota_track $tp24 [list [list 16.0 $tp24] [lindex $clk(ph2b) 0]]
}

# read the rectangles of some layers of a cell, in um
proc ota_rects {cell pattern} {
    set f [open $cell.mag]
    set text [read $f]
    close $f
    set unit [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set rects {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp $pattern $layer] && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [list [expr {$a * $unit}] [expr {$b * $unit}] [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    return $rects
}

# place a poly resistor and record its ends
proc ota_res {name x y} {
    global ota_dev
    ota_mos $name rppd ota_rz {w 0.5 l 18 bar 0} $x $y
    set pads {}
    foreach r [ota_rects ota_rz {^polycont$}] {
        lassign $r a b c d
        lappend pads [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
    }
    set pads [lsort -real -index 1 $pads]
    set ota_dev($name,bottom) [list [expr {$x + [lindex $pads 0 0]}] [expr {$y + [lindex $pads 0 1]}]]
    set ota_dev($name,top) [list [expr {$x + [lindex $pads end 0]}] [expr {$y + [lindex $pads end 1]}]]
}

# stack on a resistor end pad
proc ota_rzpt {name end} {
    global ota_dev
    lassign $ota_dev($name,$end) x y
    set x [snap $x]
    set y [snap $y]
    via_stack $x $y 2 4
    return [list $x $y]
}

# look up the nets of a sense switch
proc ota_swnets {index type} {
    set side [expr {$index <= 4 ? "p" : "n"}]
    set out [expr {$index <= 4 ? "outp" : "outn"}]
    set k [expr {($index - 1) % 4}]
    set clock [lindex {ph1 ph1 ph2 ph2} $k]
    if {$type eq "p"} {append clock b}
    set plate [lindex [list r${side}a r${side}b r${side}a r${side}b] $k]
    set far [lindex [list vcm vref $out ctl] $k]
    return [list $far $plate $clock]
}

# drop a top via to a metal5 island
proc ota_topvia {x y} {
    paint_rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    paint_rect metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    paint_rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint_rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# connect metal4 to metal5
proc ota_via4 {x y} {
    paint_rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint_rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_rect metal5 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# place the MIM capacitors above the devices
proc ota_caps {yn2 yp1 yp2 yn3} {
    global ota_dev
    foreach side {-1 1} z {rz2 rz1} cc {cc2 cc1} cs {cs2 cs1} cr {cr2 cr1} {
        # connect the compensation capacitor
        set w 8.7
        set x0 [expr {$side > 0 ? 47.2 : -47.2 - $w}]
        set y0 [expr {$yn2 + 0.1}]
        place_device cap_cmim ota_cc {w 7.5 l 7.5} $x0 $y0
        lassign [ota_rzpt $z bottom] zx zy
        set xe [expr {$side > 0 ? $x0 + $w : $x0}]
        paint_rect metal5 [expr {min($xe, $zx)}] [expr {$zy - 0.4}] [expr {max($xe, $zx) + 0.0}] [expr {$zy + 0.4}]
        paint_rect metal5 [expr {$zx - 0.4}] [expr {$zy - 0.4}] [expr {$zx + 0.4}] [expr {$zy + 0.4}]
        ota_via4 $zx $zy
        set ym [expr {$y0 + $w / 2.0}]
        set xo [expr {46.0 * $side}]
        set xi [expr {$x0 + $w / 2.0}]
        paint_rect metal6 [expr {min($xi, $xo) - 0.82}] [expr {$ym - 0.82}] [expr {max($xi, $xo) + 0.82}] [expr {$ym + 0.82}]
        ota_topvia $xo $ym

        # connect the output sense capacitor
        set w 4.84
        set x0 [expr {$side > 0 ? 48.0 : -48.0 - $w}]
        set y0 [expr {$yp1 + 0.5}]
        place_device cap_cmim ota_cs {w 3.64 l 3.64} $x0 $y0
        set ym [expr {$y0 + $w / 2.0}]
        set xc [expr {47.3 * $side}]
        set xe [expr {$side > 0 ? $x0 : $x0 + $w}]
        paint_rect metal5 [expr {min($xe, $xc) - 0.4}] [expr {$ym - 0.4}] [expr {max($xe, $xc) + 0.4}] [expr {$ym + 0.4}]
        ota_via4 $xc $ym
        set yt [expr {$y0 + $w + 1.7}]
        set xi [expr {$x0 + $w / 2.0}]
        paint_rect metal6 [expr {$xi - 0.82}] [expr {$y0 + 0.8}] [expr {$xi + 0.82}] [expr {$yt + 0.82}]
        paint_rect metal6 [expr {min($xi, $xo) - 0.82}] [expr {$yt - 0.82}] [expr {max($xi, $xo) + 0.82}] [expr {$yt + 0.82}]
        ota_topvia $xo $yt

        # connect the switched capacitor
        set w 5.66
        set x0 [expr {$side > 0 ? 34.6 : -34.6 - $w}]
        set y0 [expr {$yn3 + 0.3}]
        place_device cap_cmim ota_cr {w 4.46 l 4.46} $x0 $y0
        set xb $ota_dev(plate,[expr {$side > 0 ? 2 : 6}])
        paint_rect metal5 [expr {$xb - 0.3}] [expr {$y0 - 0.8}] [expr {$xb + 0.3}] [expr {$y0 + 0.1}]
        ota_via4 $xb [expr {$y0 - 0.5}]
        set index [expr {$side > 0 ? 3 : 7}]
        set xa $ota_dev(plate,$index)
        set ya [lindex $ota_dev(ms${index}n,r[expr {$side > 0 ? "p" : "n"}]a) 2]
        set xi [expr {$x0 + $w / 2.0}]
        paint_rect metal6 [expr {min($xi, $xa) - 0.82}] [expr {$ya - 0.82}] [expr {max($xi, $xa) + 0.82}] [expr {$ya + 0.82}]
        ota_topvia $xa $ya
    }

    # place the ctl load with its vss plate below, which screens ctl from the routing
    place_device cap_cmim ota_cx {w 17.5 l 17.5} -9.35 [expr {$yn2 - 0.6}]

    # tie the vss plate to the tail source drop at x = 8
    set yv [expr {$yn2 - 0.9}]
    paint_rect metal5 7.6 [expr {$yv - 0.3}] 8.4 [expr {$yn2 - 0.5}]
    ota_via4 8.0 $yv

    # take ctl from the top plate out to the ctl drops on both sides
    # Both sides keep ctl's coupling to the two halves equal, because a common-mode step on ctl
    # would otherwise reach the residue.
    set yc [expr {$yp2 + 3.5}]
    foreach side {-1 1} {
        set x [expr {5.0 * $side}]
        paint_rect metal6 [expr {$x - 0.82}] [expr {$yn2 + 15.0}] [expr {$x + 0.82}] [expr {$yc + 0.82}]
        paint_rect metal6 [expr {min($x, 47.3 * $side) - 0.82}] [expr {$yc - 0.82}] [expr {max($x, 47.3 * $side) + 0.82}] [expr {$yc + 0.82}]
        ota_topvia [expr {47.3 * $side}] $yc
    }
}

# build the resistor cell with its implant block
proc ota_rz_cell {} {
    if {[lsearch [cellname list allcells] ota_rz] >= 0} return
    load ota_scratch -silent
    place_device rppd ota_rz {w 0.5 l 18 bar 0} 0 0
    set poly {1e9 1e9 -1e9 -1e9}
    foreach r [ota_rects ota_rz {^(poly|polycont|ppolyres)$}] {
        lassign $poly p0 p1 p2 p3
        lassign $r a b c d
        set poly [list [expr {min($p0, $a)}] [expr {min($p1, $b)}] [expr {max($p2, $c)}] [expr {max($p3, $d)}]]
    }
    lassign $poly p0 p1 p2 p3

    # Magic writes no EXTBlock for rppd and drops mask hints when it saves a .mag. Write the
    # cell to GDS with the hint and read it back read-only, which keeps the layer.
    load ota_rz -silent
    set units [units]
    units microns
    property MASKHINTS_EXTBLOCK "[snap [expr {$p0 - 0.18}]] [snap [expr {$p1 - 0.18}]] [snap [expr {$p2 + 0.18}]] [snap [expr {$p3 + 0.18}]]"
    units {*}$units
    gds write ota_rz.gds
    load ota_scratch -silent
    select top cell
    select clear
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    cellname delete ota_rz
    gds readonly true
    gds read [file normalize ota_rz.gds]
    gds readonly false
    save ota_rz
}
