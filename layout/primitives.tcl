# PAINT
proc snapped {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_box {layer x1 y1 x2 y2} {
    set left [snapped [expr {min($x1, $x2)}]]
    set right [snapped [expr {max($x1, $x2)}]]
    set bottom [snapped [expr {min($y1, $y2)}]]
    set top [snapped [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc via1 {x1 y1 x2 y2} {
    paint_box metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    paint_box metal2 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    paint_box via1 $x1 $y1 $x2 $y2
}

proc via2 {x1 y1 x2 y2} {
    paint_box metal2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    paint_box metal3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    paint_box via2 $x1 $y1 $x2 $y2
}

proc via3 {x1 y1 x2 y2} {
    paint_box metal3 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    paint_box metal4 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    paint_box via3 $x1 $y1 $x2 $y2
}

# One side of a tap ring: tap, contacts, li and metal1. Kind p taps the substrate, n an nwell.
proc tap_strip {x1 y1 x2 y2 {kind p}} {
    paint_box ${kind}sd $x1 $y1 $x2 $y2
    paint_box ${kind}sc [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    paint_box locali [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    paint_box mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    paint_box metal1 [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
}

# DEVICES
# Each kind of device is generated once and placed by its origin.
proc device {kind args} {
    global device_cells
    set key [concat $kind $args]
    if {![info exists device_cells($key)]} {
        box 0 0 0 0
        eval magic::gencell sky130::$kind generated $args
        set device_cells($key) [instance list celldef generated]
        select cell generated
        delete
    }
    return $device_cells($key)
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [snapped $x]um [snapped $y]um
}
