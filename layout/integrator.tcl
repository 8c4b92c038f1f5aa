snap internal
set cell integrator

source [file join [file dirname [info script]] row.tcl]

# tracks, top down; supplies are wide
set y -1.2
foreach {net width} {
    ENABLE 0.28 ENABLE_B 0.28 PARK 0.28 PARK_B 0.28 hold_close 0.28 hold_close_b 0.28 close_nand 0.28
    close_nor 0.28 BIAS_INT_P 0.28 VDD 1.2 tail 0.28 first_mirror 0.28 first 0.28 miller 0.28 VOUT 0.6
    FB 0.28 zero 0.6 P 0.28 vp 0.28 VMID 0.28 ra_switch 0.28 rvp_foot 0.28 VSS 1.2
} {
    set y [expr {$y - $width / 2.0}]
    set tracks($net) [list $y $width]
    set y [expr {$y - $width / 2.0 - 0.3}]
}

load $cell
set p sky130_fd_pr__pfet_01v8
set n sky130_fd_pr__nfet_01v8

# pmos row on VDD: bias diode and tail interleaved, output source, clamp and hold logic
set x 1.0
set x [tap tap_p_0 n $x]
for {set index 0} {$index < 10} {incr index} {
    set x [device bias_$index $p 2 0.5 $x]
    set x [device tail_$index $p 2 0.5 $x]
    if {$index % 5 == 4} {set x [tap tap_p_bias_$index n $x]}
}
for {set index 0} {$index < 25} {incr index} {
    set x [device source_$index $p 2 0.5 $x]
    if {$index % 5 == 4} {set x [tap tap_p_source_$index n $x]}
}
set x [device off_bias $p 0.42 0.5 $x]
set x [device hold_p $p 1 0.15 $x]
set x [device nand_p1 $p 0.84 0.5 $x]
set x [device nand_p2 $p 0.84 0.5 $x]
set x [device nor_p1 $p 0.84 0.5 $x]
set x [device nor_p2 $p 0.84 0.5 $x]
set x [tap tap_p_1 n $x]
set pmos_end $x
rect nwell 0 -0.6 [expr {$pmos_end + 0.2}] 3.6

# n-tap over the whole height of the pair, for latch-up
proc tall_tap {instance x} {
    tap $instance n $x
    rect nsd [expr {$x - 0.205}] 0 [expr {$x + 0.205}] 20
    rect nsc [expr {$x - 0.085}] 0.12 [expr {$x + 0.085}] 19.88
    rect li [expr {$x - 0.085}] 0.04 [expr {$x + 0.085}] 19.96
    return [expr {$x + 1.0}]
}

# input pair in its own n-well on tail, six fingers a side in common centroid, a dummy at each end
set x [expr {$pmos_end + 2.0}]
set pair_start $x
set x [tall_tap tap_pair_0 [expr {$x + 0.6}]]
set pair {dummy minus plus plus minus minus plus plus minus minus plus plus minus dummy}
set index 0
foreach role $pair {
    set x [device pair_$index $p 20 0.35 $x]
    incr index
    if {$index % 4 == 3} {set x [tall_tap tap_pair_$index $x]}
}
set x [tall_tap tap_pair_end $x]
rect nwell $pair_start -0.6 [expr {$x + 0.2}] 21.6

# nmos row on VSS: mirror, output sinks, switches, clamps and hold logic
set x [expr {$x + 2.5}]
set x [tap tap_n_0 p $x]
set x [device load_mirror $n 6 4 $x]
set x [device load $n 6 4 $x]
set x [tap tap_n_1 p $x]
for {set index 0} {$index < 5} {incr index} {
    set x [device output_$index $n 6 4 $x]
}
set x [tap tap_n_2 p $x]
for {set index 0} {$index < 10} {incr index} {
    set x [device rvp_switch_$index $n 10 0.5 $x]
}
set x [tap tap_n_4 p $x]
for {set index 0} {$index < 10} {incr index} {
    set x [device ra_switch_$index $n 10 0.5 $x]
}
set x [tap tap_n_5 p $x]
set x [device hold_n $n 1 0.15 $x]
set x [device off_first $n 0.42 0.5 $x]
set x [device off_output $n 0.42 0.5 $x]
set x [device nand_n1 $n 0.42 0.5 $x]
set x [device nand_n2 $n 0.42 0.5 $x]
set x [device nor_n1 $n 0.42 0.5 $x]
set x [device nor_n2 $n 0.42 0.5 $x]
set x [tap tap_n_3 p $x]

foreach name [array names devices tap_p_*] {terminal $name s VDD}
foreach name [array names devices tap_pair_*] {terminal $name s tail}
foreach name [array names devices tap_n_*] {terminal $name s VSS}
for {set index 0} {$index < 10} {incr index} {
    wire bias_$index VDD BIAS_INT_P BIAS_INT_P
    wire tail_$index VDD BIAS_INT_P tail
}
for {set index 0} {$index < 25} {incr index} {
    wire source_$index VDD BIAS_INT_P VOUT
}
wire off_bias VDD ENABLE BIAS_INT_P
wire hold_p P hold_close_b FB
wire nand_p1 VDD PARK hold_close_b
wire nand_p2 VDD ENABLE hold_close_b
wire nor_p1 VDD PARK_B close_nor
wire nor_p2 close_nor ENABLE_B hold_close
set index 0
foreach role $pair {
    switch $role {
        dummy {wire pair_$index tail tail tail}
        minus {wire pair_$index tail P first_mirror}
        plus {wire pair_$index tail vp first}
    }
    incr index
}
wire load_mirror VSS first_mirror first_mirror
wire load VSS first_mirror first
for {set index 0} {$index < 5} {incr index} {
    wire output_$index VSS first VOUT
}
for {set index 0} {$index < 10} {incr index} {
    wire rvp_switch_$index VSS ENABLE rvp_foot
    wire ra_switch_$index P ENABLE ra_switch
}
wire hold_n P hold_close FB
wire off_first VSS ENABLE_B first
wire off_output VSS ENABLE_B VOUT
wire nand_n1 close_nand PARK hold_close_b
wire nand_n2 VSS ENABLE close_nand
wire nor_n1 VSS PARK_B hold_close
wire nor_n2 VSS ENABLE_B hold_close

# resistor units, 0.35 um wide at a 0.83 um pitch in the generator's row and ring
set unit_pitch 0.83
set unit_length 32.1
set half_length [expr {$unit_length / 2.0}]
set head_inner [expr {$half_length - 0.055}]
set head_outer [expr {$half_length + 2.05}]
set resistor_y [expr {$half_length + 3.1}]
proc unit_x {row index} {
    global rows unit_pitch
    lassign $rows($row) centre count
    expr {$centre + ($index - ($count - 1) / 2.0) * $unit_pitch}
}
proc resistor_row {row count x} {
    global rows cell resistor_y unit_pitch unit_length half_length
    set name integrator_$row
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list w 0.35 l $unit_length nx $count]]
    load $cell
    set half [expr {($count - 1) / 2.0 * $unit_pitch + 0.825}]
    set centre [expr {$x + $half}]
    box values [u $centre] [u $resistor_y] [u $centre] [u $resistor_y]
    getcell $name child 0 0
    set rows($row) [list $centre $count]
    # ring to VSS along its left side
    set ring [expr {$centre - $half + 0.085}]
    for {set y [expr {$resistor_y - $half_length - 0.8}]} {$y < $resistor_y + $half_length + 0.8} {set y [expr {$y + 0.6}]} {
        rect mcon [expr {$ring - 0.085}] $y [expr {$ring + 0.085}] [expr {$y + 0.17}]
    }
    rect m1 [expr {$ring - 0.115}] [track_y VSS] [expr {$ring + 0.115}] [expr {$resistor_y + $half_length + 1.0}]
    via1 $ring [track_y VSS]
    use VSS $ring
    return [expr {$centre + $half + 1.0}]
}
proc head_y {end} {
    global resistor_y head_inner head_outer
    if {$end eq "top"} {
        return [list [expr {$resistor_y + $head_inner}] [expr {$resistor_y + $head_outer}]]
    }
    return [list [expr {$resistor_y - $head_outer}] [expr {$resistor_y - $head_inner}]]
}
# adjacent heads joined on metal1
proc join_heads {row first second end} {
    lassign [head_y $end] y1 y2
    set x1 [unit_x $row [expr {min($first, $second)}]]
    set x2 [unit_x $row [expr {max($first, $second)}]]
    rect m1 [expr {$x1 - 0.125}] $y1 [expr {$x2 + 0.125}] $y2
}
# bottom heads further apart joined on metal2 at the chain's own level
proc jump_heads {row first second level} {
    global resistor_y half_length
    set y [expr {$resistor_y - $half_length - ($level ? 1.65 : 0.35)}]
    set x1 [unit_x $row $first]
    set x2 [unit_x $row $second]
    via1 $x1 $y
    via1 $x2 $y
    rect m2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.13}]
}
# bottom head down to its net's track
proc drop_bottom {row index net} {
    set x [unit_x $row $index]
    lassign [head_y bottom] y1 y2
    rect m1 [expr {$x - 0.125}] [track_y $net] [expr {$x + 0.125}] $y2
    via1 $x [track_y $net]
    use $net $x
}
# top head down on metal2 over its own unit, then on metal1 below the row
proc drop_top {row index net} {
    global resistor_y half_length
    set x [unit_x $row $index]
    lassign [head_y top] y1 y2
    set low [expr {$resistor_y - $half_length - 2.55}]
    via1 $x [expr {($y1 + $y2) / 2}]
    rect m2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] [expr {($y1 + $y2) / 2}]
    via1 $x $low
    rect m1 [expr {$x - 0.125}] [track_y $net] [expr {$x + 0.125}] $low
    via1 $x [track_y $net]
    use $net $x
}
# a dummy's heads shorted on metal2 and taken to VSS
proc dummy {row index} {
    global resistor_y
    set x [unit_x $row $index]
    lassign [head_y top] t1 t2
    lassign [head_y bottom] b1 b2
    via1 $x [expr {($t1 + $t2) / 2}]
    via1 $x [expr {($b1 + $b2) / 2}]
    rect m2 [expr {$x - 0.13}] [expr {($b1 + $b2) / 2}] [expr {$x + 0.13}] [expr {($t1 + $t2) / 2}]
    drop_bottom $row $index VSS
}

# vp divider: four units over five, in chain order, a dummy at each end
set x [expr {$x + 1.5}]
set x [resistor_row divider 11 $x]
dummy divider 0
dummy divider 10
drop_bottom divider 1 VMID
for {set unit 1} {$unit < 9} {incr unit} {
    join_heads divider $unit [expr {$unit + 1}] [expr {$unit % 2 ? "top" : "bottom"}]
}
drop_bottom divider 4 vp
drop_top divider 9 rvp_foot

# r3 and ra interleaved aabbbbaa, so their centroids meet, a dummy at each end
set x [resistor_row feedback 34 $x]
dummy feedback 0
dummy feedback 33
set chain(a) {}
set chain(b) {}
for {set position 1} {$position <= 32} {incr position} {
    set phase [expr {($position - 1) % 8}]
    lappend chain([expr {$phase in {0 1 6 7} ? "a" : "b"}]) $position
}
foreach {name level} {a 0 b 1} {
    set units $chain($name)
    for {set k 0} {$k < 15} {incr k} {
        set first [lindex $units $k]
        set second [lindex $units [expr {$k + 1}]]
        if {$k % 2 == 0} {
            join_heads feedback $first $second top
        } elseif {$second == $first + 1} {
            join_heads feedback $first $second bottom
        } else {
            jump_heads feedback $first $second $level
        }
    }
}
drop_bottom feedback [lindex $chain(a) 0] FB
drop_bottom feedback [lindex $chain(a) end] P
drop_bottom feedback [lindex $chain(b) 0] VMID
drop_bottom feedback [lindex $chain(b) end] ra_switch

# single resistors standing on the row, the top head brought down on metal2 beside the bottom one
proc single {name type w l x bottom top offset} {
    global cell resistor_y
    load integrator_$name
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] [list w $w l $l]]
    box values -100000 -100000 100000 100000
    select area metal1
    lassign [select bbox] hx1 hy1 hx2 hy2
    select area locali
    lassign [select bbox] rx1 ry1 rx2 ry2
    select clear
    load $cell
    set centre [expr {$x - $rx1 / 200.0}]
    set y [expr {-$ry1 / 200.0 + 0.3}]
    box values [u $centre] [u $y] [u $centre] [u $y]
    getcell integrator_$name child 0 0
    set outer [expr {$hy2 / 200.0}]
    set inner [expr {$outer - 2.1}]
    set bottom_y [expr {$y - $outer}]
    set top_y [expr {$y + ($inner + $outer) / 2}]
    set low [expr {$bottom_y - 0.5}]
    set left [expr {$centre - $offset}]
    set right [expr {$centre + $offset}]
    rect m1 [expr {$left - 0.125}] [track_y $bottom] [expr {$left + 0.125}] [expr {$bottom_y + 1.0}]
    via1 $left [track_y $bottom]
    use $bottom $left
    via1 $right $top_y
    rect m2 [expr {$right - 0.13}] $low [expr {$right + 0.13}] $top_y
    via1 $right $low
    rect m1 [expr {$right - 0.125}] [track_y $top] [expr {$right + 0.125}] $low
    via1 $right [track_y $top]
    use $top $right
    set ring [expr {$centre + $rx1 / 200.0 + 0.085}]
    for {set yy [expr {$y - $outer + 0.5}]} {$yy < $y + $outer - 0.5} {set yy [expr {$yy + 0.6}]} {
        rect mcon [expr {$ring - 0.085}] $yy [expr {$ring + 0.085}] [expr {$yy + 0.17}]
    }
    rect m1 [expr {$ring - 0.115}] [track_y VSS] [expr {$ring + 0.115}] [expr {$y + $outer - 0.3}]
    via1 $ring [track_y VSS]
    use VSS $ring
    return [expr {$centre + $rx2 / 200.0 + 1.0}]
}
set x [single zero_resistor res_high_po_5p73 5.73 13.35 $x FB zero 2.0]
set x [single miller_resistor res_high_po_1p41 1.41 20 $x first miller 0.35]
set row_end $x

# capacitors over the rows: c2 in eight columns of nine, cc and cvp in a column each
# each column joins its top plates at the centre and its bottom-plate straps at the right on metal4
# c2's bottom plates (zero) meet on a metal3 bus, its top plates (p) on a metal4 bus below it
# capm stays 1.34 um from the next unit's metal3 plate
set pitch_x 32.0
set pitch_y 30.6
set zero_bus 2.5
set p_bus 1.0
set first_row 19.0
set column_x0 16.0
proc column {index size count top bottom} {
    global cell pitch_x pitch_y first_row column_x0
    set unit [device_cell sky130_fd_pr__cap_mim_m3_1 $size $size]
    load $cell
    set cx [expr {$column_x0 + $index * $pitch_x}]
    set half [expr {$size / 2.0}]
    set plate [expr {$cx - 0.73}]
    set strap [expr {$cx + $half + 0.71}]
    for {set row 0} {$row < $count} {incr row} {
        set cy [expr {$first_row + $row * $pitch_y}]
        box values [u $cx] [u $cy] [u $cx] [u $cy]
        getcell $unit child 0 0
        if {$row < $count - 1} {
            rect m4 [expr {$plate - 5.0}] [expr {$cy + $half - 1.0}] [expr {$plate + 5.0}] [expr {$cy + $pitch_y - $half + 1.0}]
            rect m4 [expr {$strap - 0.2}] [expr {$cy + $half - 1.0}] [expr {$strap + 0.2}] [expr {$cy + $pitch_y - $half + 1.0}]
        }
    }
    set bottom_edge [expr {$first_row - $half + 1.0}]
    return [list $plate $strap $bottom_edge]
}

set plates {}
set straps {}
for {set index 0} {$index < 8} {incr index} {
    lassign [column $index 28.8 9 P zero] plate strap edge
    rect m4 [expr {$plate - 1.0}] [expr {$p_bus - 0.3}] [expr {$plate + 1.0}] $edge
    rect m4 [expr {$strap - 0.2}] $zero_bus [expr {$strap + 0.2}] $edge
    via3 $strap $zero_bus
    lappend plates $plate
    lappend straps $strap
}
rect m4 [expr {[lindex $plates 0] - 1.0}] [expr {$p_bus - 0.3}] [expr {[lindex $plates end] + 1.0}] [expr {$p_bus + 0.3}]
rect m3 [expr {[lindex $straps 0] - 0.25}] [expr {$zero_bus - 0.25}] [expr {[lindex $straps end] + 0.25}] [expr {$zero_bus + 0.25}]

# bus drops to the tracks on metal3
proc drop {net x y} {
    rect m3 [expr {$x - 0.2}] [track_y $net] [expr {$x + 0.2}] $y
    via2 $x [track_y $net]
    use $net $x
}
foreach index {2 5} {
    set x [expr {[lindex $plates $index] + 3.0}]
    via3 $x $p_bus
    drop P $x $p_bus
    drop zero [expr {[lindex $plates $index] + 8.0}] $zero_bus
}

# cc: top plates on miller, bottom on VOUT; cvp: top plates on vp, bottom on VSS
foreach {index size count top bottom} {8 28.4 5 miller VOUT 9 28.5 6 vp VSS} {
    lassign [column $index $size $count $top $bottom] plate strap edge
    rect m4 [expr {$plate - 1.0}] [expr {$p_bus - 0.3}] [expr {$plate + 1.0}] $edge
    via3 $plate $p_bus
    drop $top $plate $p_bus
    rect m4 [expr {$strap - 0.2}] $zero_bus [expr {$strap + 0.2}] $edge
    via3 $strap $zero_bus
    drop $bottom $strap $zero_bus
}

draw_tracks
foreach net {VDD VSS VMID P VOUT FB PARK PARK_B BIAS_INT_P ENABLE ENABLE_B} {
    port_label $net
}

select top cell
gds write $cell.gds
quit -noprompt
