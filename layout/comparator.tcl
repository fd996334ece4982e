source [file join [file dirname [info script]] draw.tcl]

# wider metal1 landing on every viali contact
set viali_widen 0.03

load comparator -silent

# UNIT COUNTS
# as in the schematic: input and feedback units a side
set input_units 6
set feedback_units 16

# n-well of the gates that read x and y: vpb, or vdd in deep n-wells of their own
set reader_nwell vdd

# side of the late clock's MIM capacitor in um, as in the schematic
set delay_cap 4.0

# CELLS
# Each row is two mirrored halves about x = 0, listed from the centre outwards in
# slots of 1.38 um. Places marked d hold fill cells.
set site 0.46
set height 2.72
set slot 1.38
array set width {nand2_1 1.38 nand2_4 4.14 fill_1 0.46 tap_1 0.46}
array set pins {
    nand2_1 {B 0.225 Y 0.685 A 1.145}
    nand2_4 {B 0.235 Y 2.075 A 3.455}
}
set tap_column 0.92

# units in the order A B B A A B ..., so that the two kinds alternate in pairs
proc interleave {first second count start} {
    upvar $first first_index $second second_index
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        if {($k % 4 == 1 || $k % 4 == 2) == $start} {
            lappend names x${first}_$first_index
            incr first_index
        } else {
            lappend names x${second}_$second_index
            incr second_index
        }
    }
    return $names
}

# input units of I1 (x) and I2 (y) in row 0, feedback units of I3 (x) and I4 (y) in
# rows 1 and 2, each ended by a dummy unit; readers of x and y beyond the dummies
set i1 0
set i2 0
set i3 0
set i4 0
set half_feedback [expr {$feedback_units / 2}]
set row_halves(0) [list \
    [concat [interleave i1 i2 $input_units 1] xdg_0] \
    [concat [interleave i1 i2 $input_units 1] xdi_0]]
set row_halves(1) [list \
    [concat [interleave i4 i3 $half_feedback 1] xdf_0] \
    [concat [interleave i4 i3 $half_feedback 1] xdf_1]]
set row_halves(2) [list \
    [concat [interleave i4 i3 $half_feedback 0] xdf_2] \
    [concat [interleave i4 i3 $half_feedback 0] xdf_3]]
set readers(1) {{xd2 xb1} {xd3 xb2}}
set readers(2) {{d xd1a} {d xd1b}}
if {$reader_nwell eq "vpb"} {
    foreach index {1 2} {
        set row_halves($index) [list \
            [concat [lindex $row_halves($index) 0] [lindex $readers($index) 0]] \
            [concat [lindex $row_halves($index) 1] [lindex $readers($index) 1]]]
    }
}
set row_halves(3) {
    {xg4 xg3 xg2 xg1 xs2 xs1 xd5 xd4 xi5 xb3}
    {xg5 xl1 xl2 xl3 xl4 xi6 xb4}}
set wide {xg5}

# every half is filled out to the widest, plus one slot for the riser of ck in
# row 0 and for the climb of same in rows 1 and 2
proc slots {names} {
    global wide
    set count 0
    foreach name $names {
        incr count [expr {$name in $wide ? 3 : 1}]
    }
    return $count
}
set half_slots [expr {$input_units + 2}]
foreach index {1 2 3} {
    foreach list $row_halves($index) {
        set half_slots [expr {max($half_slots, [slots $list] + ($index < 3))}]
    }
}
set rows {}
foreach index {0 1 2 3} {
    set padded {}
    foreach list $row_halves($index) {
        while {[slots $list] < $half_slots} {
            lappend list d
        }
        lappend padded $list
    }
    lappend rows [list $index [expr {$index % 2}] $padded]
}
set half_width [expr {$half_slots * $slot}]

proc slot_x {side index} {
    global tap_column slot
    return [expr {$side * ($tap_column / 2.0 + ($index + 0.5) * $slot)}]
}

# nets on A B Y of every cell, from the schematic
array set nets {
    xdi {vdd vdd open}  xdg {vss vss open}  xdf {vdd vdd open}
    xi1 {inp ck x}   xi2 {inn ck y}   xi3 {ck_late y x}   xi4 {ck_late x y}
    xb1 {vdd x xb}   xb2 {vdd y yb}   xb3 {vdd xb xset}   xb4 {vdd yb yset}
    xi5 {xset qb q}  xi6 {yset q qb}
    xd1a {x y same}  xd1b {y x same}  xd2 {x same xhighb}  xd3 {y same yhighb}
    xd4 {xhighb yhighb differ}  xd5 {differ differ setb}
    xs1 {setb run stop}  xs2 {clockb stop run}
    xg1 {clock clock clockb}  xg2 {clockb enable gated}  xg3 {gated gated evaluate}
    xg4 {evaluate run ckb}  xg5 {ckb ckb ck}
    xl1 {ck ck delayb}  xl2 {delayb delayb delayed}  xl3 {ck delayed lateb}  xl4 {lateb lateb ck_late}
}

# placed pins: net -> list of {x y row}
array set reach {}
set dummies 0

proc place {cell name x0 y0 mirror flip} {
    global width height
    set w $width($cell)
    set orient [expr {$mirror ? ($flip ? "180" : "h") : ($flip ? "v" : "0")}]
    set px [expr {$mirror ? $x0 + $w : $x0}]
    set py [expr {$flip ? $y0 + $height : $y0}]
    getcell sky130_fd_sc_hd__$cell $orient child 0 0 parent ${px}um ${py}um
    identify $name
}

proc cell_x {x0 w offset mirror} {
    return [expr {$mirror ? $x0 + $w - $offset : $x0 + $offset}]
}

proc cell_y {y0 offset flip} {
    global height
    return [expr {$flip ? $y0 + $height - $offset : $y0 + $offset}]
}

foreach row $rows {
    lassign $row index flip halves
    set y0 [expr {$index * $height}]
    foreach side {1 -1} list $halves {
        set mirror [expr {$side < 0}]
        set x [expr {$tap_column / 2.0}]
        foreach name $list {
            if {$name eq "d"} {
                set x0 [expr {$side > 0 ? $x : -$x - 1.38}]
                for {set k 0} {$k < 3} {incr k} {
                    place fill_1 xfill_[incr dummies] [expr {$x0 + $k * $site}] $y0 0 $flip
                }
                set x [expr {$x + 1.38}]
                continue
            } elseif {$name in $wide} {
                set cell nand2_4
            } else {
                set cell nand2_1
            }
            set w $width($cell)
            set x0 [expr {$side > 0 ? $x : -$x - $w}]
            place $cell $name $x0 $y0 $mirror $flip
            set kind [regsub {_[0-9]+$} $name ""]
            foreach {pinname offset} $pins($cell) {
                set net [lindex $nets($kind) [lsearch {A B Y} $pinname]]
                if {$net eq "open"} {
                    continue
                }
                lappend reach($net) [list [cell_x $x0 $w $offset $mirror] [cell_y $y0 1.19 $flip] $index]
            }
            set x [expr {$x + $w}]
        }
    }
}

# WELL TAPS
# Two kit tap_1 cells at the centre and at both ends of every row. The inner one's
# n-tap goes to a vpb strip in metal2. The p-taps of rows 0 and 3 join the vss rail in
# local interconnect, and in the isolated p-well of rows 1 and 2 the outer one's
# p-tap goes to a vnb strip. tapvgnd_1 would do the former, but its own metal1 pad
# is under the minimum area.
set edge [expr {$tap_column / 2.0 + $half_width}]
set columns [list [expr {-$edge - $tap_column}] [expr {-$tap_column / 2.0}] $edge]
set top [expr {4 * $height}]
foreach row $rows {
    lassign $row index flip
    set y0 [expr {$index * $height}]
    foreach x0 $columns {
        foreach dx [list 0 $site] {
            place tap_1 xtap_[incr dummies] [expr {$x0 + $dx}] $y0 0 $flip
        }
        set y [cell_y $y0 1.95 $flip]
        via viali [expr {$x0 + 0.23}] $y
        via via1 [expr {$x0 + 0.23}] $y
        if {$index in {1 2}} {
            set y [cell_y $y0 0.62 $flip]
            via viali [expr {$x0 + 0.69}] $y
            via via1 [expr {$x0 + 0.69}] $y
        } else {
            rect locali [expr {$x0 + 0.085}] [cell_y $y0 0.05 $flip] [expr {$x0 + 0.835}] [cell_y $y0 0.3 $flip]
        }
    }
}
foreach x0 $columns {
    rect metal2 [expr {$x0 + 0.13}] 1.5 [expr {$x0 + 0.33}] [expr {$top - 1.5}]
    rect metal2 [expr {$x0 + 0.59}] [expr {$height + 0.3}] [expr {$x0 + 0.79}] [expr {3 * $height - 0.3}]
}

# DEEP N-WELL
# Rows 1 and 2 share one isolated p-well. The n-wells of rows 0 and 1 and of rows 2
# and 3 close it above and below, and a ring closes the ends.
set outer [expr {$edge + $tap_column}]
set ring 2.0
set dnwell_right [expr {$outer + 1.3}]
rect dnwell [expr {-$dnwell_right}] $height $dnwell_right [expr {3 * $height}]
rect nwell [expr {-$outer - $ring}] [expr {$height - 0.7}] [expr {$outer + $ring}] [expr {$height + 1.3}]
rect nwell [expr {-$outer - $ring}] [expr {3 * $height - 1.3}] [expr {$outer + $ring}] [expr {3 * $height + 0.7}]
foreach side {1 -1} {
    rect nwell [expr {$side * $outer}] [expr {$height - 0.7}] [expr {$side * ($outer + $ring)}] [expr {3 * $height + 0.7}]
}
set outline [expr {$outer + $ring}]

# READER POCKETS
# With their n-well on vdd, the readers sit beyond each end of rows 1 and 2 in a deep
# n-well of their own, 6.4 um from the other (dnwell.3). Their n-taps join the vdd
# rails in local interconnect and their p-taps the vnb bus. The rails of rows 1 and 2
# run out to them.
set pocket_columns {}
if {$reader_nwell eq "vdd"} {
    set pocket_start [expr {$dnwell_right + 6.4}]
    set pocket_cells [expr {$pocket_start + 1.3 + $tap_column}]
    set pocket_end [expr {$pocket_cells + 2 * $slot + $tap_column + 1.3}]
    foreach side {1 -1} {
        set mirror [expr {$side < 0}]
        foreach index {1 2} {
            set y0 [expr {$index * $height}]
            set flip [expr {$index % 2}]
            set k 0
            foreach name [lindex $readers($index) $mirror] {
                set x0 [expr {$side > 0 ? $pocket_cells + $k * $slot : -$pocket_cells - ($k + 1) * $slot}]
                incr k
                if {$name eq "d"} {
                    for {set j 0} {$j < 3} {incr j} {
                        place fill_1 xfill_[incr dummies] [expr {$x0 + $j * $site}] $y0 0 $flip
                    }
                    continue
                }
                place nand2_1 $name $x0 $y0 $mirror $flip
                set kind [regsub {_[0-9]+$} $name ""]
                foreach {pinname offset} $pins(nand2_1) {
                    set net [lindex $nets($kind) [lsearch {A B Y} $pinname]]
                    lappend reach($net) [list [cell_x $x0 $slot $offset $mirror] [cell_y $y0 1.19 $flip] $index]
                }
            }
            foreach x0 [list [expr {$pocket_cells - $tap_column}] [expr {$pocket_cells + 2 * $slot}]] {
                set x0 [expr {$side > 0 ? $x0 : -$x0 - $tap_column}]
                foreach dx [list 0 $site] {
                    place tap_1 xtap_[incr dummies] [expr {$x0 + $dx}] $y0 0 $flip
                }
                rect locali [expr {$x0 + 0.085}] [cell_y $y0 2.4 $flip] [expr {$x0 + 0.835}] [cell_y $y0 2.7 $flip]
                set y [cell_y $y0 0.62 $flip]
                via viali [expr {$x0 + 0.69}] $y
                via via1 [expr {$x0 + 0.69}] $y
                if {$index == 1} {
                    lappend pocket_columns $x0
                }
            }
        }
        set near [expr {$side * $pocket_start}]
        set far [expr {$side * $pocket_end}]
        rect dnwell $near $height $far [expr {3 * $height}]
        foreach y [list [expr {$height - 0.7}] [expr {3 * $height - 1.3}]] {
            rect nwell [expr {$near - $side * 0.7}] $y [expr {$far + $side * 0.7}] [expr {$y + 2.0}]
        }
        rect nwell [expr {$near - $side * 0.7}] [expr {$height - 0.7}] [expr {$near + $side * 1.3}] [expr {3 * $height + 0.7}]
        rect nwell [expr {$far - $side * 1.3}] [expr {$height - 0.7}] [expr {$far + $side * 0.7}] [expr {3 * $height + 0.7}]
        foreach y [list $height [expr {2 * $height}] [expr {3 * $height}]] {
            rect metal1 [expr {$side * $outer}] [expr {$y - 0.24}] [expr {$side * ($pocket_cells - $tap_column)}] [expr {$y + 0.24}]
        }
    }
    set outline [expr {$pocket_end + 0.7}]
}

# ROUTES
# In rows 0 to 2 every net has a place: a metal3 track (t0 to t3, one per 0.66 um) or
# a metal1 line under or over the pins (low, high), or the vdd or vss rail. Row 3 takes its
# nets to tracks in a channel above it. Each pin carries an mcon and, for metal3, a
# via1 and a metal2 stub to its track. Tracks are 0.34 um wide, so that their vias
# keep the enclosure without pads that would reach the next track.
set track_pitch 0.66
array set place {
    0,ck low     0,inp t0     0,x t1       0,y t2       0,inn t3     0,vdd rail
    0,vss ground
    1,ck_late t0 1,xb t0      1,yb t0      1,x t1       1,y t2
    1,xhighb t3  1,yhighb t3  1,same low   1,vdd rail
    2,ck_late t0 2,x t2       2,y t1       2,same t3    2,vdd rail
    3,vdd rail
}

if {$reader_nwell eq "vdd"} {
    array set place {1,xhighb t0 1,yhighb t0 1,same t3}
}

# In row 0, ck runs on the low line in the left half and on the high line in the
# right half. The two lines lie mirrored about the middle of the x and y tracks, so
# that x and y each pass over ck's line and stubs in one half. With ck on the low
# line alone, x carried 0.27 fF more from ck than y, and the common-mode fall of x
# and y when ck_late rises turned that into a wrong decision at 2 mV.
proc place_of {row net x} {
    global place
    if {$row == 0 && $net eq "ck" && $x > 0} {
        return high
    }
    return $place($row,$net)
}

proc lane {where} {
    return [expr {$where eq "low" ? 0.6 : 2.04}]
}

proc row_y {row offset} {
    global height
    return [cell_y [expr {$row * $height}] $offset [expr {$row % 2}]]
}

proc track_y {row index} {
    global track_pitch
    return [row_y $row [expr {0.33 + $index * $track_pitch}]]
}

# via2 and via3 with their pads drawn along the track, so tracks keep their spacing
proc track_via {type x y} {
    if {$type eq "via2"} {
        rect metal2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    } else {
        rect metal3 [expr {$x - 0.22}] [expr {$y - 0.17}] [expr {$x + 0.22}] [expr {$y + 0.17}]
        rect metal4 [expr {$x - 0.17}] [expr {$y - 0.22}] [expr {$x + 0.17}] [expr {$y + 0.22}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

# metal4 risers between rows: net -> list of {x row} landings
array set risers [list \
    x [list [list -0.4 0] [list -0.4 1] [list -0.4 2]] \
    y [list [list 0.4 0] [list 0.4 1] [list 0.4 2]] \
]
foreach side {-1 1} {
    set x [slot_x $side [expr {$input_units + 1}]]
    lappend risers(ck) [list $x 0] [list $x 3]
    lappend risers(ck_late) [list [expr {$side * 9.6}] 1] [list [expr {$side * 9.6}] 2] [list [expr {$side * 9.6}] 3]
}
foreach {net side index} [list xhighb 1 1 yhighb -1 1 xb 1 2 yb -1 2] {
    if {$reader_nwell eq "vpb"} {
        set x [slot_x $side [expr {$half_feedback + $index}]]
    } else {
        set x [expr {$side * ($pocket_cells + ($index - 0.5) * $slot)}]
    }
    lappend risers($net) [list $x 1] [list $x 3]
}
if {$reader_nwell eq "vdd"} {
    foreach side {-1 1} {
        set x [expr {$side * ($dnwell_right + 3.2)}]
        lappend risers(same) [list $x 1] [list $x 2]
    }
}

# ports at the block's edges: net -> side
array set exits {inp -1 inn 1 clock -1 enable -1 q -1 qb 1}

# segments: row,net -> x range, and pins onto them
array set span {}
proc widen {key x} {
    global span
    if {![info exists span($key)]} {
        set span($key) [list $x $x]
    } else {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}

foreach net [array names reach] {
    foreach spot $reach($net) {
        lassign $spot x y row
        if {$row == 3} {
            set where [expr {[info exists place(3,$net)] ? $place(3,$net) : "up"}]
        } else {
            set where [place_of $row $net $x]
        }
        via viali $x $y
        switch -glob $where {
            rail {
                rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [row_y $row 2.5]
            }
            ground {
                rect metal1 [expr {$x - 0.115}] [row_y $row 0.22] [expr {$x + 0.115}] $y
            }
            low - high {
                set line [row_y $row [lane $where]]
                rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $line
                widen $row,$net,$where $x
            }
            t* {
                set ty [track_y $row [string index $where 1]]
                via via1 $x $y
                rect metal2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $ty
                track_via via2 $x $ty
                widen $row,$net,$where $x
            }
            up {
                via via1 $x $y
                lappend channel($net) $x
            }
        }
    }
}

# risers land on their row's place, or on the channel in row 3
foreach net [array names risers] {
    set ends {}
    foreach landing $risers($net) {
        lassign $landing x row
        if {$row == 3} {
            lappend channel($net) $x
            lappend ends [list $x channel]
            continue
        }
        set where [place_of $row $net $x]
        widen $row,$net,$where $x
        if {$where in {low high}} {
            set ly [row_y $row [lane $where]]
            via via1 $x $ly
            rect metal2 [expr {$x - 0.14}] [expr {$ly - 0.2}] [expr {$x + 0.14}] [expr {$ly + 0.2}]
            rect metal3 [expr {$x - 0.3}] [expr {$ly - 0.3}] [expr {$x + 0.3}] [expr {$ly + 0.3}]
            track_via via2 $x $ly
            track_via via3 $x $ly
            lappend ends [list $x $ly]
        } else {
            set ty [track_y $row [string index $where 1]]
            track_via via3 $x $ty
            lappend ends [list $x $ty]
        }
    }
    set risen($net) $ends
}

foreach net [array names exits] {
    if {[info exists channel($net)]} {
        lappend channel($net) [expr {$exits($net) * $outline}]
    }
}
set top_plate_x [expr {$delay_cap / 2.0 - 1.0}]
lappend channel(delayb) $top_plate_x

# x and y tracks of a row cover the same stretch, symmetric about the centre, so
# that each meets the same neighbours. With the readers in pockets, same does
# likewise in rows 1 and 2.
proc cover {keys} {
    global span
    set reach 0
    foreach key $keys {
        foreach end $span($key) {
            set reach [expr {max($reach, abs($end))}]
        }
    }
    foreach key $keys {
        set span($key) [list [expr {-$reach}] $reach]
    }
}
foreach row {0 1 2} {
    cover [list $row,x,$place($row,x) $row,y,$place($row,y)]
}
if {$reader_nwell eq "vdd"} {
    cover {1,same,t3 2,same,t3}
}

# y's track in row 0 runs on past x's at the left end by this many um. The readers'
# outputs land on track t0 of row 1, beside x, and leave x about 0.06 fF heavier than
# y. At 0.5 vdd, tt, the fall of x and y together when ck_late rises turned that into
# a wrong decision at 2 mV; the runs are in the design failures note.
set y_balance 0.37
lset span(0,y,t2) 0 [expr {[lindex $span(0,y,t2) 0] - $y_balance}]

# draw the row segments
foreach key [array names span] {
    lassign [split $key ,] row net where
    if {$reader_nwell eq "vpb" && $key in {1,same,low 2,same,t3}} {
        continue
    }
    lassign $span($key) low high
    if {$where in {low high}} {
        set ly [row_y $row [lane $where]]
        rect metal1 [expr {$low - 0.1}] [expr {$ly - 0.1}] [expr {$high + 0.1}] [expr {$ly + 0.1}]
    } else {
        # a one-pin segment is stretched to the metal3 minimum area
        set middle [expr {($low + $high) / 2.0}]
        set low [expr {min($low - 0.2, $middle - 0.36)}]
        set high [expr {max($high + 0.2, $middle + 0.36)}]
        set ty [track_y $row [string index $where 1]]
        rect metal3 $low [expr {$ty - 0.17}] $high [expr {$ty + 0.17}]
    }
}

# CHANNEL ABOVE ROW 3
# Nets are packed onto tracks by their left ends.
set channel_base [expr {4 * $height + 0.6}]
set ends_of_tracks {}
set order {}
foreach net [array names channel] {
    set xs [lsort -real $channel($net)]
    lappend order [list $net [lindex $xs 0] [lindex $xs end]]
}
foreach item [lsort -real -index 1 $order] {
    lassign $item net low high
    set chosen -1
    for {set k 0} {$k < [llength $ends_of_tracks]} {incr k} {
        if {[lindex $ends_of_tracks $k] + 0.8 < $low} {
            set chosen $k
            break
        }
    }
    if {$chosen < 0} {
        set chosen [llength $ends_of_tracks]
        lappend ends_of_tracks $high
    } else {
        lset ends_of_tracks $chosen $high
    }
    set ty [expr {$channel_base + $chosen * $track_pitch}]
    set channel_y($net) $ty
    rect metal3 [expr {$low - 0.2}] [expr {$ty - 0.17}] [expr {$high + 0.2}] [expr {$ty + 0.17}]
}
set channel_top [expr {$channel_base + [llength $ends_of_tracks] * $track_pitch}]

foreach net [array names reach] {
    foreach spot $reach($net) {
        lassign $spot x y row
        if {$row == 3 && ![info exists place(3,$net)]} {
            rect metal2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $channel_y($net)
            track_via via2 $x $channel_y($net)
        }
    }
}

# metal4 risers
foreach net [array names risen] {
    set ys {}
    foreach end $risen($net) {
        lassign $end x y
        if {$y eq "channel"} {
            set y $channel_y($net)
            track_via via3 $x $y
        }
        lappend columns_of($net,$x) $y
    }
}
foreach key [array names columns_of] {
    lassign [split $key ,] net x
    set ys [lsort -real $columns_of($key)]
    rect metal4 [expr {$x - 0.17}] [lindex $ys 0] [expr {$x + 0.17}] [lindex $ys end]
}

# SAME
# same crosses the block on track t3 of row 1, which ends over the dummies, and on
# t3 of row 2. Beside t2, it lies along y in row 1 and x in row 2. The low line of
# row 1 joins the readers to t3 and to the climbs over the outer fill.
if {$reader_nwell eq "vpb"} {
    set climb [slot_x 1 [expr {$half_feedback + 3}]]
    set drop [slot_x 1 $half_feedback]
    set line [row_y 1 0.6]
    rect metal3 [expr {-$drop - 0.2}] [expr {[track_y 1 3] - 0.17}] [expr {$drop + 0.2}] [expr {[track_y 1 3] + 0.17}]
    foreach side {-1 1} {
        set x [expr {$side * $climb}]
        rect metal1 [expr {min($x, $side * $drop) - 0.1}] [expr {$line - 0.1}] [expr {max($x, $side * $drop) + 0.1}] [expr {$line + 0.1}]
        foreach {xv tv} [list $x [track_y 2 3] [expr {$side * $drop}] [track_y 1 3]] {
            via via1 $xv $line
            rect metal2 [expr {$xv - 0.14}] [expr {min($line, $tv)}] [expr {$xv + 0.14}] [expr {max($line, $tv)}]
            track_via via2 $xv $tv
        }
        widen 2,same,t3 $x
    }
    lassign $span(2,same,t3) low high
    set ty [track_y 2 3]
    rect metal3 [expr {$low - 0.2}] [expr {$ty - 0.17}] [expr {$high + 0.2}] [expr {$ty + 0.17}]
}

# LATE CLOCK DELAY CAPACITOR
# The MIM sits above the channel. Its top plate (delayb) is reached in metal4 from
# the channel, its bottom plate (vss) in metal3 from the right vss strap.
set capacitor [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $delay_cap l $delay_cap]
set cap_y [expr {$channel_top + $delay_cap / 2.0 + 1.0}]
getcell $capacitor child 0 0 parent 0um ${cap_y}um
identify xc0
set x $top_plate_x
track_via via3 $x $channel_y(delayb)
rect metal4 [expr {$x - 0.17}] $channel_y(delayb) [expr {$x + 0.17}] $cap_y
rect metal3 [expr {$delay_cap / 2.0 + 0.5}] [expr {$cap_y - 0.5}] [expr {$outer + 0.8}] [expr {$cap_y + 0.5}]
track_via via2 [expr {$outer + 0.5}] $cap_y

# SUPPLIES
# vpb and vnb strips meet on metal3 buses under row 0.
set bus [expr {-0.9}]
set vnb_y [expr {$bus - 0.7}]
foreach y [list $bus $vnb_y] {
    rect metal3 [expr {-$outline}] [expr {$y - 0.17}] $outline [expr {$y + 0.17}]
}
foreach x0 $pocket_columns {
    rect metal2 [expr {$x0 + 0.59}] [expr {$height + 0.3}] [expr {$x0 + 0.79}] [expr {3 * $height - 0.3}]
    rect metal2 [expr {$x0 + 0.55}] [expr {$vnb_y - 0.2}] [expr {$x0 + 0.83}] [expr {$height + 0.3}]
    track_via via2 [expr {$x0 + 0.69}] $vnb_y
}
foreach x0 $columns {
    rect metal2 [expr {$x0 + 0.09}] [expr {$bus - 0.2}] [expr {$x0 + 0.37}] 1.5
    rect metal2 [expr {$x0 + 0.55}] [expr {$vnb_y - 0.2}] [expr {$x0 + 0.83}] [expr {$height + 0.3}]
    track_via via2 [expr {$x0 + 0.23}] $bus
    track_via via2 [expr {$x0 + 0.69}] $vnb_y
}

# vss and vdd straps in metal2 over the ring, the rails run out to them
foreach side {-1 1} {
    set xs [expr {$side * ($outer + 0.5)}]
    set xd [expr {$side * ($outer + 1.3)}]
    foreach y [list 0 [expr {2 * $height}] [expr {4 * $height}]] {
        rect metal1 [expr {$side * $outer}] [expr {$y - 0.24}] [expr {$side * ($outer + 0.8)}] [expr {$y + 0.24}]
        via via1 $xs $y
    }
    foreach y [list $height [expr {3 * $height}]] {
        rect metal1 [expr {$side * $outer}] [expr {$y - 0.24}] [expr {$side * ($outer + 1.6)}] [expr {$y + 0.24}]
        via via1 $xd $y
    }
    rect metal2 [expr {$xs - 0.15}] -0.3 [expr {$xs + 0.15}] [expr {$side > 0 ? $cap_y + 0.3 : 4 * $height + 0.3}]
    rect metal2 [expr {$xd - 0.15}] [expr {$height - 0.3}] [expr {$xd + 0.15}] [expr {3 * $height + 0.3}]
}

# PORTS
set edge_x [expr {$outline - 0.6}]
set x [lindex $span(0,inp,t0) 0]
pin inp metal3 [expr {$x - 0.2}] [expr {[track_y 0 0] - 0.17}] [expr {$x + 0.2}] [expr {[track_y 0 0] + 0.17}]
set x [lindex $span(0,inn,t3) 1]
pin inn metal3 [expr {$x - 0.2}] [expr {[track_y 0 3] - 0.17}] [expr {$x + 0.2}] [expr {[track_y 0 3] + 0.17}]
foreach net {clock enable q qb} {
    set x [expr {$exits($net) * $outline}]
    set ty $channel_y($net)
    pin $net metal3 [expr {min($x, $x - $exits($net) * 0.6)}] [expr {$ty - 0.17}] [expr {max($x, $x - $exits($net) * 0.6)}] [expr {$ty + 0.17}]
}
pin vpb metal3 [expr {-$outline}] [expr {$bus - 0.17}] [expr {-$edge_x}] [expr {$bus + 0.17}]
pin vnb metal3 [expr {-$outline}] [expr {$vnb_y - 0.17}] [expr {-$edge_x}] [expr {$vnb_y + 0.17}]
pin vss metal2 [expr {$outer + 0.35}] 0 [expr {$outer + 0.65}] 0.6
pin vdd metal2 [expr {$outer + 1.15}] $height [expr {$outer + 1.45}] [expr {$height + 0.6}]

select top cell
gds write comparator.gds
quit -noprompt
