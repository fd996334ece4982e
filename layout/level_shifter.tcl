source [file join [file dirname [info script]] draw.tcl]

load level_shifter -silent

# DEVICES
# The left half (M3 over M1) is mirrored about x = 0 into the right half (M4 over M2).
# Each pfet has its gate contact below only and each nfet above only, so the
# source strips can run straight out to the rails past the gate.
set pfet [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.42 l 1 nf 1 topc 0 botc 1]
set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 topc 1 botc 0]

set xp 2.0      ;# pfet centres
set yp 4.1
set xn 1.575    ;# nfet centres, inner drains under the pfet drains
set xd 1.355    ;# drain column
set yps [expr {$yp + 0.18}]     ;# pfet drain and source contacts
set yns -0.155                  ;# nfet drain and source contacts

foreach {side orient} {-1 0 1 h} {
    getcell $pfet $orient child 0 0 parent [expr {$side * $xp}]um ${yp}um
    identify [expr {$side < 0 ? "xm3" : "xm4"}]
    getcell $nfet $orient child 0 0 parent [expr {$side * $xn}]um 0um
    identify [expr {$side < 0 ? "xm1" : "xm2"}]
}
rect nwell -0.6 [expr {$yp - 1.13}] 0.6 [expr {$yp + 1.13}]

# RAILS
set rail_top [list -3.6 [expr {$yp + 0.65}] 3.6 [expr {$yp + 1.3}]]
set rail_bottom {-2.6 -1.5 2.6 -0.85}
rect metal1 {*}$rail_top
rect metal1 {*}$rail_bottom
foreach side {-1 1} {
    foreach dx {-0.9 -0.3 0.3 0.9} {
        via viali [expr {$side * $xp + $dx}] [expr {$yp + 0.865}]
    }
    foreach dx {-0.45 0 0.45} {
        via viali [expr {$side * $xn + $dx}] -1.13
    }

    # sources to the rails
    set xs [expr {$side * ($xp + 0.645)}]
    rect metal1 [expr {$xs - 0.115}] $yps [expr {$xs + 0.115}] [expr {$yp + 0.8}]
    set xs [expr {$side * ($xn + 0.22)}]
    rect metal1 [expr {$xs - 0.115}] -1.0 [expr {$xs + 0.115}] $yns
}

# DRAINS
foreach side {-1 1} {
    set x [expr {$side * $xd}]
    via via1 $x $yps
    via via1 $x $yns
    rect metal2 [expr {$x - 0.16}] $yns [expr {$x + 0.16}] $yps
}

# CROSS-COUPLED GATES
# The two crossings sit at different heights, the one asymmetry of the cell.
set ygate [expr {$yp - 0.35}]
rect metal1 -2.15 2.35 -1.85 $ygate
rect metal1 -2.15 2.35 [expr {$xd + 0.16}] 2.65
via via1 $xd 2.5
rect metal1 1.85 1.75 2.15 $ygate
rect metal1 [expr {-$xd - 0.16}] 1.75 2.15 2.05
via via1 [expr {-$xd}] 1.9

# INPUT GATES
rect metal1 -3.3 0.505 [expr {-$xn + 0.145}] 0.735
rect metal1 [expr {$xn - 0.145}] 0.505 3.3 0.735

# PORTS
pin in metal1 -3.3 0.505 -2.9 0.735
pin inb metal1 2.9 0.505 3.3 0.735
pin outb metal2 [expr {-$xd - 0.16}] 0.6 [expr {-$xd + 0.16}] 1.2
pin out metal2 [expr {$xd - 0.16}] 0.6 [expr {$xd + 0.16}] 1.2
pin vdd18 metal1 {*}$rail_top
pin vss metal1 {*}$rail_bottom

select top cell
gds write level_shifter.gds
quit -noprompt
