# Amplitude detector layout

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/draw.tcl

# Every device terminal drops a Metal2 stub to its net's Metal3 track in the
# channel beside its row. Nets that reach more than one channel, and the ports,
# join their tracks on a Metal4 trunk west of the devices.

set track_pitch 0.9
set stub_width 0.2
set trunk_pitch 1.2
set trunk_east -4.0

# Switching nets take the top tracks of a channel and the slow, sensitive ones
# the bottom, with bias nets between them. On the trunks the base and the fast
# comparator nets come first, and bias nets separate them from the held nodes.
set track_order {
    AMPHI amphib nand x o1 ready late notready enab ENA timer hyst
    VDDD VDDA VSS IDET pbias vbr vbd n1 vc vs1 vs2 tail mirror
    ref rbase hold holdf base
}
set trunk_order {
    base VDDD o1 x amphib nand AMPHI VDDA IDET holdf VSS hold pbias ref vbr rbase vbd
    tail mirror n1 vc vs1 vs2 hyst timer ENA enab notready late ready
}
array set channel_nets {}
array set channel_y {}
set stubs {}
set pending {}

proc term {net x y {via 0}} {
    global pending
    lappend pending [list $net $x $y $via]
}

# Give the pending terminals to a channel whose upper edge is ytop
proc channel {name ytop {nets {}}} {
    global pending stubs channel_nets channel_y track_pitch track_order
    if {$nets eq {}} {
        foreach net $track_order {
            if {[lsearch -index 0 $pending $net] >= 0} {
                lappend nets $net
            }
        }
    }
    foreach item $pending {
        if {[lsearch $nets [lindex $item 0]] < 0} {
            error "net [lindex $item 0] has no place in the track order"
        }
    }
    set k 0
    foreach net $nets {
        set channel_y($name,$net) [expr {$ytop - $track_pitch * ($k + 0.5)}]
        incr k
    }
    set channel_nets($name) $nets
    foreach item $pending {
        lappend stubs [list $name {*}$item]
    }
    set pending {}
    return [expr {$ytop - $track_pitch * [llength $nets]}]
}

# Hand later terminals to a channel that is already open
proc join_channel {name} {
    global pending stubs channel_nets
    foreach item $pending {
        if {[lsearch $channel_nets($name) [lindex $item 0]] < 0} {
            error "net [lindex $item 0] has no track in channel $name"
        }
        lappend stubs [list $name {*}$item]
    }
    set pending {}
}

# Stop on two stubs of different nets that would touch
proc check_stubs {} {
    global stubs channel_y
    set count [llength $stubs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stubs $i] ci ni xi yi
        set ti $channel_y($ci,$ni)
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $stubs $j] cj nj xj yj
            if {$ni eq $nj || abs($xi - $xj) >= 0.62} {
                continue
            }
            set tj $channel_y($cj,$nj)
            if {max(min($yi, $ti), min($yj, $tj)) < min(max($yi, $ti), max($yj, $tj)) + 0.5} {
                error "stubs of $ni and $nj touch near $xi $yi and $xj $yj in $ci $cj"
            }
        }
    }
}

# Draw stubs, tracks and trunks
proc draw_routing {ports} {
    global stubs channel_y channel_nets stub_width trunk_pitch trunk_east trunk trunk_order
    array set span {}
    array set channels_of {}
    foreach item $stubs {
        lassign $item name net x y via
        set yt $channel_y($name,$net)
        if {$via} {
            via via1 $x $y 0.4
        }
        vwire metal2 $x $y $yt $stub_width
        via via2 $x $yt 0.4
        lappend span($name,$net) $x
        set channels_of($net) [lsort -unique [concat [lindex [array get channels_of $net] 1] $name]]
    }

    # one trunk a net that leaves its channel
    set k 0
    foreach net $trunk_order {
        if {![info exists channels_of($net)]} {
            continue
        }
        if {[llength $channels_of($net)] > 1 || [lsearch $ports $net] >= 0} {
            set trunk($net) [expr {$trunk_east - $k * $trunk_pitch}]
            incr k
        }
    }
    foreach key [array names span] {
        lassign [split $key ,] name net
        set xs [lsort -real $span($key)]
        set yt $channel_y($name,$net)
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        if {[info exists trunk($net)]} {
            set x1 $trunk($net)
            via via3 $x1 $yt 0.4
            lappend reach($net) $yt
        }
        hwire metal3 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $yt 0.24
    }
    foreach net [array names trunk] {
        set ys [lsort -real $reach($net)]
        vwire metal4 $trunk($net) [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.3
    }
    return [array get reach]
}

# Bounding box of a cell definition
proc def_box {def} {
    load $def
    select top cell
    set values [box values]
    load xtal_detector
    return $values
}

# Place a device so that the top of its box is at ytop and its west edge at x
proc put {name def x ytop} {
    lassign [def_box $def] x1 y1 x2 y2
    set ox [expr {$x - $x1}]
    set oy [expr {$ytop - $y2}]
    place $name $def $ox $oy
    return [list $ox $oy [expr {$x + $x2 - $x1}] [expr {$ytop - $y2 + $y1}] $x1 $y1 $x2 $y2]
}

# MOS: S and D straight down from their strips, the gate up and round the west side.
# A PMOS has its own well and ring, which is tied to its source.
proc mos {name type w l x ytop d g s} {
    global row_bottom
    if {$type eq "n"} {
        set def [generate $name sg13_hv_nmos w $w l $l nf 1 guard 0 topc 1 botc 0]
    } else {
        set def [generate $name sg13_hv_pmos w $w l $l nf 1 guard 1 topc 1 botc 1]
    }
    lassign [put $name $def $x $ytop] ox oy xe yb x1 y1 x2 y2
    set row_bottom [expr {min($row_bottom, $yb)}]
    load $def
    select top cell
    foreach port {D S G} {
        findlabel $port
        lassign [box values] px py
        set at($port) [list [expr {$ox + $px}] [expr {$oy + $py}]]
    }
    load xtal_detector
    lassign $at(D) xd yd
    lassign $at(S) xs ys
    lassign $at(G) xg yg
    set ygw [expr {$yg + 0.55}]
    vwire metal2 $xg $yg $ygw 0.28
    if {$type eq "n"} {
        set xgl [expr {$x - 0.5}]
        term $d $xd $yd
        term $s $xs $ys
    } else {
        set xgl [expr {$x - 1.2}]
        set xdl [expr {$x - 0.4}]
        set xsr [expr {$xe + 0.4}]
        hwire metal2 [expr {$xdl - 0.1}] $xd $yd 0.2
        hwire metal2 $xs [expr {$xsr + 0.1}] $ys 0.2
        term $d $xdl $yd
        term $s $xsr $ys
        hwire metal1 $xs [expr {$xe - 0.72}] $ys 0.3
        vwire metal2 $xg [expr {2 * $ys - $yg}] [expr {2 * $ys - $yg - 0.8}] 0.28
    }
    hwire metal2 [expr {$xgl - 0.1}] [expr {$xg + 0.14}] $ygw 0.26
    term $g $xgl $ygw
    return [expr {$xe + ($type eq "n" ? 1.5 : 3.0)}]
}

# rhigh in segments side by side, joined end to end; both ends at the bottom
proc resistor {name w l segments x ytop a b} {
    global row_bottom
    set pitch [expr {$w + 1.5}]
    for {set k 0} {$k < $segments} {incr k} {
        set def [generate $name$k rhigh w $w l $l bar 0 guard 0]
        lassign [put $name$k $def [expr {$x + $k * $pitch}] $ytop] ox oy xe yb
        lappend xs $ox
    }
    set end [expr {$l / 2.0 + 0.28}]
    set ytop_end [expr {$oy + $end}]
    set ybot_end [expr {$oy - $end}]
    set row_bottom [expr {min($row_bottom, $yb)}]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set yj [expr {$k % 2 == 0 ? $ytop_end : $ybot_end}]
        hwire metal2 [lindex $xs $k] [lindex $xs [expr {$k + 1}]] $yj 0.37
    }
    term $a [lindex $xs 0] $ybot_end
    term $b [lindex $xs end] $ybot_end
    return [expr {$x + $segments * $pitch + 1.5}]
}

# cap_cmim: both plates step down to Metal2 below the capacitor
proc capacitor {name size x ytop top bottom} {
    global row_bottom
    set def [generate $name cap_cmim w $size l $size wmax 60 lmax 60]
    lassign [put $name $def $x $ytop] ox oy xe yb x1 y1 x2 y2
    set ystep [expr {$yb - 2.5}]
    set xb [expr {$ox + $x2 - 1.0}]
    vwire metal5 $xb $oy $ystep 2.0
    set yb2 [stair $xb $ystep 5 2]
    term $bottom $xb $yb2
    set row_bottom [expr {min($row_bottom, $yb2 - 1.1) - 0.5}]

    # XIN stays on the top plate alone
    if {$top ne "XIN"} {
        set xt [expr {$ox - $size / 4.0}]
        vwire metal6 $xt $oy $ystep 2.0
        set yt [stair $xt $ystep 6 2]
        term $top $xt $yt
    }
    return [list [expr {$xe + 4.0}] $ox $oy]
}

# npn13G2 from the kit: base west, emitter on its own Metal2, collector east
proc follower {name x y c b e} {
    npn $name $x $y
    hwire metal1 [expr {$x - 0.9}] [expr {$x - 1.5}] [expr {$y - 1.14}] 0.24
    hwire metal1 [expr {$x + 0.9}] [expr {$x + 1.5}] [expr {$y + 1.13}] 0.24
    term $b [expr {$x - 1.5}] [expr {$y - 1.14}] 1
    term $e $x $y
    term $c [expr {$x + 1.5}] [expr {$y + 1.13}] 1
}

# Substrate tie strip under a row, reached from its west end
proc row_tie {x1 x2 y} {
    set x1 [expr {$x1 - 1.0}]
    tie $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    term VSS $x1 $y 1
}

# Build the cell

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load xtal_detector
set x0 0.0
set gap 1.2

# Comparator filter and gain resistors with the filter capacitor
set row_bottom 0.0
set ytop 0.0
set x $x0
set x [resistor XRF 0.5 17 10 $x $ytop hold holdf]
lassign [capacitor XCF 18 $x $ytop holdf VSS] x
set x [resistor XRL 0.5 168 10 $x $ytop o1 mirror]
set ytop [expr {[channel filter [expr {$row_bottom - $gap}]] - 1.0}]

# Comparator input pair in common centroid
set row_bottom $ytop
set x [expr {$x0 + 2.0}]
foreach side {1 2 2 1 2 1 1 2} k {1 1 2 2 3 3 4 4} {
    if {$side == 1} {
        set x [mos XM1_$k p 8 8 $x $ytop mirror ref tail]
    } else {
        set x [mos XM2_$k p 8 8 $x $ytop o1 holdf tail]
    }
}
set ytop [expr {[channel pair [expr {$row_bottom - 2.0}]] - 1.0}]

# Comparator load and hysteresis sink
set row_bottom $ytop
set x [expr {$x0 + 1.0}]
set x [mos XM3 n 16 64 $x $ytop mirror mirror VSS]
set x [mos XM4 n 16 64 $x $ytop o1 mirror VSS]
set x [mos XMSH n 0.5 100 $x $ytop hyst IDET VSS]
row_tie $x0 $x [expr {$row_bottom - 1.0}]
set ytop [expr {[channel load [expr {$row_bottom - 2.0}]] - 1.0}]

# Second stage, gate and output inverter in one row, NMOS then PMOS
set row_bottom $ytop
set x [expr {$x0 + 1.0}]
set x [mos XM5 n 1 8 $x $ytop x o1 VSS]
set x [mos XMNA n 1 1 $x $ytop amphib x nand]
set x [mos XMNB n 1 1 $x $ytop nand ready VSS]
set x [mos XMNO n 1 0.45 $x $ytop AMPHI amphib VSS]
row_tie $x0 $x [expr {$row_bottom - 1.0}]
set x [expr {$x + 2.0}]
set x [mos XMP5 p 2 4 $x $ytop x pbias VDDA]
set x [mos XMPA p 1 1 $x $ytop amphib x VDDA]
set x [mos XMPB p 1 1 $x $ytop amphib ready VDDA]
set x [mos XMPO p 2 0.45 $x $ytop AMPHI amphib VDDD]
set ytop [expr {[channel stage [expr {$row_bottom - 2.0}]] - 1.0}]

# Switches and timer logic, NMOS
set row_bottom $ytop
set x [expr {$x0 + 1.0}]
set x [mos XMSW n 0.5 0.5 $x $ytop hold amphib hyst]
set x [mos XMEQ n 0.5 4 $x $ytop hold notready ref]
set x [mos XMRT n 0.5 0.5 $x $ytop timer enab VSS]
set x [mos XMNE n 0.5 0.5 $x $ytop enab ENA VSS]
set x [mos XMNR1 n 2 1 $x $ytop notready timer VSS]
set x [mos XMNR2 n 0.5 8 $x $ytop late timer VSS]
set x [mos XMNR3 n 0.5 0.5 $x $ytop ready late VSS]
row_tie $x0 $x [expr {$row_bottom - 1.0}]
set ytop [expr {[channel logic [expr {$row_bottom - 2.0}]] - 1.0}]

# Timer source and logic, PMOS
set row_bottom $ytop
set x [expr {$x0 + 2.0}]
set x [mos XMPT p 0.5 9 $x $ytop timer pbias VDDA]
set x [mos XMPE p 1 0.5 $x $ytop enab ENA VDDA]
set x [mos XMPR1 p 0.5 8 $x $ytop notready timer VDDA]
set x [mos XMPR2 p 4 1 $x $ytop late timer VDDA]
set x [mos XMPR3 p 1 0.5 $x $ytop ready late VDDA]
set ytop [expr {[channel timer [expr {$row_bottom - 2.0}]] - 1.0}]

# Bias and shunt resistors
set row_bottom $ytop
set x $x0
set x [resistor XRB 0.5 140 10 $x $ytop base vbd]
set x [resistor XRBR 0.5 140 10 $x $ytop rbase vbr]
set x [resistor XR1 1 90 10 $x $ytop vbd n1]
set x [resistor XR2 2 43.1 2 $x $ytop vbr vbd]
set x [resistor XRS 0.5 20 10 $x $ytop vs2 VSS]
set ytop [expr {[channel bias [expr {$row_bottom - $gap}]] - 1.0}]

# Followers: two rows of sixteen about one channel, detector and replica
# alternating in a checkerboard with the upper row shifted by 2.25 um
set pitch 6.7
set yup [expr {$ytop - $gap - 3.71}]
for {set k 0} {$k < 16} {incr k} {
    set xk [expr {$x0 + 3.5 + 2.25 + $k * $pitch}]
    set n [expr {$k / 2 + 1}]
    if {$k % 2 == 0} {
        follower XQR$n $xk $yup vc rbase ref
    } else {
        follower XQD$n $xk $yup vc base hold
    }
}
set row_bottom [expr {$yup - 3.26}]
set yfollow [channel npn [expr {$row_bottom - $gap}] {vbd base vc rbase vbr hold ref n1 VSS vs1 vs2}]
set ylow [expr {$yfollow - $gap - 3.71}]
for {set k 0} {$k < 16} {incr k} {
    set xk [expr {$x0 + 3.5 + $k * $pitch}]
    set n [expr {$k / 2 + 1}]
    if {$k % 2 == 0} {
        follower XQD[expr {$n + 8}] $xk $ylow vc base hold
    } else {
        follower XQR[expr {$n + 8}] $xk $ylow vc rbase ref
    }
}

# Bias stack and shunt npn beside the lower row
set xk [expr {$x0 + 3.5 + 17 * $pitch}]
follower XQM $xk $ylow vbr vbd n1
follower XQ1 [expr {$xk + $pitch}] $ylow n1 n1 VSS
follower XQS1 [expr {$xk + 2 * $pitch}] $ylow vc vc vs1
follower XQS2 [expr {$xk + 3 * $pitch}] $ylow vs1 vs1 vs2
join_channel npn
set ytop [expr {$ylow - 3.26 - 2.0}]

# Coupling and shunt capacitors
set row_bottom $ytop
set x $x0
lassign [capacitor XCC 16 $x $ytop XIN base] x xcc ycc
lassign [capacitor XCCR 16 $x $ytop rbase VSS] x
lassign [capacitor XCS 18 $x $ytop vc VSS] x
lassign [capacitor XCT 18 $x $ytop timer VSS] x
set ytop [expr {[channel caps [expr {$row_bottom - $gap}]] - 1.0}]

# Hold capacitors
set row_bottom $ytop
set x $x0
lassign [capacitor XCH 50 $x $ytop hold VSS] x
lassign [capacitor XCHR 50 $x $ytop ref VSS] x
set ytop [expr {[channel holds [expr {$row_bottom - $gap}]] - 1.0}]

# Mirror from IDET and the stack current
set row_bottom $ytop
set x [expr {$x0 + 1.0}]
for {set k 1} {$k <= 20} {incr k} {
    set x [mos XMN0_$k n 1 4 $x $ytop IDET IDET VSS]
}
set x [mos XMN1 n 4 16 $x $ytop pbias IDET VSS]
row_tie $x0 $x [expr {$row_bottom - 1.0}]
set ytop [expr {[channel mirror [expr {$row_bottom - 2.0}]] - 1.0}]

# Hold sinks in common centroid, two rows of four
foreach order {{D R R D} {R D D R}} index {{1 1 2 2} {3 3 4 4}} {
    set row_bottom $ytop
    set x [expr {$x0 + 1.0}]
    foreach side $order k $index {
        if {$side eq "D"} {
            set x [mos XMSD$k n 2 32 $x $ytop hold IDET VSS]
        } else {
            set x [mos XMSR$k n 2 32 $x $ytop ref IDET VSS]
        }
    }
    row_tie $x0 $x [expr {$row_bottom - 1.0}]
    set ytop [expr {[channel sinks$k [expr {$row_bottom - 2.0}]] - 1.0}]
}

# PMOS sources from pbias
set row_bottom $ytop
set x [expr {$x0 + 2.0}]
set x [mos XMP0 p 2 4 $x $ytop pbias pbias VDDA]
foreach k {1 2} {
    set x [mos XMP1_$k p 2 4 $x $ytop vbr pbias VDDA]
}
foreach k {1 2 3} {
    set x [mos XMP2_$k p 2 4 $x $ytop vc pbias VDDA]
}
foreach k {1 2 3 4} {
    set x [mos XMT_$k p 2 4 $x $ytop tail pbias VDDA]
}
set ybottom [channel sources [expr {$row_bottom - 2.0}]]


check_stubs
set ports {IDET ENA AMPHI VDDA VDDD VSS}
array set reach [draw_routing $ports]

# Substrate ring, joined to the VSS trunk at its south side
lassign [substrate_ring 3.0 6.0] bx1 by1 bx2 by2
set xv $trunk(VSS)
set ystep [expr {$by1 + 0.5 + 2.2}]
set ylowest [lindex [lsort -real $reach(VSS)] 0]
vwire metal4 $xv $ystep $ylowest 0.3
stair $xv $ystep 4 1

# Ports
rect metal6 [expr {$xcc - 1.0}] [expr {$ycc - 1.0}] [expr {$xcc + 1.0}] [expr {$ycc + 1.0}]
pin XIN metal6 $xcc $ycc
foreach net $ports {
    pin $net metal4 $trunk($net) [lindex [lsort -real $reach($net)] 0]
}

# Write the GDS
file mkdir $root/build/gds
select top cell
gds write $root/build/gds/xtal_detector.gds
puts "xtal_detector: wrote $root/build/gds/xtal_detector.gds"
quit -noprompt
