# Trim bank footprint stand-in

proc draw_xtal_bank {} {
    load xtal_bank
    set width 120.0
    set height 180.0
    set ports [dict create]

    # Draw the outline corners
    box 0um 0um 1um 1um
    paint metal1
    box [expr {$width - 1}]um [expr {$height - 1}]um ${width}um ${height}um
    paint metal1

    # Place the node on the east edge
    set y [expr {$height / 2}]
    box [expr {$width - 2}]um [expr {$y - 1.8}]um ${width}um [expr {$y + 1.8}]um
    paint metal6
    label NODE c metal6
    port make
    dict set ports NODE [dict create layer m6 box [list [expr {$width - 2}] [expr {$y - 1.8}] $width [expr {$y + 1.8}]] side east]

    # Place the control pins on the south edge
    set x 10.0
    foreach name {T0 T1 T2 T3 T4 T5 EN VDDD VSS} {
        set layer [expr {$name in {VDDD VSS} ? "m3" : "m2"}]
        box [expr {$x - 0.15}]um 0um [expr {$x + 0.15}]um 0.6um
        paint $layer
        label $name c $layer
        port make
        dict set ports $name [dict create layer $layer box [list [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6] side south]
        set x [expr {$x + 12.0}]
    }
    dict set ports bbox [list 0 0 $width $height]
    set ::xtal_bank_ports $ports
    return $ports
}
