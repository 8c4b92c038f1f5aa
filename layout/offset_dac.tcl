snap internal
set cell offset_dac

source [file join [file dirname [info script]] row.tcl]

# tracks, top down; the array's nets lowest, next to the array
set y -1.2
foreach {net width} {
    ENABLE 0.28 ENABLE_B 0.28 OFFS0 0.28 OFFS1 0.28 OFFS2 0.28 OFFS3 0.28 OFFS4 0.28
    OFFS0_B 0.28 OFFS1_B 0.28 OFFS2_B 0.28 OFFS3_B 0.28 OFFS4_B 0.28 BIAS_DAC_N 0.28
    P 0.28 output 0.28 VMID 0.28 VSS 1.2 VDD 1.2 reference 0.28 zero_mirror 0.28
    bit0 0.28 bit1 0.28 bit2 0.28 bit3 0.28 bit4 0.28
} {
    set y [expr {$y - $width / 2.0}]
    set tracks($net) [list $y $width]
    set y [expr {$y - $width / 2.0 - 0.3}]
}
set tracks_end $y

load $cell

# nmos row: the zero mirror, the switches' nfets, clamps
set n sky130_fd_pr__nfet_01v8
set x 1.0
set x [tap tap_n_left p $x]
set x [device zero_mirror $n 1 4 $x]
set x [device zero_sink $n 1 4 $x]
set x [tap tap_n_zero p $x]
for {set bit 0} {$bit < 5} {incr bit} {
    set x [device to_p_n_$bit $n 0.42 0.5 $x]
    set x [device dump_n_$bit $n 0.42 0.5 $x]
}
set x [device output_n $n 0.42 0.5 $x]
set x [device off_line $n 0.42 0.5 $x]
set x [device off_zero $n 0.42 0.5 $x]
set x [tap tap_n_right p $x]

# pmos row: reference diodes, the switches' pfets, clamp
set p sky130_fd_pr__pfet_01v8
set pmos_start [expr {$x + 1.5}]
set x [tap tap_p_left n [expr {$pmos_start + 0.6}]]
for {set index 0} {$index < 5} {incr index} {
    set x [device reference_$index $p 1 4 $x]
}
set x [tap tap_p_reference n $x]
for {set bit 0} {$bit < 5} {incr bit} {
    set x [device to_p_p_$bit $p 1 0.5 $x]
    set x [device dump_p_$bit $p 1 0.5 $x]
}
set x [device output_p $p 1 0.5 $x]
set x [device off_reference $p 0.42 0.5 $x]
set x [tap tap_p_right n $x]
rect nwell $pmos_start -0.6 [expr {$x + 0.2}] 3.4

foreach name {tap_n_left tap_n_zero tap_n_right} {terminal $name s VSS}
foreach name {tap_p_left tap_p_reference tap_p_right} {terminal $name s VDD}
wire zero_mirror VSS zero_mirror zero_mirror
wire zero_sink VSS zero_mirror P
wire off_line VSS ENABLE_B BIAS_DAC_N
wire off_zero VSS ENABLE_B zero_mirror
for {set index 0} {$index < 5} {incr index} {
    wire reference_$index VDD reference reference
}
wire off_reference VDD ENABLE reference
wire output_n output ENABLE P
wire output_p output ENABLE_B P
for {set bit 0} {$bit < 5} {incr bit} {
    wire to_p_n_$bit bit$bit OFFS$bit output
    wire dump_n_$bit bit$bit OFFS${bit}_B VMID
    wire to_p_p_$bit bit$bit OFFS${bit}_B output
    wire dump_p_$bit bit$bit OFFS$bit VMID
}

# unit array below the tracks: one pdiff column a unit, poly stripes across all columns, VDD at
# the bottom, each column's drain up to its bit's bus; a well tap row between the unit's two
# gates, so no diffusion is 15 um from a tap
set pitch 1.5
set end 0.6
set width 1.15
set unit_gate 19.0
set buses {bit0 bit1 bit2 bit3 bit4 zero_mirror}
set bus_pitch 0.7
set tier [expr {2 * $end + $unit_gate}]
set height [expr {2 * $tier + 1.6}]
set x0 4.0
set y0 [expr {$tracks_end - 2.0 - ($height + 2.0 + 6 * $bus_pitch)}]
set y_low_top [expr {$y0 + $tier}]
set y_high [expr {$y_low_top + 1.6}]
proc column_x {i} { return [expr {$::x0 + $i * $::pitch}] }
proc gate_y {g} {
    return [expr {($g == 0 ? $::y0 : $::y_high) + $::end}]
}

# common centroid: bit 0 in the middle, the other groups in pairs mirrored about it, each group
# spread over the half by its ideal places; a dummy at each end
set pairs {bit1 1 bit2 2 bit3 4 bit4 8 zero_mirror 8}
set places {}
foreach {net count} $pairs {
    for {set k 0} {$k < $count} {incr k} {
        lappend places [list [expr {($k + 0.5) / $count}] $net]
    }
}
set half {}
foreach place [lsort -real -index 0 $places] {lappend half [lindex $place 1]}
set order [concat dummy $half bit0 [lreverse $half] dummy]
set columns [llength $order]
set x_last [column_x [expr {$columns - 1}]]

rect nwell [expr {$x0 - 3.4}] [expr {$y0 - 1.7}] [expr {$x_last + 3.4}] [expr {$y0 + $height + 1.7}]

# poly stripes with a spine at each side
for {set g 0} {$g < 2} {incr g} {
    rect poly [expr {$x0 - 1.5}] [gate_y $g] [expr {$x_last + 1.5}] [expr {[gate_y $g] + $unit_gate}]
}
set spines [list [expr {$x0 - 1.15}] [expr {$x_last + 1.15}]]
foreach xs $spines {
    rect poly [expr {$xs - 0.35}] [gate_y 0] [expr {$xs + 0.35}] [expr {[gate_y 1] + $unit_gate}]
    rect li [expr {$xs - 0.1}] [gate_y 0] [expr {$xs + 0.1}] [expr {[gate_y 1] + $unit_gate}]
    for {set g 0} {$g < 2} {incr g} {
        set yc [expr {[gate_y $g] + $unit_gate / 2.0}]
        rect pc [expr {$xs - 0.085}] [expr {$yc - 0.085}] [expr {$xs + 0.085}] [expr {$yc + 0.085}]
    }
}

proc contact {x y} {
    rect pdc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}
proc mcon_pad {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# columns: contacts 0.3 um from each diffusion end, between gates only on the dummies
set y_bottom [expr {$y0 + 0.3}]
set y_top [expr {$y0 + $height - 0.3}]
set y_bus0 [expr {$y0 + $height + 2.0}]
for {set i 0} {$i < $columns} {incr i} {
    set x [column_x $i]
    set net [lindex $order $i]
    foreach {low high first} [list $y0 $y_low_top 0 $y_high [expr {$y0 + $height}] 1] {
        rect pdiff [expr {$x - $width / 2.0}] $low [expr {$x + $width / 2.0}] $high
        contact $x [expr {$low + 0.3}]
        contact $x [expr {$high - 0.3}]
        if {$net ne "dummy"} {
            mcon_pad $x [expr {$low + 0.3}]
            mcon_pad $x [expr {$high - 0.3}]
            continue
        }
        # dummy: every diffusion on the gate net, so LVS drops its devices
        rect li [expr {$x - 0.1}] [expr {$low + 0.135}] [expr {$x + 0.1}] [expr {$high - 0.135}]
        set yc [expr {[gate_y $first] + $unit_gate / 2.0}]
        set xs [lindex $spines [expr {$i == 0 ? 0 : 1}]]
        rect li [expr {min($x, $xs) - 0.1}] [expr {$yc - 0.1}] [expr {max($x, $xs) + 0.1}] [expr {$yc + 0.1}]
    }
    if {$net eq "dummy"} {continue}
    rect m1 [expr {$x - 0.115}] [expr {$y_low_top - 0.3}] [expr {$x + 0.115}] [expr {$y_high + 0.3}]
    set y_bus [expr {$y_bus0 + [lsearch $buses $net] * $bus_pitch}]
    rect m1 [expr {$x - 0.115}] $y_top [expr {$x + 0.115}] $y_bus
    via1 $x $y_bus
    lappend bus_span($net) $x
}

# n-well taps: a ring, and a row between the tiers inside the spines, joined to the ring in met1
# over the left spine; met1 along the bottom where it joins the sources' strip
# contacts held 0.3 um back from each end, so the cuts of two lines meeting at a corner stay
# 0.17 um apart whatever their lengths
proc tap_line {x1 y1 x2 y2} {
    set along_x [expr {$x2 - $x1 > $y2 - $y1}]
    set dx [expr {$along_x ? 0.3 : 0}]
    set dy [expr {$along_x ? 0 : 0.3}]
    rect nsd [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect nsc [expr {$x1 - 0.085 + $dx}] [expr {$y1 - 0.085 + $dy}] [expr {$x2 + 0.085 - $dx}] [expr {$y2 + 0.085 - $dy}]
    rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}
set ring_left [expr {$x0 - 2.3}]
set ring_right [expr {$x_last + 2.3}]
set ring_bottom [expr {$y0 - 0.8}]
set ring_top [expr {$y0 + $height + 0.8}]
tap_line $ring_left $ring_bottom $ring_right $ring_bottom
tap_line $ring_left $ring_top $ring_right $ring_top
tap_line $ring_left $ring_bottom $ring_left $ring_top
tap_line $ring_right $ring_bottom $ring_right $ring_top
set y_middle [expr {$y_low_top + 0.8}]
tap_line [expr {$x0 - 0.3}] $y_middle [expr {$x_last + 0.3}] $y_middle
foreach {x_in x_out} [list $x0 $ring_left $x_last $ring_right] {
    mcon_pad $x_in $y_middle
    mcon_pad $x_out $y_middle
    rect m1 [expr {min($x_in, $x_out) - 0.115}] [expr {$y_middle - 0.145}] [expr {max($x_in, $x_out) + 0.115}] [expr {$y_middle + 0.145}]
}
rect mcon [expr {$ring_left + 0.2}] [expr {$ring_bottom - 0.085}] [expr {$ring_right - 0.2}] [expr {$ring_bottom + 0.085}]
set x_vdd [expr {$x_last + 3.5 + 7 * 1.0}]
rect m1 [expr {$ring_left - 0.2}] [expr {$ring_bottom - 0.2}] [expr {$x_vdd + 0.3}] [expr {$y_bottom + 0.145}]

# buses to the right, each up on metal3 to its track; VDD from the bottom strip
set index 0
foreach net $buses {
    set y_bus [expr {$y_bus0 + $index * $bus_pitch}]
    set x_riser [expr {$x_last + 3.5 + $index * 1.0}]
    set low [tcl::mathfunc::min {*}$bus_span($net)]
    rect m2 [expr {$low - 0.3}] [expr {$y_bus - 0.15}] [expr {$x_riser + 0.3}] [expr {$y_bus + 0.15}]
    via2 $x_riser $y_bus
    rect m3 [expr {$x_riser - 0.2}] $y_bus [expr {$x_riser + 0.2}] [track_y $net]
    via2 $x_riser [track_y $net]
    use $net $x_riser
    incr index
}
via1 $x_vdd [expr {$y_bottom - 0.3}]
via2 $x_vdd [expr {$y_bottom - 0.3}]
rect m3 [expr {$x_vdd - 0.2}] [expr {$y_bottom - 0.3}] [expr {$x_vdd + 0.2}] [track_y VDD]
via2 $x_vdd [track_y VDD]
use VDD $x_vdd

# gate net from the left spine
set x_gate [expr {$x0 - 1.15}]
set y_gate [expr {[gate_y 1] + $unit_gate / 2.0}]
mcon_pad $x_gate $y_gate
via1 $x_gate $y_gate
via2 $x_gate $y_gate
rect m3 [expr {$x_gate - 0.2}] $y_gate [expr {$x_gate + 0.2}] [track_y reference]
via2 $x_gate [track_y reference]
use reference $x_gate

# line array below the units: 25 nmos columns with the feed in the middle and a dummy at each end
# under one poly stripe, in a substrate tap ring; sources up, drains down to their buses
set line_gate 4.0
set xn0 [expr {$x0 + 2.0}]
set line_order [concat dummy [lrepeat 12 line] feed [lrepeat 13 line] dummy]
set xn_last [expr {$xn0 + ([llength $line_order] - 1) * $pitch}]
set yn_top [expr {$y0 - 3.7}]
set yn0 [expr {$yn_top - 2 * $end - $line_gate}]
set yn_gate [expr {$yn0 + $end}]
set ring_left [expr {$xn0 - 2.3}]
set ring_right [expr {$xn_last + 2.3}]
set ring_bottom [expr {$yn0 - 0.8}]
set ring_top [expr {$yn_top + 0.8}]
set yn_drain [expr {$ring_bottom - 1.0}]
set yn_reference [expr {$yn_drain - $bus_pitch}]
rect poly [expr {$xn0 - 1.5}] $yn_gate [expr {$xn_last + 1.5}] [expr {$yn_gate + $line_gate}]
set yc [expr {$yn_gate + $line_gate / 2.0}]
foreach xs [list [expr {$xn0 - 1.15}] [expr {$xn_last + 1.15}]] {
    rect pc [expr {$xs - 0.085}] [expr {$yc - 0.085}] [expr {$xs + 0.085}] [expr {$yc + 0.085}]
    rect li [expr {$xs - 0.1}] [expr {$yc - 0.165}] [expr {$xs + 0.1}] [expr {$yc + 0.165}]
}
proc ncontact {x y} {
    rect ndc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}
set index 0
foreach role $line_order {
    set x [expr {$xn0 + $index * $pitch}]
    rect ndiff [expr {$x - 0.5}] $yn0 [expr {$x + 0.5}] $yn_top
    ncontact $x [expr {$yn0 + 0.3}]
    ncontact $x [expr {$yn_top - 0.3}]
    incr index
    if {$role eq "dummy"} {
        # drain, gate and source on BIAS_DAC_N, so LVS drops it
        rect li [expr {$x - 0.1}] [expr {$yn0 + 0.135}] [expr {$x + 0.1}] [expr {$yn_top - 0.135}]
        set xs [expr {$index == 1 ? $xn0 - 1.15 : $xn_last + 1.15}]
        rect li [expr {min($x, $xs) - 0.1}] [expr {$yc - 0.1}] [expr {max($x, $xs) + 0.1}] [expr {$yc + 0.1}]
        continue
    }
    mcon_pad $x [expr {$yn0 + 0.3}]
    mcon_pad $x [expr {$yn_top - 0.3}]
    set y_drain [expr {$role eq "feed" ? $yn_reference : $yn_drain}]
    rect m1 [expr {$x - 0.115}] $y_drain [expr {$x + 0.115}] [expr {$yn0 + 0.3}]
    via1 $x $y_drain
    if {$role eq "feed"} {set x_feed $x}
}

# substrate tap ring, met1 along the top joined to the sources' strip
proc ptap_line {x1 y1 x2 y2} {
    set along_x [expr {$x2 - $x1 > $y2 - $y1}]
    set dx [expr {$along_x ? 0.3 : 0}]
    set dy [expr {$along_x ? 0 : 0.3}]
    rect psd [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect psc [expr {$x1 - 0.085 + $dx}] [expr {$y1 - 0.085 + $dy}] [expr {$x2 + 0.085 - $dx}] [expr {$y2 + 0.085 - $dy}]
    rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}
ptap_line $ring_left $ring_bottom $ring_right $ring_bottom
ptap_line $ring_left $ring_top $ring_right $ring_top
ptap_line $ring_left $ring_bottom $ring_left $ring_top
ptap_line $ring_right $ring_bottom $ring_right $ring_top
rect mcon [expr {$ring_left + 0.2}] [expr {$ring_top - 0.085}] [expr {$ring_right - 0.2}] [expr {$ring_top + 0.085}]
set x_vss [expr {$x_vdd + 3.0}]
rect m1 [expr {$ring_left - 0.2}] [expr {$yn_top - 0.445}] [expr {$x_vss + 0.3}] [expr {$ring_top + 0.2}]

# gate to the drains' bus from the left end
set xs [expr {$xn0 - 1.15}]
mcon_pad $xs $yc
rect m1 [expr {$xs - 0.115}] $yn_drain [expr {$xs + 0.115}] $yc
via1 $xs $yn_drain

# up on metal3 beside the units to the tracks: drains, feed, sources
foreach {net x y left} [list BIAS_DAC_N [expr {$x_vdd + 1.0}] $yn_drain $xs \
        reference [expr {$x_vdd + 2.0}] $yn_reference $x_feed VSS $x_vss $ring_top {}] {
    if {$net eq "VSS"} {
        via1 $x $y
    } else {
        rect m2 [expr {$left - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    }
    via2 $x $y
    rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [track_y $net]
    via2 $x [track_y $net]
    use $net $x
}

draw_tracks
foreach net {VDD VSS VMID P BIAS_DAC_N ENABLE ENABLE_B OFFS0 OFFS1 OFFS2 OFFS3 OFFS4 OFFS0_B OFFS1_B OFFS2_B OFFS3_B OFFS4_B} {
    port_label $net
}

select top cell
gds write $cell.gds
quit -noprompt
