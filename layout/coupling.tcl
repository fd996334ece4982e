source [file join [file dirname [info script]] draw.tcl]

load coupling -silent

# CAPACITOR UNITS
# C1 (A, inp over col) and C2 (B, inn over ramp) are four units each in the row
# A B B A B A A B, so both centroids sit at the middle of the row. The B units are
# turned through 180 degrees and wired below the row, so that turning the whole row
# about its centre maps C1 with its stubs and buses onto C2.
# In the unit cell the top plate is centred at x = -0.73 and the bottom plate
# (metal3) spans x and y to +-6.43 and +-5.7.
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 11 l 11]
set pitch 14.0
set order {A B B A B A A B}
set centre [expr {3.5 * $pitch}]

set stubs(A) {}
set stubs(B) {}
for {set i 0} {$i < 8} {incr i} {
    set kind [lindex $order $i]
    set x [expr {$i * $pitch}]
    set sign [expr {$kind eq "A" ? 1 : -1}]
    getcell $unit [expr {$kind eq "A" ? 0 : 180}] child 0 0 parent ${x}um 0um
    identify [expr {$kind eq "A" ? "xc1" : "xc2"}]_$i

    # stubs to the buses
    set top [expr {$x - $sign * 0.73}]
    set bottom [expr {$x + $sign * 5.7}]
    rect metal4 [expr {$top - 0.5}] [expr {$sign * 5.0}] [expr {$top + 0.5}] [expr {$sign * 8.0}]
    rect metal3 [expr {$bottom - 0.5}] [expr {$sign * 5.6}] [expr {$bottom + 0.5}] [expr {$sign * 10.0}]
    lappend stubs($kind) $bottom
}

# SWITCHES
# M2 is M1 turned upside down. The gate contacts face each other across y = 0.
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 topc 0 botc 1]
set sx 106.5
set sy 1.5
getcell $switch 0 child 0 0 parent ${sx}um ${sy}um
identify xm1
getcell $switch v child 0 0 parent ${sx}um -${sy}um
identify xm2

foreach sign {1 -1} {
    set ysd [expr {$sign * ($sy + 0.155)}]
    via via1 [expr {$sx - 0.22}] $ysd
    via viali [expr {$sx + 0.79}] [expr {$sign * $sy}]

    # drain up or down to the top-plate bus
    set xd [expr {$sx + 0.22}]
    set ybus [expr {$sign * 7.5}]
    rect metal1 [expr {$xd - 0.115}] $ysd [expr {$xd + 0.115}] $ybus
    via via1 $xd $ybus
    via via2 $xd $ybus
    rect metal3 [expr {$xd - 0.3}] [expr {$ybus - 0.3}] [expr {$xd + 0.3}] [expr {$ybus + 0.3}]
    via via3 $xd $ybus
}
rect metal2 [expr {$sx - 0.35}] [expr {-$sy - 0.155}] [expr {$sx - 0.09}] [expr {$sy + 0.155}]
rect metal1 [expr {$sx - 0.145}] [expr {0.33 - $sy}] [expr {$sx + 0.145}] [expr {$sy - 0.33}]
rect metal1 [expr {$sx + 0.645}] [expr {-$sy - 0.3}] [expr {$sx + 0.935}] [expr {$sy + 0.3}]

# BUSES
# Both top-plate buses run from the switches to as far past the other end of the
# row, so the 180 degree symmetry holds for them too.
set right [expr {$sx + 0.6}]
set left [expr {2 * $centre - $right}]
foreach sign {1 -1} {
    rect metal4 $left [expr {$sign * 7.0}] $right [expr {$sign * 8.0}]
}
set col_bus [lsort -real $stubs(A)]
set ramp_bus [lsort -real $stubs(B)]
rect metal3 [expr {[lindex $col_bus 0] - 0.5}] 9.0 [expr {[lindex $col_bus end] + 0.5}] 10.0
rect metal3 [expr {[lindex $ramp_bus 0] - 0.5}] -10.0 [expr {[lindex $ramp_bus end] + 0.5}] -9.0

# PORTS
pin inp metal4 $left 7.0 [expr {$left + 1.0}] 8.0
pin inn metal4 $left -8.0 [expr {$left + 1.0}] -7.0
pin col metal3 [expr {[lindex $col_bus 0] - 0.5}] 9.0 [expr {[lindex $col_bus 0] + 0.5}] 10.0
pin ramp metal3 [expr {[lindex $ramp_bus 0] - 0.5}] -10.0 [expr {[lindex $ramp_bus 0] + 0.5}] -9.0
pin vrst metal2 [expr {$sx - 0.35}] -0.3 [expr {$sx - 0.09}] 0.3
pin clamp metal1 [expr {$sx - 0.145}] -0.3 [expr {$sx + 0.145}] 0.3
pin vss metal1 [expr {$sx + 0.645}] -0.3 [expr {$sx + 0.935}] 0.3

select top cell
gds write coupling.gds
quit -noprompt
