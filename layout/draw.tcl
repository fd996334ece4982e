proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# a script may widen the metal1 landing of viali by setting viali_widen (um a side)
set viali_widen 0

proc via {type x y} {
    global viali_widen
    array set size {viali 0.17 via1 0.26 via2 0.28 via3 0.32}
    array set below {viali locali via1 metal1 via2 metal2 via3 metal3}
    array set above {viali metal1 via1 metal2 via2 metal3 via3 metal4}
    set half [expr {$size($type) / 2.0}]
    set pad [expr {$half + 0.06}]
    if {$type ne "viali"} {
        rect $below($type) [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
    }
    set side [expr {$type eq "viali" ? $half + $viali_widen : $half}]
    rect $above($type) [expr {$x - $side}] [expr {$y - $pad}] [expr {$x + $side}] [expr {$y + $pad}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
