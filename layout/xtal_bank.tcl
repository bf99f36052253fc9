# Trim capacitor bank layout

namespace eval xtal_bank {
    variable unit 7.955
    variable pitch_x 9.9
    variable pitch_y 20.355
    variable channel 11.2

    # Bit of each array unit, west to east, south row first; every row is a palindrome
    # and row r equals row 8-r, so every bit has its centroid on the centre unit
    variable pattern {
        {5 5 5 5 5 5 5}
        {5 5 5 4 5 5 5}
        {5 4 4 3 4 4 5}
        {4 2 3 4 3 2 4}
        {5 3 1 0 1 3 5}
        {4 2 3 4 3 2 4}
        {5 4 4 3 4 4 5}
        {5 5 5 4 5 5 5}
        {5 5 5 5 5 5 5}
    }

    # Plate line width per bit, MSB first
    variable line_width {5 1.0 4 0.8 3 0.6 2 0.6 1 0.6 0 0.4}

    # Switch finger width and pull-up length per bit
    variable finger_width {5 1.06 4 1.06 3 1.06 2 1.06 1 1.0 0 0.85}
    variable pull_length {5 2.0 4 2.0 3 2.0 2 2.0 1 2.0 0 2.5}

    variable ports [dict create]
}

# Paint one rectangle in microns, snapped to the 5 nm grid
proc xtal_bank::paint_rect {layer x1 y1 x2 y2} {
    set values {}
    foreach v [list $x1 $y1 $x2 $y2] {
        lappend values [expr {round($v * 200.0) / 200.0}]um
    }
    box values {*}$values
    paint $layer
}

proc xtal_bank::paint_square {layer x y half} {
    set x [expr {round($x * 100.0) / 100.0}]
    set y [expr {round($y * 100.0) / 100.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias at one point from metal level low up to metal level high
proc xtal_bank::via_stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        paint_square m$level $x $y 0.2
        paint_square m[expr {$level + 1}] $x $y 0.2
        paint_square via$level $x $y 0.1
    }
}

# Draw a MOS with vertical gates from its lower-left diffusion corner. Every gate is
# joined by a poly bar above the diffusion with its contact east of the last strip.
# Returns the strip centres, the diffusion top and bottom and the gate pad position.
proc xtal_bank::mos {kind x0 y0 w l nf} {
    if {$kind eq "n"} {
        set diff ndiff; set gate nmos; set contact ndiffc
    } else {
        set diff pdiff; set gate pmos; set contact pdiffc
    }
    set narrow [expr {$w < 0.3}]
    set gap [expr {$narrow ? 0.14 : 0.11}]
    set step [expr {$l + 2 * $gap + 0.16}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x0 + 0.15 + $i * $step}]
    }
    set xend [expr {[lindex $strips end] + 0.15}]
    set ymid [expr {$y0 + $w / 2.0}]
    if {$narrow} {
        set top [expr {$ymid + 0.15}]
        set bottom [expr {$ymid - 0.15}]
    } else {
        set top [expr {$y0 + $w}]
        set bottom $y0
    }

    # diffusion and contacts
    paint_rect $diff $x0 $y0 $xend [expr {$y0 + $w}]
    foreach x $strips {
        if {$narrow} {
            paint_rect $diff [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
            paint_rect $contact [expr {$x - 0.08}] [expr {$ymid - 0.08}] \
                [expr {$x + 0.08}] [expr {$ymid + 0.08}]
            paint_rect m1 [expr {$x - 0.13}] [expr {$ymid - 0.13}] \
                [expr {$x + 0.13}] [expr {$ymid + 0.13}]
        } else {
            paint_rect $contact [expr {$x - 0.08}] [expr {$y0 + 0.07}] \
                [expr {$x + 0.08}] [expr {$y0 + $w - 0.07}]
            paint_rect m1 [expr {$x - 0.13}] [expr {$y0 + 0.02}] \
                [expr {$x + 0.13}] [expr {$y0 + $w - 0.02}]
        }
    }

    # gates and poly bar
    set bar_low [expr {$top + 0.16}]
    set bar_high [expr {$bar_low + 0.30}]
    set pad_x [expr {$xend + 0.45}]
    set pad_y [expr {$bar_low + 0.15}]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {[lindex $strips $i] + 0.08 + $gap}]
        paint_rect poly $gx [expr {$y0 - 0.18}] [expr {$gx + $l}] $bar_high
        paint_rect $gate $gx $y0 [expr {$gx + $l}] [expr {$y0 + $w}]
    }
    set first_gate [expr {[lindex $strips 0] + 0.08 + $gap}]
    paint_rect poly $first_gate $bar_low [expr {$pad_x + 0.15}] $bar_high
    paint_rect pc [expr {$pad_x - 0.08}] [expr {$pad_y - 0.08}] \
        [expr {$pad_x + 0.08}] [expr {$pad_y + 0.08}]
    paint_rect m1 [expr {$pad_x - 0.13}] [expr {$pad_y - 0.18}] \
        [expr {$pad_x + 0.13}] [expr {$pad_y + 0.18}]

    return [dict create strips $strips top $top bottom $bottom \
        pad_x $pad_x pad_y $pad_y xend [expr {$pad_x + 0.15}] \
        strip_low [expr {$narrow ? $ymid - 0.13 : $y0 + 0.02}] \
        strip_high [expr {$narrow ? $ymid + 0.13 : $y0 + $w - 0.02}]]
}

# Width of a MOS drawn by mos, gate pad included
proc xtal_bank::mos_width {w l nf} {
    set gap [expr {$w < 0.3 ? 0.14 : 0.11}]
    return [expr {0.3 + $nf * ($l + 2 * $gap + 0.16) + 0.6}]
}

# Join strips of one terminal: even strips down to y_low, odd strips up to y_high
proc xtal_bank::extend_strips {device parity y} {
    set strips [dict get $device strips]
    for {set i $parity} {$i < [llength $strips]} {incr i 2} {
        set x [lindex $strips $i]
        if {$y < [dict get $device strip_low]} {
            paint_rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [dict get $device strip_high]
        } else {
            paint_rect m1 [expr {$x - 0.13}] [dict get $device strip_low] [expr {$x + 0.13}] $y
        }
    }
}

# Draw a horizontal M2 bar over odd strips with a via on each
proc xtal_bank::drain_bar {device y} {
    set strips [dict get $device strips]
    extend_strips $device 1 [expr {$y + 0.2}]
    set x1 [expr {[lindex $strips 1] - 0.2}]
    set x2 [expr {[lindex $strips end] + 0.2}]
    if {[llength $strips] % 2 == 1} {
        set x2 [expr {[lindex $strips end-1] + 0.2}]
    }
    paint_rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    for {set i 1} {$i < [llength $strips]} {incr i 2} {
        paint_square via1 [lindex $strips $i] $y 0.1
    }
    return [list $x1 $x2]
}

# Draw a tie strip of kind p (ptap, VSS) or n (ntap, VDDD) with its M1 line
proc xtal_bank::tie {kind x1 x2 y} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    paint_rect $diff $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.5}]} {
        paint_rect $contact [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    }
    paint_rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc xtal_bank::label_port {name layer x1 y1 x2 y2 side} {
    variable ports
    paint_rect $layer $x1 $y1 $x2 $y2
    box values [expr {round($x1 * 200) / 200.0}]um [expr {round($y1 * 200) / 200.0}]um \
        [expr {round($x2 * 200) / 200.0}]um [expr {round($y2 * 200) / 200.0}]um
    label $name c $layer
    select area label
    port make
    select clear
    dict set ports $name [dict create layer $layer box [list $x1 $y1 $x2 $y2] side $side]
}

# Draw one inverter column (N below, P above) and return both devices
proc xtal_bank::inverter {x wn} {
    variable rows
    set n [mos n $x [dict get $rows n_y0] $wn 0.13 1]
    set p [mos p $x [dict get $rows p_y0] 0.6 0.13 1]
    extend_strips $n 0 [dict get $rows ptap_y]
    extend_strips $p 0 [dict get $rows ntap_y]
    drain_bar $n [dict get $rows n_bar]
    drain_bar $p [dict get $rows p_bar]
    set out [lindex [dict get $n strips] 1]
    paint_rect m2 [expr {$out - 0.2}] [dict get $rows n_bar] [expr {$out + 0.2}] [dict get $rows p_bar]
    gate_column $n $p
    return [list $n $p]
}

# Join the gate pads of an N and a P device stacked in one column by an M2 line
proc xtal_bank::gate_column {n p} {
    set x [dict get $n pad_x]
    paint_square via1 $x [dict get $n pad_y] 0.1
    paint_square via1 $x [dict get $p pad_y] 0.1
    paint_rect m2 [expr {$x - 0.15}] [expr {[dict get $n pad_y] - 0.2}] \
        [expr {$x + 0.15}] [expr {[dict get $p pad_y] + 0.2}]
}

proc xtal_bank::hline {layer x1 x2 y half} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    paint_rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc xtal_bank::vline {layer x y1 y2 half} {
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    paint_rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

# Draw one MIM unit from the lower-left corner of its Metal5 plate
proc xtal_bank::mim_unit {x y size} {
    paint_rect m5 $x $y [expr {$x + $size + 1.2}] [expr {$y + $size + 1.2}]
    paint_rect mimcap [expr {$x + 0.6}] [expr {$y + 0.6}] \
        [expr {$x + 0.6 + $size}] [expr {$y + 0.6 + $size}]
    paint_rect mimcc [expr {$x + 0.8}] [expr {$y + 0.8}] \
        [expr {$x + 0.4 + $size}] [expr {$y + 0.4 + $size}]
    paint_rect m6 [expr {$x + 0.8}] [expr {$y + 0.8}] \
        [expr {$x + 0.4 + $size}] [expr {$y + 0.4 + $size}]
}

# Short a MIM's top plate to a Metal5 tab beside it; side is 1 (north) or -1 (south)
proc xtal_bank::top_tab {x y size side} {
    set xc [expr {$x + 0.6 + $size / 2.0}]
    if {$side > 0} {
        set edge [expr {$y + 0.6 + $size}]
    } else {
        set edge [expr {$y + 0.6}]
    }
    set via_y [expr {$edge + $side * 1.55}]
    paint_rect m5 [expr {$xc - 1.0}] [expr {min($edge, $via_y + $side * 0.5)}] \
        [expr {$xc + 1.0}] [expr {max($edge, $via_y + $side * 0.5)}]
    paint_square via5 $xc $via_y 0.31
    paint_rect m6 [expr {$xc - 1.0}] [expr {min($edge - $side * 1.0, $via_y + $side * 0.65)}] \
        [expr {$xc + 1.0}] [expr {max($edge - $side * 1.0, $via_y + $side * 0.65)}]
}

proc xtal_bank::draw {} {
    variable unit
    variable pitch_x
    variable pitch_y
    variable channel
    variable pattern
    variable line_width
    variable finger_width
    variable pull_length
    variable rows
    variable ports
    set ports [dict create]

    # Rows of the driver strip
    set rows [dict create ptap_y 1.95 n_y0 2.5 n_bar 4.1 ntap_y 5.35 p_y0 5.9 p_bar 7.5]
    set ptap_y 1.95
    set ntap_y 5.35
    set n_bar 4.1
    set p_bar 7.5
    set enb_y 4.7
    set tbar_y 4.6
    set ready_y 6.0
    set hold_y 8.3

    # Count units per bit and row
    set counts [dict create]
    for {set r 0} {$r < 9} {incr r} {
        foreach bit [lindex $pattern $r] {
            dict incr counts "$r,$bit"
        }
    }

    # Place slots so that each switch gate pad sits on its driver output
    set x_vss 0.5
    set gate_x [dict create]
    set previous [expr {$x_vss + 0.5}]
    foreach bit {5 4 3 2 1 0} {
        set most 0
        for {set r 0} {$r < 9} {incr r} {
            if {[dict exists $counts "$r,$bit"]} {
                set most [expr {max($most, [dict get $counts "$r,$bit"])}]
            }
        }
        set width [mos_width [dict get $finger_width $bit] 0.13 [expr {2 * $most}]]
        set x [expr {max($previous + $width + 0.3, $previous + 5.4)}]
        dict set gate_x $bit $x
        set previous [expr {$x + 0.5}]
    }

    # Draw drivers, one slice per bit
    foreach bit {5 4 3 2 1 0} {
        set x0 [expr {[dict get $gate_x $bit] - 3.86}]
        lassign [inverter $x0 0.3] na pa
        set nc [mos n [expr {$x0 + 1.6}] 2.5 0.6 0.13 1]
        set pc [mos p [expr {$x0 + 1.6}] 5.9 0.6 0.13 1]
        set nb [mos n [expr {$x0 + 3.2}] 2.5 0.6 0.13 1]
        set pb [mos p [expr {$x0 + 3.2}] 5.9 0.6 0.13 1]
        extend_strips $nc 0 $ptap_y
        extend_strips $pc 0 $ntap_y
        extend_strips $pb 0 $ntap_y
        gate_column $nc $pc
        gate_column $nb $pb

        # series pair node
        set stack_y 2.8
        hline m1 [lindex [dict get $nc strips] 1] [lindex [dict get $nb strips] 0] $stack_y 0.13

        # output node up to the switch gate bus
        drain_bar $nb $n_bar
        drain_bar $pc $p_bar
        drain_bar $pb $p_bar
        set out [lindex [dict get $nb strips] 1]
        hline m2 [lindex [dict get $pc strips] 1] $out $p_bar 0.2
        vline m2 $out $n_bar $p_bar 0.2
        paint_square via2 $out $p_bar 0.1

        # inverted code bit to the NAND gate
        set tbar [lindex [dict get $na strips] 1]
        hline m3 $tbar [dict get $nb pad_x] $tbar_y 0.15
        paint_square via2 $tbar $tbar_y 0.1
        paint_square via2 [dict get $nb pad_x] $tbar_y 0.1

        # ready input from the M4 line
        set ready_x [dict get $nc pad_x]
        paint_square via2 $ready_x $ready_y 0.1
        paint_square m3 $ready_x $ready_y 0.2
        paint_square via3 $ready_x $ready_y 0.1

        # code input down to the south edge
        set t_x [dict get $na pad_x]
        vline m2 $t_x 0.0 [dict get $na pad_y] 0.15
        label_port T$bit m2 [expr {$t_x - 0.15}] 0.0 [expr {$t_x + 0.15}] 0.6 south
    }
    set x_e [expr {[dict get $gate_x 0] + 1.0}]

    # Draw enable hold and plate bias
    lassign [inverter $x_e 0.3] enn enp
    lassign [inverter [expr {$x_e + 1.6}] 0.3] rdn rdp
    lassign [inverter [expr {$x_e + 3.2}] 0.3] rbn rbp
    set clear [mos n [expr {$x_e + 4.8}] 2.5 1.0 0.13 1]
    set replica [mos n [expr {$x_e + 6.6}] 2.5 1.06 0.13 8]
    set mirror [mos p [expr {$x_e + 4.8}] 5.9 0.15 2.0 6]
    set charge_x [expr {[dict get $mirror xend] + 0.5}]
    set charge [mos p $charge_x 5.9 0.15 40.0 1]
    extend_strips $clear 0 $ptap_y
    extend_strips $replica 0 $ptap_y
    extend_strips $mirror 0 $ntap_y
    extend_strips $charge 0 $ntap_y
    set x_end [expr {[dict get $charge xend] + 1.0}]

    # enable input down to the south edge
    set en_x [dict get $enn pad_x]
    vline m2 $en_x 0.0 [dict get $enn pad_y] 0.15
    label_port EN m2 [expr {$en_x - 0.15}] 0.0 [expr {$en_x + 0.15}] 0.6 south

    # inverted enable on M4 to both hold devices
    set enb_x [lindex [dict get $enn strips] 1]
    via_stack $enb_x $enb_y 2 4
    set clear_gate [dict get $clear pad_x]
    paint_square via1 $clear_gate [dict get $clear pad_y] 0.1
    vline m2 $clear_gate [dict get $clear pad_y] $enb_y 0.15
    via_stack $clear_gate $enb_y 2 4
    set charge_gate [dict get $charge pad_x]
    paint_square via1 $charge_gate [dict get $charge pad_y] 0.1
    vline m2 $charge_gate $enb_y [dict get $charge pad_y] 0.15
    via_stack $charge_gate $enb_y 2 4
    hline m4 $enb_x $charge_gate $enb_y 0.2

    # hold node on M4 above the strip
    drain_bar $clear $n_bar
    drain_bar $charge $p_bar
    set clear_out [lindex [dict get $clear strips] 1]
    paint_square via2 $clear_out $n_bar 0.1
    vline m3 $clear_out $n_bar $hold_y 0.15
    paint_square via3 $clear_out $hold_y 0.1
    set charge_out [lindex [dict get $charge strips] 1]
    paint_square via2 $charge_out $p_bar 0.1
    vline m3 $charge_out $p_bar $hold_y 0.15
    paint_square via3 $charge_out $hold_y 0.1
    set hold_gate [dict get $rdn pad_x]
    vline m2 $hold_gate [dict get $rdp pad_y] $hold_y 0.15
    via_stack $hold_gate $hold_y 2 4
    hline m4 $hold_gate $charge_out $hold_y 0.2

    # ready chain
    set readyb [lindex [dict get $rdn strips] 1]
    hline m3 $readyb [dict get $rbn pad_x] $tbar_y 0.15
    paint_square via2 $readyb $tbar_y 0.1
    paint_square via2 [dict get $rbn pad_x] $tbar_y 0.1
    set ready [lindex [dict get $rbn strips] 1]
    via_stack $ready $ready_y 2 4
    hline m4 [expr {[dict get $gate_x 5] - 2.2}] $ready $ready_y 0.2

    # bias diode and replica
    drain_bar $replica $n_bar
    lassign [drain_bar $mirror $p_bar] bias_x1 bias_x2
    set mirror_gate [dict get $mirror pad_x]
    paint_square via1 $mirror_gate [dict get $mirror pad_y] 0.1
    vline m2 $mirror_gate [dict get $mirror pad_y] $p_bar 0.15
    hline m2 $bias_x2 $mirror_gate $p_bar 0.2
    set replica_out [lindex [dict get $replica strips] 1]
    vline m2 $replica_out $n_bar $p_bar 0.2
    set replica_gate [dict get $replica pad_x]
    vline m1 $replica_gate $ptap_y [dict get $replica pad_y] 0.13
    set x_bias [lindex [dict get $mirror strips] 1]
    paint_square via2 $x_bias $p_bar 0.1

    # ties and well of the strip
    tie p [expr {$x_vss - 0.3}] $x_end $ptap_y
    tie n [expr {[dict get $gate_x 5] - 4.2}] $x_end $ntap_y
    paint_rect nwell [expr {[dict get $gate_x 5] - 4.6}] 4.9 [expr {$x_end + 0.4}] 7.0

    # Place the west columns and the array
    set x_p0 [expr {$x_bias + 1.2}]
    set x_vdd [expr {$x_p0 + 25.0}]
    set x_a [expr {$x_vdd + 1.5}]
    set y_caps 10.5
    # the fixed cap sits east in a 46.8 um room, so nothing else moves with its size
    set fixed_room 46.8
    set fixed_size 39.2
    set hold_size 28.0
    set y_a [expr {$y_caps + $fixed_room + 4.0}]

    set top [expr {$y_a + 11 * $pitch_y}]


    # Draw units and dummies
    for {set c 0} {$c < 9} {incr c} {
        for {set rr 0} {$rr < 11} {incr rr} {
            set x [expr {$x_a + $c * $pitch_x}]
            set y [expr {$y_a + $rr * $pitch_y + $channel}]
            mim_unit $x $y $unit
            set dummy [expr {$c == 0 || $c == 8 || $rr == 0 || $rr == 10}]
            if {$dummy} {
                top_tab $x $y $unit [expr {$rr > 5 ? 1 : -1}]
            }
        }
    }

    # join the dummy plates into one VSS ring
    set plate [expr {$unit + 1.2}]
    set x_last [expr {$x_a + 8 * $pitch_x + $plate}]
    foreach rr {0 10} {
        set y [expr {$y_a + $rr * $pitch_y + $channel}]
        paint_rect m5 $x_a $y $x_last [expr {$y + $plate}]
    }
    foreach x [list [expr {$x_a + $plate / 2.0 + 2.0}] [expr {$x_last - $plate / 2.0 - 2.0}]] {
        vline m5 $x [expr {$y_a + $channel + 1}] [expr {$y_a + 10 * $pitch_y + $channel + 1}] 0.5
    }

    # VSS shield in every column gap, so no two plates face each other
    for {set c 1} {$c < 9} {incr c} {
        set x [expr {round(($x_a + $c * $pitch_x - ($pitch_x - $plate) / 2.0) * 200.0) / 200.0}]
        vline m5 $x [expr {$y_a + $channel + 1}] [expr {$y_a + 10 * $pitch_y + $channel + 1}] 0.105
    }

    # VSS shield along the foot of every channel, between the plate lines and the row below
    for {set rr 1} {$rr < 11} {incr rr} {
        hline m5 $x_a $x_last [expr {$y_a + $rr * $pitch_y + 0.45}] 0.15
    }

    # NODE sheet over the active units
    set x1 [expr {$x_a + $pitch_x + 0.8}]
    set x2 [expr {$x_a + 7 * $pitch_x + 0.4 + $unit}]
    set y1 [expr {$y_a + $pitch_y + $channel + 0.8}]
    set y2 [expr {$y_a + 9 * $pitch_y + $channel + 0.4 + $unit}]
    paint_rect m6 $x1 $y1 $x2 $y2

    # NODE leaves through the gap above dummy row 5 of the east column
    set gap_mid [expr {$y_a + 6 * $pitch_y + $channel / 2.0}]
    set x_edge [expr {$x_last + 4.5}]
    hline m6 [expr {$x2 - 1.0}] $x_edge $gap_mid 1.8
    set spine_x [expr {$x_edge - 1.5}]

    # Draw each unit's own switch and pull-up in the channel below it
    set stack_dy 10.5
    set x_east [expr {$x_a + 8 * $pitch_x - 0.3}]
    set plate_x [dict create]
    set shield_x {}
    foreach bit {2 3 4 5} step {0 1 2 3} {
        dict set plate_x $bit [expr {$x_vdd - 1.2 - 1.4 * $step}]
        lappend shield_x [expr {$x_vdd - 1.9 - 1.4 * $step}]
    }
    set plate_ys [dict create]
    for {set rr 1} {$rr < 10} {incr rr} {
        set yb [expr {$y_a + $rr * $pitch_y}]
        set row [lindex $pattern [expr {$rr - 1}]]
        set bits [lsort -unique -decreasing -integer $row]

        # rails and well
        tie p [expr {$x_vss - 0.3}] $x_east [expr {$yb + 0.45}]
        tie n [expr {$x_vdd - 0.3}] $x_east [expr {$yb + 3.85}]
        paint_rect nwell [expr {$x_vdd - 0.7}] [expr {$yb + 3.4}] [expr {$x_east + 0.4}] [expr {$yb + 5.5}]
        via_stack $x_vss [expr {$yb + 0.45}] 1 3
        via_stack $x_vdd [expr {$yb + 3.85}] 1 3
        foreach x $shield_x {
            via_stack $x [expr {$yb + 0.45}] 1 3
        }

        # Metal4 lines: bias and the gate lines over the devices, then the plate lines
        # above them, each between two VSS lines
        set gate_y [dict create]
        set line_y [dict create]
        set bias_y [expr {$yb + 0.6}]
        set slot 0
        foreach bit $bits {
            incr slot
            dict set gate_y $bit [expr {$yb + 0.6 + 0.6 * $slot}]
        }
        set y [expr {$yb + 6.3}]
        foreach bit $bits {
            if {$bit == 0} continue
            hline m4 $x_vss $x_east $y 0.1
            via_stack $x_vss $y 3 4
            set y [expr {$y + 0.6}]
            dict set line_y $bit $y
            set y [expr {$y + 0.6}]
        }
        hline m4 $x_vss $x_east $y 0.1
        via_stack $x_vss $y 3 4
        hline m4 $x_bias $x_east $bias_y 0.1
        via_stack $x_bias $bias_y 3 4

        # lines run from their west buses to the bit's last unit in the row
        foreach bit $bits {
            set first -1
            set last -1
            for {set c 0} {$c < 7} {incr c} {
                if {[lindex $row $c] == $bit} {
                    if {$first < 0} {set first $c}
                    set last $c
                }
            }
            set east [expr {$x_a + ($last + 1) * $pitch_x}]
            set y [dict get $gate_y $bit]
            hline m4 [dict get $gate_x $bit] [expr {$east + 2.77}] $y 0.1
            via_stack [dict get $gate_x $bit] $y 3 4
            if {$bit < 1} continue
            set y [dict get $line_y $bit]
            if {[dict exists $plate_x $bit]} {
                set west [dict get $plate_x $bit]
                via_stack $west $y 3 4
                dict lappend plate_ys $bit $y
            } else {
                set west [expr {$x_a + ($first + 1) * $pitch_x + 1.66}]
            }
            hline m4 $west [expr {$east + 1.66}] $y 0.1
        }

        for {set c 1} {$c < 8} {incr c} {
            set bit [lindex $row [expr {$c - 1}]]
            set xu [expr {$x_a + $c * $pitch_x}]

            # switch, two fingers
            set sw [mos n [expr {$xu + 1.0}] [expr {$yb + 1.0}] [dict get $finger_width $bit] 0.13 2]
            extend_strips $sw 0 [expr {$yb + 0.45}]
            set bar_y [expr {[dict get $sw pad_y] + 0.65}]
            drain_bar $sw $bar_y
            set drain_x [lindex [dict get $sw strips] 1]

            # gate to its bit's line
            set gx [dict get $sw pad_x]
            set gy [dict get $sw pad_y]
            set y [dict get $gate_y $bit]
            paint_square via1 $gx $gy 0.1
            vline m2 $gx $gy $y 0.15
            via_stack $gx $y 2 4

            # pull-up, one finger, gate to the bias line
            set pu [mos p [expr {$xu + 3.5}] [expr {$yb + 4.5}] 0.15 [dict get $pull_length $bit] 1]
            extend_strips $pu 0 [expr {$yb + 3.85}]
            set pull_y [expr {[dict get $pu pad_y] + 0.65}]
            drain_bar $pu $pull_y
            set px [dict get $pu pad_x]
            set py [dict get $pu pad_y]
            paint_square via1 $px $py 0.1
            vline m2 $px $py $bias_y 0.15
            via_stack $px $bias_y 2 4

            # drains to the plate line and up to the unit's Metal5 plate
            set pull_x [lindex [dict get $pu strips] 1]
            paint_square via2 $pull_x $pull_y 0.1
            paint_square via2 $drain_x $pull_y 0.1
            hline m3 $pull_x $drain_x $pull_y 0.2
            set stack_y [expr {$yb + $stack_dy}]
            set low $bar_y
            if {[dict exists $line_y $bit]} {
                set low [expr {min($low, [dict get $line_y $bit])}]
                via_stack $drain_x [dict get $line_y $bit] 2 4
            }
            vline m2 $drain_x $low $stack_y 0.2
            via_stack $drain_x $stack_y 2 5
            vline m5 $drain_x $stack_y [expr {$yb + $channel + 0.5}] 0.5
        }
    }

    # Hold BIAS on a Metal3 sheet over a VSS Metal2 sheet west of the array. The plates
    # couple into BIAS through the pull-ups, and a stiffer BIAS keeps the bits independent.
    set sheet_x1 [expr {$x_bias + 1.0}]
    set sheet_x2 [expr {$x_vdd - 8.0}]
    set sheet_y1 [expr {$y_a + $pitch_y + 1.0}]
    set sheet_y2 [expr {$y_a + 9 * $pitch_y + 4.0}]
    paint_rect m3 [expr {$x_bias - 0.2}] [expr {$sheet_y1 - 0.6}] $sheet_x2 $sheet_y2
    paint_rect m2 $sheet_x1 $sheet_y1 $sheet_x2 $sheet_y2
    for {set rr 2} {$rr < 10} {incr rr} {
        set y [expr {$y_a + $rr * $pitch_y + 0.45}]
        for {set x [expr {$sheet_x1 + 1.0}]} {$x < $sheet_x2 - 1.0} {set x [expr {$x + 4.0}]} {
            paint_square via1 $x $y 0.1
        }
    }

    # Join each bit's rows on a Metal3 bus west of the array, between VSS shields
    set y_low [expr {$y_a + $pitch_y}]
    set y_high [expr {$y_a + 9 * $pitch_y + 0.6}]
    foreach x $shield_x {
        vline m3 $x $y_low $y_high 0.1
    }
    dict for {bit ys} $plate_ys {
        set ys [lsort -real $ys]
        vline m3 [dict get $plate_x $bit] [lindex $ys 0] [lindex $ys end] 0.1
    }

    # Vertical buses
    set bus_top [expr {$y_a + 9 * $pitch_y + $stack_dy}]
    foreach bit {5 4 3 2 1 0} {
        vline m3 [dict get $gate_x $bit] $p_bar $bus_top 0.15
    }
    vline m3 $x_bias $p_bar $bus_top 0.15
    vline m3 $x_vss 0.0 $bus_top 0.2
    vline m3 $x_vdd 0.0 $bus_top 0.2
    via_stack $x_vss $ptap_y 1 3
    hline m1 [expr {$x_vss - 0.3}] $x_vdd $ptap_y 0.15
    via_stack $x_vdd $ntap_y 1 3
    hline m1 [expr {$x_p0}] $x_vdd $ntap_y 0.15
    label_port VSS m3 [expr {$x_vss - 0.2}] 0.0 [expr {$x_vss + 0.2}] 0.6 south
    label_port VDDD m3 [expr {$x_vdd - 0.2}] 0.0 [expr {$x_vdd + 0.2}] 0.6 south

    # Fixed and hold capacitors under the array, bottom plates on VSS
    set fx [expr {$x_last - $fixed_size - 1.2}]
    set fy $y_caps
    mim_unit $fx $fy $fixed_size
    set hx [expr {$x_last - $fixed_room - 1.2 - $hold_size - 1.2 - 3.0}]
    mim_unit $hx $fy $hold_size
    paint_rect m5 [expr {$hx + $hold_size}] $fy [expr {$fx + 1.0}] [expr {$fy + 4.0}]
    vline m5 [expr {$x_last - 5.0}] [expr {$fy + $fixed_size}] [expr {$y_a + $channel + 1}] 1.0

    # fixed cap plate to NODE spine
    vline m6 $spine_x [expr {$fy + $fixed_size / 2.0}] [expr {$gap_mid + 1.0}] 1.5
    hline m6 [expr {$fx + $fixed_size}] $spine_x [expr {$fy + $fixed_size / 2.0}] 1.5
    label_port NODE m6 [expr {$x_edge - 2.0}] [expr {$gap_mid - 1.8}] $x_edge [expr {$gap_mid + 1.8}] east

    # bottom plates to the strip ties
    set tie_x [expr {$hx - 1.5}]
    paint_rect m5 [expr {$tie_x - 0.5}] [expr {$fy}] [expr {$hx + 0.1}] [expr {$fy + 4.0}]
    via_stack $tie_x [expr {$fy + 1.0}] 3 5
    vline m3 $tie_x $ptap_y [expr {$fy + 1.0}] 0.2
    via_stack $tie_x $ptap_y 1 3

    # hold plate down to the hold line
    set hold_tab_x [expr {$hx + 0.6 + $hold_size / 2.0}]
    set hold_edge [expr {$fy + 0.6}]
    paint_rect m6 [expr {$hold_tab_x - 1.0}] [expr {$hold_edge - 2.7}] \
        [expr {$hold_tab_x + 1.0}] [expr {$hold_edge + 1.0}]
    paint_square via5 $hold_tab_x [expr {$hold_edge - 2.0}] 0.31
    paint_square m5 $hold_tab_x [expr {$hold_edge - 2.0}] 0.5
    paint_square via4 $hold_tab_x [expr {$hold_edge - 2.0}] 0.1
    vline m4 $hold_tab_x $hold_y [expr {$hold_edge - 2.0}] 0.2

    # record the interface
    select top cell
    set bbox [box values]
    dict set ports bbox [list 0 0 $x_edge [expr {$top + 0.5}]]
}

proc draw_xtal_bank {} {
    set previous [cellname list self]
    load xtal_bank -silent
    xtal_bank::draw
    set ::xtal_bank_ports $xtal_bank::ports
    return $::xtal_bank_ports
}
