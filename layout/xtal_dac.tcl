# Bias DAC layout

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/draw.tcl

# Group of each slot, south row first. Every group has its centroid on the centre
# slot: R reference, D detector, C clamp, 0 to 4 the code bits, X inner dummy.
set mirror_pattern {
    34D44D4DR334144R434444X421424
    33331330CD4033141434D2223R44R
    0444444X334D4D434CD3R2244R44C
    3C1R14C4R4X421443434444R43342
    D44342223R44RD3XDC02R33224344
    34D444443342X4R4D243344444D43
    44342233R20CDD3XR44R32224344D
    24334R444434344124X4R4C41R1C3
    C44R4422R3DC434D4D433X4444440
    R44R3222D4341413304DC03313333
    424124X444434R441433RD4D44D43
}
set cascode_pattern {
    X4RX1340D323442XR31XCXR32X44234
    D344X44444XD434C434DX44444X443D
    43244X23RXCX13RX244323D0431XR4X
}
set switch_pattern 4324R4D3414342C434RD43402434143R4D4234

# Buses: one vertical Metal3 line a net, west of the rows, with the outputs
# between static inputs
set nets {IBIAS IOUT EN ICLAMP B0 IDET B1 ENA B2 B3 ENAB B4 VDDA VDDD VSS
    gate ref_drain ref_tail clamp_drain clamp_tail det_drain det_tail
    enable enable_latch_n enable_in_n enable_n enable_buf}
foreach bit {0 1 2 3 4} {
    lappend nets drain$bit tail$bit bit$bit bit${bit}_n bit${bit}_in_n select$bit stack$bit
}
array set bus {}
set k 0
foreach net $nets {
    set bus($net) [expr {-1.0 - 0.6 * $k}]
    incr k
}
array set reach {}

# Small cuts

proc cut {level x y} {
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Join a Metal4 track to its net's bus
proc track {net y x2} {
    global bus reach
    set xb $bus($net)
    hwire metal4 [expr {$xb - 0.15}] [expr {$x2 + 0.15}] $y 0.3
    cut 3 $xb $y
    lappend reach($net) $y
}

# Join a Metal1 line at y to its net's bus through Metal2
proc drop {net y x2} {
    global bus reach
    set xb $bus($net)
    hwire metal1 [expr {$xb - 0.15}] $x2 $y 0.3
    cut 1 $xb $y
    vwire metal2 $xb [expr {$y - 0.15}] [expr {$y + 0.75}] 0.26
    cut 2 $xb [expr {$y + 0.6}]
    lappend reach($net) $y [expr {$y + 0.6}]
}

# Devices

array set defs {}
proc device {type w l} {
    global defs
    set key "$type $w $l"
    if {![info exists defs($key)]} {
        set defs($key) [generate D[array size defs] $type w $w l $l nf 1 guard 0 topc 1 botc 1 \
                            viagate 0]
    }
    return $defs($key)
}

proc pitch {item} {
    return [expr {[lindex $item 2] + 2.2}]
}

# Place one row of single-finger devices from its west end. Each item is
# {type w l gate source drain}. Sources and drains drop to Metal4 tracks
# below the row and gates rise to tracks above it, one track a net.
set cursor 0.0
set count 0
set spaced {IOUT ICLAMP IDET ENA ENAB gate}
proc row {x0 items} {
    global cursor count spaced
    set wmax 0
    set low {}
    set high {}
    foreach item $items {
        lassign $item type w l gate source drain
        set wmax [expr {max($wmax, $w)}]
        foreach net [list $source $drain] {
            if {$net ni $low} {lappend low $net}
        }
        if {$gate ni $high} {lappend high $gate}
    }
    set reach_low [expr {$wmax / 2.0 + 0.9}]
    set reach_high [expr {$wmax / 2.0 + 1.8}]

    # Outputs and the mirror gate take the tracks nearest the devices, each
    # with an empty slot beside it, to keep their wiring capacitance low.
    set outputs {}
    set others {}
    foreach net $low {
        if {$net in $spaced} {lappend outputs $net} else {lappend others $net}
    }
    set slots {}
    foreach net $outputs {
        lappend slots $net {}
    }
    set slots [concat $slots $others]
    set y [expr {$cursor + 0.45 + 0.6 * ([llength $slots] - 1) + $reach_low}]
    array set ytrack {}
    set k 0
    foreach net $slots {
        if {$net ne {}} {
            set ytrack($net,low) [expr {$y - $reach_low - 0.6 * $k}]
        }
        incr k
    }
    set k 0
    foreach net $high {
        set ytrack($net,high) [expr {$y + $reach_high + 0.6 * $k}]
        incr k
    }

    # Place and reach the tracks
    array set xend {}
    set x $x0
    foreach item $items {
        lassign $item type w l gate source drain
        set step [pitch $item]
        set xc [expr {round(($x + $step / 2.0) * 100.0) / 100.0}]
        place XE[incr count] [device $type $w $l] $xc $y
        set sdx [expr {$l / 2.0 + 0.19}]
        foreach net [list $source $drain] xs [list [expr {$xc - $sdx}] [expr {$xc + $sdx}]] {
            set yt $ytrack($net,low)
            rect metal2 [expr {$xs - 0.1}] [expr {$y - $w / 2.0 - 0.35}] [expr {$xs + 0.1}] $y
            cut 2 $xs $y
            vwire metal3 $xs [expr {$yt - 0.15}] [expr {$y + 0.15}] 0.26
            cut 3 $xs $yt
            set xend($net,low) $xs
        }
        set yg [expr {$y + $w / 2.0 + 0.22}]
        set yt $ytrack($gate,high)
        vwire metal1 $xc [expr {$yg - 0.1}] [expr {$yg + 0.7}] 0.26
        vwire metal1 $xc [expr {2 * $y - $yg + 0.1}] [expr {2 * $y - $yg - 0.5}] 0.26
        cut 1 $xc [expr {$yg + 0.5}]
        vwire metal2 $xc [expr {$yg + 0.35}] [expr {$yg + 1.15}] 0.26
        cut 2 $xc [expr {$yg + 0.95}]
        vwire metal3 $xc [expr {$yg + 0.8}] [expr {$yt + 0.15}] 0.26
        cut 3 $xc $yt
        set xend($gate,high) $xc
        set x [expr {$x + $step}]
    }
    foreach key [array names xend] {
        track [lindex [split $key ,] 0] $ytrack($key) $xend($key)
    }
    set cursor [expr {$y + $reach_high + 0.6 * ([llength $high] - 1) + 0.75}]
    return $y
}

proc width {items} {
    set total 0.0
    foreach item $items {
        set total [expr {$total + [pitch $item]}]
    }
    return $total
}

# Place a row centred on the array axis
set axis 75.0
proc centred {items} {
    global axis
    set x0 [expr {round(($axis - [width $items] / 2.0) * 100.0) / 100.0}]
    return [row $x0 $items]
}

# Draw a tie strip of kind hvp, hvn, p or n across the rows and join it to its bus
set tie_x1 5.0
set tie_x2 145.0
proc band {kind net} {
    global cursor tie_x1 tie_x2
    set y [expr {$cursor + 0.6}]
    rect ${kind}sd [expr {$tie_x1 - 0.2}] [expr {$y - 0.4}] [expr {$tie_x2 + 0.2}] [expr {$y + 0.4}]
    rect metal1 [expr {$tie_x1 - 0.1}] [expr {$y - 0.3}] [expr {$tie_x2 + 0.1}] [expr {$y + 0.3}]
    rect ${kind}sc $tie_x1 [expr {$y - 0.2}] $tie_x2 [expr {$y + 0.2}]
    drop $net $y $tie_x1
    set cursor [expr {$y + 1.5}]
    return $y
}

# Item lists

proc mirror {group} {
    switch $group {
        R {return {sg13_hv_pmos 1 2 gate VDDA ref_drain}}
        D {return {sg13_hv_pmos 1 2 gate VDDA det_drain}}
        C {return {sg13_hv_pmos 1 2 gate VDDA clamp_drain}}
        X {return {sg13_hv_pmos 1 2 VDDA VDDA VDDA}}
        default {return [list sg13_hv_pmos 1 2 gate VDDA drain$group]}
    }
}

proc cascode {group} {
    switch $group {
        R {return {sg13_hv_pmos 1 0.5 IBIAS ref_tail gate}}
        D {return {sg13_hv_pmos 1 0.5 IBIAS det_tail IDET}}
        C {return {sg13_hv_pmos 1 0.5 IBIAS clamp_tail ICLAMP}}
        X {return {sg13_hv_pmos 1 0.5 VDDA VDDA VDDA}}
        default {return [list sg13_hv_pmos 1 0.5 IBIAS tail$group IOUT]}
    }
}

proc switch_item {group} {
    switch $group {
        R {return {sg13_hv_pmos 1 0.45 VSS ref_drain ref_tail}}
        D {return {sg13_hv_pmos 1 0.45 enable_n det_drain det_tail}}
        C {return {sg13_hv_pmos 1 0.45 enable_n clamp_drain clamp_tail}}
        X {return {sg13_hv_pmos 1 0.45 VDDA VDDA VDDA}}
        default {return [list sg13_hv_pmos 1 0.45 select$group drain$group tail$group]}
    }
}

# Add the dummy ring's ends to a row of groups
proc ringed {kind groups} {
    set items [list [$kind X]]
    foreach group [split $groups {}] {
        lappend items [$kind $group]
    }
    lappend items [$kind X]
    return $items
}

# Shifter nets: input, output, complement, inverted input
set shifters {
    {EN enable enable_latch_n enable_in_n}
    {B0 bit0 bit0_n bit0_in_n}
    {B1 bit1 bit1_n bit1_in_n}
    {B2 bit2 bit2_n bit2_in_n}
    {B3 bit3 bit3_n bit3_in_n}
    {B4 bit4 bit4_n bit4_in_n}
}

# Build the cell

load xtal_dac

# Pull-downs and enable inverters
set cursor 2.0
band hvp VSS
set items {}
foreach bit {0 1 2 3 4} {
    for {set k 0} {$k < (1 << $bit)} {incr k} {
        lappend items [list sg13_hv_nmos 0.5 0.45 select$bit VSS tail$bit]
    }
}
lappend items {sg13_hv_nmos 0.5 0.45 enable_n VSS clamp_tail}
lappend items {sg13_hv_nmos 0.5 0.45 enable_n VSS det_tail}
lappend items {sg13_hv_nmos 0.5 0.45 enable VSS enable_n}
lappend items {sg13_hv_nmos 0.5 0.45 enable_n VSS enable_buf}
lappend items {sg13_hv_nmos 1 0.45 enable_n VSS ENA}
lappend items {sg13_hv_nmos 1 0.45 enable_buf VSS ENAB}
centred $items
band hvp VSS

# Shifter pull-downs and select gates
set items {}
foreach shifter $shifters {
    lassign $shifter in out out_n in_n
    lappend items [list sg13_hv_nmos 2 0.45 $in VSS $out_n]
    lappend items [list sg13_hv_nmos 2 0.45 $in_n VSS $out]
}
foreach bit {0 1 2 3 4} {
    lappend items [list sg13_hv_nmos 2 0.45 bit$bit stack$bit select$bit]
    lappend items [list sg13_hv_nmos 2 0.45 enable_buf VSS stack$bit]
}
centred $items
band hvp VSS

# Reference drop resistor, lying east to west
set cursor [expr {$cursor + 1.0}]
set yr [expr {$cursor + 1.0}]
set xr 40.0
set def [generate XRDROP rhigh w 1 l 35 bar 0 guard 0]
place XRDROP $def $xr $yr 90
foreach net {gate IBIAS} side {-1 1} dy {1.6 2.2} {
    set x [expr {$xr + $side * 17.74}]
    cut 2 $x $yr
    vwire metal3 $x [expr {$yr - 0.15}] [expr {$yr + $dy + 0.15}] 0.26
    cut 3 $x [expr {$yr + $dy}]
    track $net [expr {$yr + $dy}] $x
}
set cursor [expr {$yr + 3.5}]
band hvp VSS

# Thin-oxide input inverters
set cursor [expr {$cursor + 1.5}]
band p VSS
set items {}
foreach shifter $shifters {
    lassign $shifter in out out_n in_n
    lappend items [list sg13_lv_nmos 0.5 0.13 $in VSS $in_n]
}
centred $items
set cursor [expr {$cursor + 2.5}]
set well_low [expr {$cursor - 0.8}]
band n VDDD
set items {}
foreach shifter $shifters {
    lassign $shifter in out out_n in_n
    lappend items [list sg13_lv_pmos 1 0.13 $in VDDD $in_n]
}
centred $items
rect nwell [expr {$tie_x1 - 1.0}] $well_low [expr {$tie_x2 + 1.0}] $cursor
set cursor [expr {$cursor + 5.0}]

# VDDA well: shifter latches, select gates and enable drivers
set well_low [expr {$cursor - 1.0}]
band hvn VDDA
set items {}
foreach shifter $shifters {
    lassign $shifter in out out_n in_n
    lappend items [list sg13_hv_pmos 0.5 2 $out VDDA $out_n]
    lappend items [list sg13_hv_pmos 0.5 2 $out_n VDDA $out]
}
foreach bit {0 1 2 3 4} {
    lappend items [list sg13_hv_pmos 1 0.45 bit$bit VDDA select$bit]
    lappend items [list sg13_hv_pmos 1 0.45 enable_buf VDDA select$bit]
}
lappend items {sg13_hv_pmos 1 0.45 enable VDDA enable_n}
lappend items {sg13_hv_pmos 1 0.45 enable_n VDDA enable_buf}
lappend items {sg13_hv_pmos 2 0.45 enable_n VDDA ENA}
lappend items {sg13_hv_pmos 2 0.45 enable_buf VDDA ENAB}
centred $items
band hvn VDDA

# Mirror array inside its dummy ring. Well ties run after rows 2, 5, 8 and 11 of the
# 13, symmetric about the centre row, to keep every P+ within 20 um of one (LU.a).
set columns [string length [lindex $mirror_pattern 0]]
set rows [concat [string repeat X $columns] $mirror_pattern [string repeat X $columns]]
set k 0
foreach groups $rows {
    centred [ringed mirror $groups]
    incr k
    if {$k in {2 5 8 11}} {
        band hvn VDDA
    }
}
band hvn VDDA

# Switches and cascodes, well ties symmetric about the centre cascode row
centred [ringed switch_item $switch_pattern]
band hvn VDDA
set columns [string length [lindex $cascode_pattern 0]]
set rows [concat [string repeat X $columns] $cascode_pattern [string repeat X $columns]]
set k 0
foreach groups $rows {
    centred [ringed cascode $groups]
    incr k
    if {$k in {2 3}} {
        band hvn VDDA
    }
}
band hvn VDDA
rect nwell [expr {$tie_x1 - 1.0}] $well_low [expr {$tie_x2 + 1.0}] $cursor

# Buses
foreach net [array names reach] {
    set ys [lsort -real $reach($net)]
    vwire metal3 $bus($net) [expr {[lindex $ys 0] - 0.5}] [expr {[lindex $ys end] + 0.5}] 0.3
}

# Substrate ring, joined to the VSS bus on its south side
lassign [substrate_ring 3.0] bx1 by1 bx2 by2
set xb $bus(VSS)
set ylow [lindex [lsort -real $reach(VSS)] 0]
vwire metal3 $xb [expr {$by1 + 1.15}] $ylow 0.3
cut 2 $xb [expr {$by1 + 1.3}]
vwire metal2 $xb [expr {$by1 + 0.35}] [expr {$by1 + 1.45}] 0.26
cut 1 $xb [expr {$by1 + 0.5}]

# Ports, at the south end of each bus
foreach net {IBIAS EN B0 B1 B2 B3 B4 IOUT ICLAMP IDET ENA ENAB VDDA VDDD VSS} {
    pin $net metal3 $bus($net) [expr {[lindex [lsort -real $reach($net)] 0] - 0.35}]
}

# Write the GDS
file mkdir $root/build/gds
select top cell
gds write $root/build/gds/xtal_dac.gds
puts "xtal_dac: wrote $root/build/gds/xtal_dac.gds"
quit -noprompt
