# Layout drawing procedures

# Shapes

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc via {type x y size} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Step down from metal $from to metal $to along y, one via each step.
# Stacked cuts are avoided because Magic keeps only pairs of contact types.
proc stair {x y from to} {
    set sizes {0 0.6 0.6 0.6 0.6 1.8}
    set level $from
    while {$level > $to} {
        set cut [expr {$level - 1}]
        set size [lindex $sizes $cut]
        via via$cut $x $y $size
        if {$cut == 5} {
            via metal6 $x $y [expr {$size + 1.0}]
        }
        if {$cut > $to} {
            set next [lindex $sizes [expr {$cut - 1}]]
            set step [expr {$size / 2.0 + 0.5 + $next / 2.0}]
            vwire metal$cut $x [expr {$y - $step}] $y [expr {min($size, 0.6)}]
            set y [expr {$y - $step}]
        }
        incr level -1
    }
    return $y
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Device placement

proc place {name def x y {orient {}}} {
    if {$orient eq {}} {
        getcell $def child 0 0 parent ${x}um ${y}um
    } else {
        getcell $def child 0 0 parent ${x}um ${y}um $orient
    }
    identify $name
}

proc generate {name device args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$device $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    return $def
}

proc npn {name x y {orient {}}} {
    place $name npn13G2 $x $y $orient
}

proc rhigh {name length x y} {
    set def [generate $name rhigh w 0.5 l $length bar 0 guard 0]
    place $name $def $x $y
    return [expr {$length / 2.0 + 0.24}]
}

proc mim {name size x y} {
    set def [generate $name cap_cmim w $size l $size wmax 40 lmax 40]
    place $name $def $x $y
}

# Substrate tie: P+ diffusion strip with contacts and Metal1
proc tie {x1 y1 x2 y2} {
    rect psd [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    rect metal1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect psc $x1 $y1 $x2 $y2
}

# Substrate-tie ring around everything drawn so far, margin um outside it (bottom
# below); returns the ring's outer box
proc substrate_ring {margin {bottom {}}} {
    if {$bottom eq {}} {
        set bottom $margin
    }
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set bx1 [expr {$bx1 - $margin}]
    set by1 [expr {$by1 - $bottom}]
    set bx2 [expr {$bx2 + $margin}]
    set by2 [expr {$by2 + $margin}]
    tie $bx1 $by1 [expr {$bx1 + 1.0}] $by2
    tie [expr {$bx2 - 1.0}] $by1 $bx2 $by2
    tie $bx1 $by1 $bx2 [expr {$by1 + 1.0}]
    tie $bx1 [expr {$by2 - 1.0}] $bx2 $by2
    return [list $bx1 $by1 $bx2 $by2]
}
