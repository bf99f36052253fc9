# Trim bank footprint stand-in

proc draw_xtal_bank {} {
    global xtal_bank_layout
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
    box [expr {$width - 2}]um [expr {$y - 1}]um ${width}um [expr {$y + 1}]um
    paint metal3
    box [expr {$width - 1}]um ${y}um [expr {$width - 1}]um ${y}um
    label NODE c metal3
    port make
    dict set ports NODE [list $width $y metal3]

    # Place the control pins on the south edge
    set x 10.0
    foreach name {T0 T1 T2 T3 T4 T5 EN VDDD VSS} {
        box [expr {$x - 0.5}]um 0um [expr {$x + 0.5}]um 2um
        paint metal2
        box ${x}um 1um ${x}um 1um
        label $name c metal2
        port make
        dict set ports $name [list $x 0.0 metal2]
        set x [expr {$x + 12.0}]
    }
    set xtal_bank_layout [dict create width $width height $height ports $ports]
}
