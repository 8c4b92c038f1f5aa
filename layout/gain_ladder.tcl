snap internal
drc off

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc port {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 onto a 0.23 um strip, met1 widened around it
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
    square via1 $x $y 0.13
}

# met1 up to met3
proc stack3 {x y} {
    via1 $x $y
    square metal2 $x $y 0.28
    square via2 $x $y 0.14
    square metal3 $x $y 0.28
}

proc stack4 {x y} {
    stack3 $x $y
    square via3 $x $y 0.16
    square metal4 $x $y 0.3
}

# met1 strap over a straight li line, mcon cuts along it
proc li_strap {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
    if {$x2 - $x1 > $y2 - $y1} {
        for {set x [expr {$x1 + 0.1}]} {$x + 0.27 <= $x2} {set x [expr {$x + 0.36}]} {
            rect mcon $x [expr {$y1 - 0.085}] [expr {$x + 0.17}] [expr {$y1 + 0.085}]
        }
    } else {
        for {set y [expr {$y1 + 0.1}]} {$y + 0.27 <= $y2} {set y [expr {$y + 0.36}]} {
            rect mcon [expr {$x1 - 0.085}] $y [expr {$x1 + 0.085}] [expr {$y + 0.17}]
        }
    }
}

proc draw {cell type parameters} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $parameters]
}

# one row of 35 slots, 5.73 x 0.56 um units, their own substrate ring
draw gain_ladder_row sky130_fd_pr__res_high_po_5p73 {w 5.73 l 0.56 nx 35}
draw gain_ladder_cap sky130_fd_pr__cap_mim_m3_1 {w 24 l 24.1}
# gates contacted on the far side from the other device of the pair, so the strips join straight
draw gain_ladder_nfet sky130_fd_pr__nfet_01v8_lvt {w 2 l 0.15 nf 1 guard 0 topc 0 botc 1}
draw gain_ladder_pfet sky130_fd_pr__pfet_01v8 {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0}

load gain_ladder -silent

set pitch 6.21
set row_pitch 5.95
proc column {c} { return [expr {$c * $::pitch}] }

# string: row 0 carries units 0 to 30, row 1 units 31 to 63 back, row 2 the taps
foreach row {0 1 2} {
    box values 0 0 0 0
    getcell gain_ladder_row child 0 0 parent [expr {17 * $pitch}]um [expr {$row * $row_pitch}]um
}
set units {}
for {set u 0} {$u <= 96} {incr u} {
    if {$u <= 30} {
        lappend units [list 0 [expr {3 + $u}]]
    } elseif {$u <= 63} {
        lappend units [list 1 [expr {64 - $u}]]
    } else {
        lappend units [list 2 [expr {$u - 63}]]
    }
}

# every junction is one bridge of 0.254 squares: 0.52 x 2.045 um in a row, 1.25 x 4.92 um at a turn
set head 1.3275
set entry bottom
set taps {}
for {set u 1} {$u <= 96} {incr u} {
    lassign [lindex $units [expr {$u - 1}]] row_before column_before
    lassign [lindex $units $u] row column
    set exit [expr {$entry eq "bottom" ? "top" : "bottom"}]
    set y0 [expr {$row * $row_pitch}]
    if {$row == $row_before} {
        set x [expr {([column $column_before] + [column $column]) / 2.0}]
        set sign [expr {$exit eq "top" ? 1 : -1}]
        rect metal1 [expr {$x - 0.4}] [expr {$y0 + $sign * 0.305}] [expr {$x + 0.4}] [expr {$y0 + $sign * 2.35}]
        set y [expr {$y0 + $sign * $head}]
        set entry $exit
    } else {
        set x [column $column]
        rect metal1 [expr {$x - 2.46}] [expr {$y0 - 3.75}] [expr {$x + 2.46}] [expr {$y0 - 2.2}]
        set y [expr {$y0 - 2.975}]
        set entry bottom
    }
    if {$u >= 65} {
        lappend taps $x $y
    }
}

# dummies at the row ends, heads shorted so that LVS drops them and tied to the
# row's substrate ring, because a dummy left floating makes the operating point singular
set ring_left -3.43
set ring_right [expr {[column 34] + 3.43}]
foreach {row last_left} {0 2 1 0 2 0} {
    set y0 [expr {$row * $row_pitch}]
    rect metal1 $ring_left [expr {$y0 - 2.35}] [expr {[column $last_left] + 2.845}] [expr {$y0 + 2.35}]
    li_strap $ring_left [expr {$y0 - 2.2}] $ring_left [expr {$y0 + 2.2}]
    rect metal1 [expr {[column 34] - 2.845}] [expr {$y0 - 2.35}] $ring_right [expr {$y0 + 2.35}]
    li_strap $ring_right [expr {$y0 - 2.2}] $ring_right [expr {$y0 + 2.2}]
}

# tree: mux at in-order place p, level 0 on even places, the root at 15
proc place {p} { return [column [expr {2 + $p}]] }
proc level {p} {
    set level 0
    while {$p % 2} { set p [expr {$p / 2}]; incr level }
    return $level
}
set y_nfet 26.6
set y_pfet 37.4
set y_nbus 18.6
set y_track 32.0
set y_pbus 40.4
set bus_pitch 0.6
set x_gain 207.5

for {set p 0} {$p <= 30} {incr p} {
    set x [place $p]
    set level [level $p]
    foreach side {-1 1} {
        set xd [expr {$x + $side * 0.9}]
        box values 0 0 0 0
        getcell gain_ladder_nfet child 0 0 parent ${xd}um ${y_nfet}um
        getcell gain_ladder_pfet child 0 0 parent ${xd}um ${y_pfet}um
        foreach strip {-0.22 0.22} {
            set xs [expr {$xd + $strip}]
            rect metal1 [expr {$xs - 0.115}] [expr {$y_nfet + 1.0}] [expr {$xs + 0.115}] [expr {$y_pfet - 1.0}]
        }

        # low side: nfet on GAIN_B, pfet on GAIN; high side the other way
        set low [expr {$side < 0}]
        set nbus [expr {2 * $level + $low}]
        set pbus [expr {2 * $level + 1 - $low}]
        set yn [expr {$y_nbus + $nbus * $bus_pitch}]
        set yp [expr {$y_pbus + $pbus * $bus_pitch}]
        rect metal1 [expr {$xd - 0.145}] [expr {$yn - 0.25}] [expr {$xd + 0.145}] [expr {$y_nfet - 1.1}]
        via1 $xd $yn
        rect metal1 [expr {$xd - 0.145}] [expr {$y_pfet + 1.1}] [expr {$xd + 0.145}] [expr {$yp + 0.25}]
        via1 $xd $yp
    }

    # inputs on this level's track, the output on the next
    set in [expr {$y_track + $level * $bus_pitch}]
    set out [expr {$y_track + ($level + 1) * $bus_pitch}]
    via1 [expr {$x - 1.12}] $in
    via1 [expr {$x + 1.12}] $in
    via1 [expr {$x - 0.68}] $out
    via1 [expr {$x + 0.68}] $out
    rect metal2 [expr {$x - 0.85}] [expr {$out - 0.15}] [expr {$x + 0.85}] [expr {$out + 0.15}]
    if {$level == 0} {
        rect metal2 [expr {$x - 3.105}] [expr {$in - 0.15}] [expr {$x - 0.95}] [expr {$in + 0.15}]
        rect metal2 [expr {$x + 0.95}] [expr {$in - 0.15}] [expr {$x + 3.105}] [expr {$in + 0.15}]
    } else {
        set half [expr {1 << ($level - 1)}]
        rect metal2 [expr {[place [expr {$p - $half}]] - 0.85}] [expr {$in - 0.15}] [expr {$x - 0.95}] [expr {$in + 0.15}]
        rect metal2 [expr {$x + 0.95}] [expr {$in - 0.15}] [expr {[place [expr {$p + $half}]] + 0.85}] [expr {$in + 0.15}]
    }
}
port TAP metal2 [place 15] [expr {$y_track + 5 * $bus_pitch}]

# taps up on met3 from their junctions to the level-0 track
foreach {x y} $taps {
    stack3 $x $y
    rect metal3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $y_track
    square metal2 $x $y_track 0.28
    square via2 $x $y_track 0.14
    square metal3 $x $y_track 0.3
}

# gate buses, joined at the right
set names {GAIN0 GAIN0_B GAIN1 GAIN1_B GAIN2 GAIN2_B GAIN3 GAIN3_B GAIN4 GAIN4_B}
for {set n 0} {$n < 10} {incr n} {
    set xc [expr {$x_gain + $n * $bus_pitch}]
    set yn [expr {$y_nbus + $n * $bus_pitch}]
    set yp [expr {$y_pbus + $n * $bus_pitch}]
    rect metal2 [expr {[place 0] - 1.5}] [expr {$yn - 0.15}] [expr {$xc + 0.2}] [expr {$yn + 0.15}]
    rect metal2 [expr {[place 0] - 1.5}] [expr {$yp - 0.15}] [expr {$xc + 0.2}] [expr {$yp + 0.15}]
    rect metal1 [expr {$xc - 0.15}] [expr {$yn - 0.25}] [expr {$xc + 0.15}] [expr {$yp + 0.25}]
    square via1 $xc $yn 0.13
    square via1 $xc $yp 0.13
    port [lindex $names $n] metal1 $xc [expr {($yn + $yp) / 2}]
}

# nfet bodies on S: tap ring inside a deep n-well whose ring is on VDD
box 7.5um 24.6um 203.5um 29.2um
sky130::subconn_guard_draw
box 5.0um 16.8um 206.0um 31.2um
sky130::deep_nwell_draw
li_strap 4.97 17.2 4.97 30.8
port VDD metal1 4.97 24.0
rect nwell 4.6 30.8 206.4 39.6

# feedback capacitor below the string, top plates on S
set y_cap -16.5
# the generator brings each bottom plate up to met4 at its right edge, so the top plates are joined above the row
for {set i 0} {$i < 8} {incr i} {
    set x [expr {9.83 + 26.5 * $i}]
    box values 0 0 0 0
    getcell gain_ladder_cap child 0 0 parent ${x}um ${y_cap}um
    rect metal4 [expr {$x - 5.0}] [expr {$y_cap + 11.0}] [expr {$x + 5.0}] [expr {$y_cap + 13.2}]
}
rect metal4 -8.3 [expr {$y_cap + 12.6}] 198.0 [expr {$y_cap + 13.2}]
rect metal3 -3.1 [expr {$y_cap - 12.25}] 208.26 [expr {$y_cap + 12.25}]
rect metal3 208.0 [expr {$y_cap - 12.25}] 217.3 [expr {$y_cap - 11.6}]

# S: first unit, capacitor, tree bodies
stack4 [column 3] [expr {-$head}]
rect metal4 [expr {[column 3] - 0.3}] [expr {$y_cap + 12.6}] [expr {[column 3] + 0.3}] [expr {-$head}]
rect metal4 -8.3 [expr {$y_cap + 12.6}] -7.7 [expr {$y_nfet + 0.3}]
rect metal4 -8.3 [expr {$y_nfet - 0.3}] 7.8 [expr {$y_nfet + 0.3}]
li_strap 7.5 [expr {$y_nfet - 0.6}] 7.5 [expr {$y_nfet + 0.6}]
stack4 7.5 $y_nfet
port S metal4 -8.0 0.0

# OUT: last unit's upper head, down the right side to the bottom plates
set x_out [column 33]
set y_out [expr {2 * $row_pitch + $head}]
stack3 $x_out $y_out
rect metal3 [expr {$x_out - 0.3}] [expr {$y_out - 0.3}] 217.3 [expr {$y_out + 0.3}]
rect metal3 216.7 [expr {$y_cap - 12.25}] 217.3 [expr {$y_out + 0.3}]
port OUT metal3 217.0 0.0

# substrate ring on VSS
box -10.5um -31.0um 220.0um 48.0um
sky130::subconn_guard_draw
li_strap -10.1 -31.0 219.6 -31.0
port VSS metal1 100.0 -31.0

select top cell
gds write gain_ladder.gds
quit -noprompt
