# Clock squarer layout

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/draw.tcl

# Set the rows and tracks (NMOS diffusions stand on y_nb, PMOS ones hang from y_pt)
set y_nb 0.0
set y_pt 9.0
set y_vss -1.9
set y_vddd 10.4
set y_vamp 9.6
set y_midn -0.55
set y_vrep -1.15
set y_signal 3.5
set y_outn 2.9
set y_clkout 2.6
set y_enable 4.5
set y_enable_m3 5.2

# Draw wires with square ends, so that joins and corners are filled
proc hline {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Place an NMOS with its gate contact on top and a PMOS with its gate contact below,
# so that sources and drains leave the rows outward and the gates meet between them.
proc nfet {name w l x} {
    global y_nb
    set def [generate $name sg13_lv_nmos w $w l $l nf 1 topc 1 botc 0 \
                 viasrc 0 viadrn 0 viagate 0]
    place $name $def $x [expr {$y_nb + $w / 2.0 + 0.095}]
}

proc pfet {name w l x} {
    global y_pt
    set def [generate $name sg13_lv_pmos w $w l $l nf 1 topc 0 botc 1 \
                 viasrc 0 viadrn 0 viagate 0]
    place $name $def $x [expr {$y_pt - $w / 2.0 - 0.095}]
}

proc contact_x {x l side} {
    return [expr {$x + $side * ($l / 2.0 + 0.19)}]
}

proc ngate_y {w} {
    global y_nb
    return [expr {$y_nb + $w + 0.22}]
}

proc pgate_y {w} {
    global y_pt
    return [expr {$y_pt - $w - 0.22}]
}

# Run a Metal1 strip from an NMOS contact (side -1 left, 1 right) down to y
proc ndown {x l side y} {
    global y_nb
    vwire metal1 [contact_x $x $l $side] $y [expr {$y_nb + 0.07}] 0.26
}

# Run a Metal1 strip from a PMOS contact up to y
proc pup {x l side y} {
    global y_pt
    vwire metal1 [contact_x $x $l $side] [expr {$y_pt - 0.07}] $y 0.26
}

# Join the right contacts of an NMOS and a PMOS on Metal2; returns the line's x
proc drain_line {x l wn wp} {
    global y_nb y_pt
    set xd [contact_x $x $l 1]
    set top [expr {$y_nb + $wn - 0.07}]
    set bottom [expr {$y_pt - $wp + 0.07}]
    rect via1 [expr {$xd - 0.15}] [expr {$top - 0.36}] [expr {$xd + 0.15}] $top
    rect via1 [expr {$xd - 0.15}] $bottom [expr {$xd + 0.15}] [expr {$bottom + 0.36}]
    vline metal2 $xd [expr {$top - 0.21}] [expr {$bottom + 0.21}] 0.3
    return $xd
}

# Join the gate pads of a column, or run a single pad to y
proc gate_link {x y1 y2} {
    vwire metal1 $x $y1 $y2 0.26
}

# Tap the gate line at y through a via west of the column, clear of the drain line
proc gate_via {x y} {
    hwire metal1 [expr {$x - 0.75}] $x $y 0.3
    via via1 [expr {$x - 0.6}] $y 0.3
    return [expr {$x - 0.6}]
}

# Draw an n-well tie strip with contacts and Metal1
proc ntie {x1 y1 x2 y2} {
    rect nsd [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    rect metal1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect nsc $x1 $y1 $x2 $y2
}

load xtal_squarer

# Space the columns, the input stage nearest the coupling capacitor
set pitch 3.0
set x_next 11.0
foreach name {A1 R1 A2 B1 G1 G2 O1 EN1 HDR} {
    set col($name) $x_next
    set x_next [expr {$x_next + $pitch}]
}
set x_east [expr {$col(HDR) + 2.5}]

# Draw the input inverter, its replica beside it and the gain stage
foreach {name n p} {A1 XA1N XA1P R1 XR1N XR1P A2 XA2N XA2P} {
    nfet $n 0.5 0.5 $col($name)
    pfet $p 1.2 0.5 $col($name)
    gate_link $col($name) [ngate_y 0.5] [pgate_y 1.2]
    ndown $col($name) 0.5 -1 $y_vss
    pup $col($name) 0.5 -1 $y_vamp
    via via1 [contact_x $col($name) 0.5 -1] $y_vamp 0.3
}

# Draw the output buffer and the NAND with EN
foreach {name n wn p wp} {
    B1 XB1N 0.5 XB1P 1
    G1 XG1N 1 XG1P 1
    G2 XG2N 1 XG2P 1
    O1 XO1N 2 XO1P 4
    EN1 XEN1N 0.3 XEN1P 0.5
} {
    nfet $n $wn 0.13 $col($name)
    pfet $p $wp 0.13 $col($name)
    gate_link $col($name) [ngate_y $wn] [pgate_y $wp]
    pup $col($name) 0.13 -1 $y_vddd
}
foreach name {B1 G2 O1 EN1} {
    ndown $col($name) 0.13 -1 $y_vss
}

# Draw the supply header
pfet XHDR 4 0.13 $col(HDR)
pup $col(HDR) 0.13 -1 $y_vddd
pup $col(HDR) 0.13 1 $y_vamp
via via1 [contact_x $col(HDR) 0.13 1] $y_vamp 0.3
hline metal2 [contact_x $col(A1) 0.5 -1] [contact_x $col(HDR) 0.13 1] $y_vamp 0.3

# Feed each drain line to the next column's gate
set out1 [drain_line $col(A1) 0.5 0.5 1.2]
set out2 [drain_line $col(A2) 0.5 0.5 1.2]
set out3 [drain_line $col(B1) 0.13 0.5 1]
set outn [drain_line $col(G1) 0.13 1 1]
set clkout [drain_line $col(O1) 0.13 2 4]
set enb [drain_line $col(EN1) 0.13 0.3 0.5]
hline metal2 $out1 [gate_via $col(A2) $y_signal] $y_signal 0.3
hline metal2 $out2 [gate_via $col(B1) $y_signal] $y_signal 0.3
hline metal2 $out3 [gate_via $col(G1) $y_signal] $y_signal 0.3
hline metal2 $outn [gate_via $col(O1) $y_outn] $y_outn 0.3
gate_link $col(HDR) $y_signal [pgate_y 4]
hline metal2 $enb [gate_via $col(HDR) $y_signal] $y_signal 0.3

# Join the replica's drains to its gate line through short jogs, which leave the
# channel between them free for OUT1 on Metal2.
set xr [contact_x $col(R1) 0.5 1]
set y_jog_low 2.6
set y_jog_high 4.4
rect via1 [expr {$xr - 0.15}] 0.07 [expr {$xr + 0.15}] 0.43
vline metal2 $xr $y_vrep $y_jog_low 0.3
hline metal2 [gate_via $col(R1) $y_jog_low] $xr $y_jog_low 0.3
rect via1 [expr {$xr - 0.15}] [expr {$y_pt - 1.13}] [expr {$xr + 0.15}] [expr {$y_pt - 0.77}]
vline metal2 $xr $y_jog_high [expr {$y_pt - 0.98}] 0.3
hline metal2 [gate_via $col(R1) $y_jog_high] $xr $y_jog_high 0.3

# Join the NAND's series node under the row and its second PMOS drain to OUTN
set x_g1 [contact_x $col(G1) 0.13 -1]
set x_g2 [contact_x $col(G2) 0.13 1]
ndown $col(G1) 0.13 -1 $y_midn
ndown $col(G2) 0.13 1 $y_midn
via via1 $x_g1 $y_midn 0.3
via via1 $x_g2 $y_midn 0.3
hline metal2 $x_g1 $x_g2 $y_midn 0.3
set bottom [expr {$y_pt - 1 + 0.07}]
rect via1 [expr {$x_g2 - 0.15}] $bottom [expr {$x_g2 + 0.15}] [expr {$bottom + 0.36}]
vline metal2 $x_g2 $y_outn [expr {$bottom + 0.21}] 0.3

# Run EN on Metal3 to both of its gates and the east edge
foreach name {G2 EN1} {
    set xv [gate_via $col($name) $y_enable]
    vline metal2 $xv $y_enable $y_enable_m3 0.3
    via via2 $xv $y_enable_m3 0.3
}
hline metal3 [expr {$col(G2) - 0.6}] $x_east $y_enable_m3 0.3

# Run CLKOUT on Metal3 to the east edge
via via2 $clkout $y_clkout 0.3
hline metal3 $clkout $x_east $y_clkout 0.3

# Tie VSS under the NMOS row and VDDD over the PMOS row
set x_west [expr {$col(A1) - 1.2}]
tie $x_west [expr {$y_vss - 0.15}] [expr {$x_east - 0.3}] [expr {$y_vss + 0.15}]
ntie $x_west [expr {$y_vddd - 0.15}] [expr {$col(HDR) + 0.4}] [expr {$y_vddd + 0.15}]
rect nwell [expr {$x_west - 0.5}] [expr {$y_pt - 4.4}] [expr {$col(HDR) + 1.0}] [expr {$y_vddd + 0.6}]

# Place the coupling capacitor west of the input stage, XIN on its top plate
set x_cap 4.5
set y_cap 5.0
mim XCC 7.3 $x_cap $y_cap
rect metal6 [expr {$x_cap - 3.65}] [expr {$y_cap - 3.65}] [expr {$x_cap + 3.65}] [expr {$y_cap + 3.65}]
hwire metal6 0.25 $x_cap $y_cap 2.0

# Step the bottom plate down to IN on Metal2 and on to the input gate
set x_stair 9.3
set y_stair [expr {$y_signal + 2.2}]
rect metal5 [expr {$x_cap + 4.0}] [expr {$y_stair - 0.5}] [expr {$x_stair + 0.4}] [expr {$y_stair + 0.5}]
stair $x_stair $y_stair 5 2
hline metal2 $x_stair [gate_via $col(A1) $y_signal] $y_signal 0.3

# Chain twenty rhigh segments under the rows, IN at the west end
set segments 20
set length 31
set x_res 1.0
set y_res_top -3.6
set y_res [expr {$y_res_top - $length / 2.0 - 0.28}]
for {set k 0} {$k < $segments} {incr k} {
    set end [rhigh XRB$k $length [expr {$x_res + 2.0 * $k}] $y_res]
}
set y_top [expr {$y_res + $end}]
set y_bottom [expr {$y_res - $end}]
for {set k 0} {$k < $segments - 1} {incr k} {
    set xa [expr {$x_res + 2.0 * $k}]
    set yj [expr {$k % 2 == 0 ? $y_bottom : $y_top}]
    hline metal2 $xa [expr {$xa + 2.0}] $yj 0.3
}
set y_in_low -2.5
vline metal2 $x_stair $y_in_low $y_signal 0.3
hline metal2 $x_res $x_stair $y_in_low 0.3
vline metal2 $x_res $y_top $y_in_low 0.3

# Return VREP from the resistor's east end under the NMOS row
set x_res_end [expr {$x_res + 2.0 * ($segments - 1)}]
hline metal2 $xr $x_res_end $y_vrep 0.3
vline metal2 $x_res_end $y_top $y_vrep 0.3

# Draw the substrate ring, joined to the VSS rail at both ends
lassign [substrate_ring 2.0] bx1 by1 bx2 by2
hwire metal1 [expr {$bx1 + 0.5}] [expr {$bx2 - 0.5}] $y_vss 0.5

# Label the ports
pin XIN metal6 0.5 $y_cap
pin EN metal3 $x_east $y_enable_m3
pin CLKOUT metal3 $x_east $y_clkout
pin VDDD metal1 $x_west $y_vddd
pin VSS metal1 $x_west $y_vss

# Write the GDS
file mkdir $root/build/gds
select top cell
gds write $root/build/gds/xtal_squarer.gds
puts "xtal_squarer: wrote $root/build/gds/xtal_squarer.gds"
quit -noprompt
