# Pierce core layout

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/draw.tcl
source $root/layout/xtal_bank.tcl

# Trunks: vertical Metal3 lines, one a net and side

array set trunk {
    XIN,L -58   VSS,L -55   ENA,L -52
    DLY,L -22   ENAB,L -20  ICLAMP,L -18  MID,L -16  PRE,L -14  STK,L -12
    PRE,R 14    ICLAMP,R 18 ENAB,R 20
    IOUT,R 52   VSS,R 55    XOUT,R 58
}
array set reach {}

proc link {net side x y} {
    global trunk reach
    set xt $trunk($net,$side)
    hwire metal2 $x $xt $y 0.3
    via via2 $xt $y 0.6
    lappend reach($net,$side) $y
}

proc draw_trunks {} {
    global trunk reach
    foreach key [array names reach] {
        set ys [lsort -real $reach($key)]
        vwire metal3 $trunk($key) [lindex $ys 0] [lindex $ys end] 0.6
    }
}

# Draw an HV NMOS with its gate contacts on top only, then comb its fingers:
# even diffusions to net $even, odd ones to net $odd.
proc nmos {name w nf x y gate even odd} {
    global trunk
    set def [generate $name sg13_hv_nmos w $w l 0.45 nf $nf guard 0 topc 1 botc 0 \
                 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    place $name $def $x $y
    set pitch 0.83
    set center [expr {$y - 0.095}]
    set bottom [expr {$y - $w / 2.0 - 0.025}]
    set yeven [expr {$bottom - 1.0}]
    set yodd [expr {$bottom - 2.0}]
    set ygate [expr {$y + $w / 2.0 + 0.125}]

    # Raise the gate
    vwire metal1 $x [expr {$ygate - 0.05}] [expr {$ygate + 1.2}] 0.26
    via via1 $x [expr {$ygate + 1.2}] 0.5
    link {*}$gate $x [expr {$ygate + 1.2}]

    # Join the even diffusions on Metal2
    set first [expr {$x - $nf * $pitch / 2.0}]
    for {set i 0} {$i <= $nf} {incr i 2} {
        set xi [expr {$first + $i * $pitch}]
        vwire metal1 $xi $yeven $center 0.26
        via via1 $xi $yeven 0.5
    }
    set last [expr {$first + 2 * ($nf / 2) * $pitch}]
    hwire metal2 $first $last $yeven 0.5
    link {*}$even $first $yeven

    # Join the odd diffusions on Metal1
    for {set i 1} {$i <= $nf} {incr i 2} {
        set xi [expr {$first + $i * $pitch}]
        vwire metal1 $xi $yodd $center 0.26
    }
    set right [expr {$first + $nf * $pitch + 0.9}]
    set left [expr {$first - 0.9}]
    set xexit [expr {$trunk([join $odd ,]) > $x ? $right : $left}]
    hwire metal1 [expr {$first + $pitch}] $xexit $yodd 0.26
    via via1 $xexit $yodd 0.5
    link {*}$odd $xexit $yodd
}

# Build the cell

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
set bank_ports [draw_xtal_bank]
load xtal_core

# Read the bank's outline and the centre of each of its pins
lassign [dict get $bank_ports bbox] - - bank_width bank_height
proc bank_pin {name} {
    global bank_ports
    set port [dict get $bank_ports $name]
    lassign [dict get $port box] x1 y1 x2 y2
    set layer [string map {m metal} [dict get $port layer]]
    return [list [expr {($x1 + $x2) / 2.0}] $y1 $layer [expr {($y1 + $y2) / 2.0}]]
}
set column 60.0

# Place the banks, the XOUT one mirrored about the axis
place XBANK1 xtal_bank [expr {-$column - $bank_width}] 0
place XBANK2 xtal_bank [expr {$column + $bank_width}] 0 h

# Reach each bank node from its own side on TopMetal1
lassign [bank_pin NODE] - - node_layer node_y
lassign [dict get [dict get $bank_ports NODE] box] - node_y1 - node_y2
foreach {net side sign} {XIN L -1 XOUT R 1} {
    set xt $trunk($net,$side)
    hwire metal6 [expr {$sign * $column}] [expr {$xt - $sign * 1.4}] $node_y [expr {$node_y2 - $node_y1}]
    set ylow [stair $xt $node_y 6 3]
    lappend reach($net,$side) $ylow
}

# Gain transistor and feedback resistor on the axis
set yq 246.0
npn XQ1 0 $yq
hwire metal1 -0.9 -5.0 [expr {$yq - 1.14}] 0.24
via via1 -5.0 [expr {$yq - 1.14}] 0.5
link XIN L -5.0 [expr {$yq - 1.14}]
hwire metal1 0.9 5.0 [expr {$yq + 1.13}] 0.24
via via1 5.0 [expr {$yq + 1.13}] 0.5
link XOUT R 5.0 [expr {$yq + 1.13}]
vwire metal2 0 $yq [expr {$yq + 6.0}] 0.6
link VSS L 0 [expr {$yq + 6.0}]

# Swing limiter above the gain transistor: two npn diodes across the crystal
set yl1 263.0
npn XQL1 0 $yl1
vwire metal2 0 $yl1 [expr {$yl1 - 2.4}] 0.6
link XIN L 0 [expr {$yl1 - 2.4}]
hwire metal1 -0.9 -5.0 [expr {$yl1 - 1.14}] 0.24
via via1 -5.0 [expr {$yl1 - 1.14}] 0.5
vwire metal2 -5.0 [expr {$yl1 - 1.14}] [expr {$yl1 + 6.0}] 0.3
link XOUT R -5.0 [expr {$yl1 + 6.0}]
hwire metal1 0.9 5.0 [expr {$yl1 + 1.13}] 0.24
via via1 5.0 [expr {$yl1 + 1.13}] 0.5
link XOUT R 5.0 [expr {$yl1 + 1.13}]

set yl2 276.5
npn XQL2 0 $yl2
vwire metal2 0 $yl2 [expr {$yl2 + 6.0}] 0.6
link XOUT R 0 [expr {$yl2 + 6.0}]
hwire metal1 -0.9 -5.0 [expr {$yl2 - 1.14}] 0.24
via via1 -5.0 [expr {$yl2 - 1.14}] 0.5
link XIN L -5.0 [expr {$yl2 - 1.14}]
hwire metal1 0.9 5.0 [expr {$yl2 + 1.13}] 0.24
via via1 5.0 [expr {$yl2 + 1.13}] 0.5
vwire metal2 5.0 [expr {$yl2 + 1.13}] [expr {$yl2 - 5.0}] 0.3
link XIN L 5.0 [expr {$yl2 - 5.0}]

set yrf 140.0
set end [rhigh XRF 180 0 $yrf]
link XOUT R 0 [expr {$yrf + $end}]
link XIN L 0 [expr {$yrf - $end}]

# Enable delay: capacitor and ten rhigh segments in series
set xs -38.0
mim XCD 36 $xs 30
hwire metal6 [expr {$xs + 17.0}] -16.0 30 2.0
set ylow [stair -17.0 30 6 2]
link DLY L -17.0 $ylow
vwire metal5 -45.0 8.0 12.0 2.0
set ylow [stair -45.0 8.0 5 2]
link VSS L -45.0 $ylow

set yrd 82.0
for {set k 0} {$k < 10} {incr k} {
    set end [rhigh XRD$k 45 [expr {$xs + 2.0 * ($k - 4.5)}] $yrd]
}
for {set k 0} {$k < 9} {incr k} {
    set xa [expr {$xs + 2.0 * ($k - 4.5)}]
    set yj [expr {$k % 2 == 0 ? $yrd + $end : $yrd - $end}]
    hwire metal2 $xa [expr {$xa + 2.0}] $yj 0.3
}
link ENA L [expr {$xs - 9.0}] [expr {$yrd - $end}]
link DLY L [expr {$xs + 9.0}] [expr {$yrd - $end}]

# Enable inverter and pull-downs
nmos XMDR 0.5 1 $xs 115 {ENAB L} {DLY L} {VSS L}
nmos XIN1 0.5 1 $xs 125 {DLY L} {VSS L} {PRE L}
nmos XPG 1 1 $xs 149 {ENAB L} {VSS L} {ICLAMP L}
nmos XMS 2 1 $xs 159 {ICLAMP L} {MID L} {ICLAMP L}
nmos XPP 2 1 $xs 221 {PRE L} {XIN L} {MID L}
nmos XPB 2 1 $xs 231 {ENAB L} {VSS L} {XIN L}

# Precharge PMOS in its own well, tied to ENA
set yp 137.0
set def [generate XIP1 sg13_hv_pmos w 1 l 0.45 nf 1 guard 1 topc 1 botc 1 \
             viasrc 100 viadrn 100 viagate 100]
place XIP1 $def $xs $yp
set ymid [expr {$yp - 0.095}]
link ENA L [expr {$xs - 0.415}] $ymid
link PRE L [expr {$xs + 0.415}] $ymid
hwire metal1 [expr {$xs - 0.9}] [expr {$xs - 2.0}] $ymid 0.5
via via1 [expr {$xs - 2.0}] $ymid 0.5
vwire metal2 $xs [expr {$yp + 0.6}] [expr {$yp + 3.0}] 0.3

# Widen the lower gate contact's Metal2 to its minimum area
vwire metal2 $xs [expr {$yp - 1.6}] [expr {$yp - 0.6}] 0.23
link DLY L $xs [expr {$yp + 3.0}]

# Clamp gate stack: diode npn and rhigh
set yqs 171.0
npn XQS $xs $yqs
hwire metal1 [expr {$xs + 0.9}] [expr {$xs + 4.5}] [expr {$yqs - 1.14}] 0.24
hwire metal1 [expr {$xs + 0.9}] [expr {$xs + 4.5}] [expr {$yqs + 1.13}] 0.24
vwire metal1 [expr {$xs + 4.5}] [expr {$yqs - 1.26}] [expr {$yqs + 1.25}] 0.3
via via1 [expr {$xs + 4.5}] $yqs 0.5
link MID L [expr {$xs + 4.5}] $yqs
vwire metal2 $xs $yqs [expr {$yqs + 5.0}] 0.6
link STK L $xs [expr {$yqs + 5.0}]

set yrs 196.0
set end [rhigh XRS 30 $xs $yrs]
link STK L $xs [expr {$yrs - $end}]
link VSS L $xs [expr {$yrs + $end}]

# Series clamp, its gate capacitor and the collector pull-downs
set xc 36.0
mim XCG 20 $xc 30
hwire metal6 [expr {$xc - 9.0}] 22.0 30 2.0
set ylow [stair 23.0 30 6 2]
link ICLAMP R 23.0 $ylow
vwire metal5 45.0 16.0 20.0 2.0
set ylow [stair 45.0 16.0 5 2]
link VSS R 45.0 $ylow

nmos XMC 5 12 $xc 66 {ICLAMP R} {IOUT R} {XOUT R}
nmos XPC 5 2 $xc 80 {ENAB R} {XOUT R} {VSS R}
nmos XPH 5 2 $xc 92 {PRE R} {XOUT R} {VSS R}

# Cross the axis on Metal4
foreach {net y} {ICLAMP 106 ENAB 108 PRE 110} {
    hwire metal4 $trunk($net,L) $trunk($net,R) $y 0.6
    via via3 $trunk($net,L) $y 0.6
    via via3 $trunk($net,R) $y 0.6
    lappend reach($net,L) $y
    lappend reach($net,R) $y
}

# Substrate ties beside the device columns and above the gain transistor
tie -49.4 6.0 -48.6 258.0
tie 48.6 6.0 49.4 100.0
tie -4.0 257.6 4.0 258.4
via via1 -49 10.0 0.5
link VSS L -49 10.0
via via1 49 10.0 0.5
link VSS R 49 10.0
via via1 0 258.0 0.5
link VSS L 0 258.0

# Bank controls: Metal4 buses under the banks
set names {T0 T1 T2 T3 T4 T5 EN VDDD VSS}
set xfar [expr {$column + $bank_width}]
for {set k 0} {$k < [llength $names]} {incr k} {
    set name [lindex $names $k]
    set ybus [expr {-4.0 - 2.0 * $k}]
    hwire metal4 [expr {-$xfar}] $xfar $ybus 0.8
    lassign [bank_pin $name] px py player
    foreach xpin [list [expr {-$xfar + $px}] [expr {$xfar - $px}]] {
        if {$player eq "metal2"} {
            vwire metal2 $xpin [expr {$ybus + 1.6}] [expr {$py + 0.6}] 0.3
            via via2 $xpin [expr {$ybus + 1.6}] 0.6
            vwire metal3 $xpin $ybus [expr {$ybus + 1.6}] 0.6
        } else {
            vwire metal3 $xpin $ybus [expr {$py + 0.6}] 0.4
        }
        via via3 $xpin $ybus 0.6
    }
    if {$name ne "VSS"} {
        pin $name metal4 0 $ybus
    } else {
        set yvss $ybus
    }
}
foreach side {L R} {
    via via3 $trunk(VSS,$side) $yvss 0.6
    lappend reach(VSS,$side) $yvss
}

draw_trunks

# Substrate ring, joined to VSS on its north side
lassign [substrate_ring 3.0] bx1 by1 bx2 by2
foreach side {L R} {
    set x $trunk(VSS,$side)
    set top [lindex [lsort -real $reach(VSS,$side)] end]
    set ystep [expr {$by2 - 0.5 + 1.1}]
    vwire metal3 $x $top $ystep 0.6
    stair $x $ystep 3 1
}

# Ports
pin XIN metal3 $trunk(XIN,L) [lindex $reach(XIN,L) 0]
pin XOUT metal3 $trunk(XOUT,R) [lindex $reach(XOUT,R) 0]
pin IOUT metal3 $trunk(IOUT,R) [lindex $reach(IOUT,R) 0]
pin ICLAMP metal3 $trunk(ICLAMP,L) 106
pin ENA metal3 $trunk(ENA,L) [lindex $reach(ENA,L) 0]
pin ENAB metal3 $trunk(ENAB,L) 108
pin VSS metal3 $trunk(VSS,L) $yvss

# Write the GDS
file mkdir $root/build/gds
select top cell
gds write $root/build/gds/xtal_core.gds
puts "xtal_core: wrote $root/build/gds/xtal_core.gds"
quit -noprompt
