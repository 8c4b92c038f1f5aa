snap internal
set cell multiplier

source [file join [file dirname [info script]] row.tcl]

# the row folded into bands stacked top down, each band's devices over its own tracks; a net in
# several bands joins its tracks with a metal3 column, M and MB at the right edge, the rest at the left
set band 0
set base 0.0
set rows_left 12.0
# nets with no overlap may share a track, in one entry
proc band_tracks {number entries} {
    global tracks base band shared
    set band $number
    set y [expr {$base - 0.6}]
    foreach {nets width} $entries {
        set y [expr {$y - $width / 2.0}]
        foreach net $nets {set tracks($number,$net) [list $y $width]}
        if {[llength $nets] > 1} {lappend shared [list $number $nets]}
        # 0.2 um apart; the supplies, not the spacing, keep the clocks off the signals
        set y [expr {$y - $width / 2.0 - 0.2}]
    }
    return $y
}

# row.tcl's procedures again, each band with its own base and tracks
proc track_y {net} {
    global tracks band
    return [lindex $tracks($band,$net) 0]
}

proc use {net x} {
    global spans band
    set key $band,$net
    if {![info exists spans($key)]} {set spans($key) [list $x $x]}
    lassign $spans($key) low high
    set spans($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

proc device {instance type w l x} {
    global geometry devices cell base band placed
    set name [device_cell $type $w $l]
    load $cell
    lassign $geometry($name) dx1 dy1 dx2 dy2 px1 py1 px2 py2
    set tx [expr {[u $x] - $dx1 - 29}]
    set ty [expr {[u $base] - $dy1}]
    box values $tx $ty $tx $ty
    getcell $name child 0 0
    set drain [expr {$x + ($dx2 - $dx1 - 58) / 200.0}]
    set riser [expr {$drain + 0.5}]
    set devices($instance) [list $x $drain $riser \
        [expr {($px1 + $tx) / 200.0}] [expr {($py1 + $ty) / 200.0}] [expr {($py2 + $ty) / 200.0}]]
    set placed($instance) [list $band $base]
    return [expr {$riser + 0.55}]
}

proc terminal {instance side net} {
    global devices placed band
    lassign $placed($instance) band bottom
    lassign $devices($instance) source drain
    set x [expr {$side eq "s" ? $source : $drain}]
    set y [track_y $net]
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$bottom + 0.1}]
    via1 $x $y
    use $net $x
}

rename gate row_gate
proc gate {instance net} {
    global placed band
    set band [lindex $placed($instance) 0]
    row_gate $instance $net
}

proc port_label {number net} {
    global spans band
    set band $number
    lassign $spans($number,$net) low high
    set y [track_y $net]
    box values [u [expr {$low - 0.3}]] [u [expr {$y - 0.1}]] [u [expr {$low - 0.1}]] [u [expr {$y + 0.1}]]
    label $net c metal2
}

# well or substrate tap as tall as the devices beside it, for latch-up
proc body_tap {instance kind x height net} {
    global devices tapnet base band placed
    if {$kind eq "n"} {set diffusion nsd; set contact nsc} else {set diffusion psd; set contact psc}
    set top [expr {$base + $height}]
    rect $diffusion [expr {$x - 0.205}] $base [expr {$x + 0.205}] $top
    rect $contact [expr {$x - 0.085}] [expr {$base + 0.12}] [expr {$x + 0.085}] [expr {$top - 0.12}]
    rect li [expr {$x - 0.085}] [expr {$base + 0.04}] [expr {$x + 0.085}] [expr {$top - 0.04}]
    rect mcon [expr {$x - 0.085}] [expr {$base + 0.2}] [expr {$x + 0.085}] [expr {$top - 0.2}]
    rect m1 [expr {$x - 0.115}] $base [expr {$x + 0.115}] [expr {$top - 0.14}]
    set devices($instance) [list $x $x $x 0 0 0]
    set tapnet($instance) $net
    set placed($instance) [list $band $base]
    return [expr {$x + 1.0}]
}

# a row of devices of one size from a list of roles, a tap after every so many; returns the next x
# a gap after each switch keeps its clock riser off the next device's source
proc array_row {prefix type w l names x {every 0} {net ""} {gap 0}} {
    global kinds
    set kind [expr {[string match *pfet* $type] ? "n" : "p"}]
    if {$net eq ""} {set net [expr {$kind eq "n" ? "VDD" : "VSS"}]}
    set index 0
    foreach name $names {
        if {$every && $index && $index % $every == 0} {
            set x [body_tap ${prefix}_tap_$index $kind $x $w $net]
        }
        set x [expr {[device ${prefix}_$index $type $w $l $x] + $gap}]
        set kinds(${prefix}_$index) $name
        incr index
    }
    return $x
}

load $cell
set p sky130_fd_pr__pfet_01v8
set p_lvt sky130_fd_pr__pfet_01v8_lvt
set n sky130_fd_pr__nfet_01v8
set n_lvt sky130_fd_pr__nfet_01v8_lvt

# band 1, p bias and n mirror; tracks: signals by the devices, supplies as a shield, the clocks last
set bottom [band_tracks 1 {
    P 0.28 mirror_in 0.28 {cascode_p mirror_in_foot} 0.28 cascode_n 0.28
    {BIAS_MULT_P mirror_out_foot} 0.28 {vcn_bottom mirror_first} 0.28 {vcp_top mirror_second} 0.28
    {ENABLE mirror_first_bottom} 0.28 {ENABLE_B mirror_second_bottom} 0.28 VDD 1.2 VSS 1.2
    MB 0.28 M 0.28
}]
# p bias: mirror reference, feed, cascode reference, clamps
set x $rows_left
set x [body_tap tap_bias_p_0 n $x 8 VDD]
set x [array_row bias_p $p 2 1 {dummy_p bias_p bias_p bias_p bias_p bias_p feed bias_p bias_p bias_p bias_p bias_p dummy_p} $x 7]
set x [body_tap tap_bias_p_1 n $x 8 VDD]
set x [device bias_cascode_p $p 8 0.5 $x]
set x [array_row clamp_p $p 0.42 0.5 {off_bias_p off_cascode_p} $x]
set x [body_tap tap_bias_p_2 n $x 8 VDD]
rect nwell [expr {$rows_left - 1.0}] [expr {$base - 0.6}] [expr {$x + 0.2}] [expr {$base + 8.8}]

# n mirror: cascode reference, mirror cascodes, swap, mirror halves
set x [expr {$x + 2.5}]
set x [body_tap tap_mirror_0 p $x 8 VSS]
set x [device bias_cascode_n $n 8 2 $x]
set x [array_row clamp_n $n 0.42 0.5 {off_cascode_n off_mirror} $x]
set x [body_tap tap_mirror_1 p $x 8 VSS]
set x [array_row mirror_cascode $n 8 2 {dummy_n in out out in in out out in in out out in in out out in in out dummy_n} $x 5]
set x [body_tap tap_mirror_2 p $x 8 VSS]
# the swap mirrored about its axis, M outside and MB inside
set x [array_row mirror_swap $n 2 0.15 {a_first b_first b_second a_second} $x 0 VSS 1.5]
set x [body_tap tap_mirror_3 p $x 8 VSS]
set x [expr {$x + 0.5}]
set x [array_row mirror_half $n_lvt 8 2 {dummy_n first second second first first second second first dummy_n} $x 5]
set x [body_tap tap_mirror_4 p [expr {$x + 0.5}] 8 VSS]
set right $x

# band 2, long lvt cascodes, chopper 2, load clamps, chopper 1's pfets
set base [expr {$bottom - 8.8}]
set bottom [band_tracks 2 {
    P 0.28 mirror_in 0.28 sink_foot 0.28 source_foot 0.28 copy_tap 0.28 copy_vmid 0.28
    cascode_p 0.28 load_tap 0.28 load_vmid 0.28 quad_a 0.28 quad_b 0.28 VDD 1.2 ENABLE 0.28
    MB 0.28 M 0.28
}]
set x $rows_left
set x [body_tap tap_main_0 n $x 8 VDD]
# the switches on the load and quad nets first, beside their columns, so those tracks stay short
# chopper 1's pfets mirrored about the axis, tap side left
set x [array_row chop_p $p 4 0.15 {a_tap b_tap b_vmid a_vmid} $x 0 VDD 1.5]
set x [body_tap tap_main_1 n $x 8 VDD]
set x [array_row clamp_load $p 0.42 0.5 {off_load_tap off_load_vmid} $x]
set x [body_tap tap_main_2 n $x 8 VDD]
# chopper 2 mirrored about its axis, tap side left
set x [array_row swap $p 4 0.15 {a_tap b_tap b_vmid a_vmid} $x 0 VDD 1.5]
set x [body_tap tap_main_3 n $x 8 VDD]
set x [expr {$x + 0.5}]
set names {dummy_p}
for {set index 0} {$index < 9} {incr index} {lappend names sink source source sink}
lappend names dummy_p
set x [array_row long_cascode $p_lvt 8 2 [lrange $names 0 18] $x 5]
set x [body_tap tap_main_4 n [expr {$x + 0.5}] 8 VDD]
set x [array_row long_cascode_right $p_lvt 8 2 [lrange $names 19 end] [expr {$x + 0.5}] 5]
set x [body_tap tap_main_5 n [expr {$x + 0.5}] 8 VDD]
rect nwell [expr {$rows_left - 1.0}] [expr {$base - 0.6}] [expr {$x + 0.2}] [expr {$base + 8.8}]
set right [expr {max($right, $x)}]

# band 3, load and copy cascodes, loads and copies; the two load tracks apart, since their coupling counts twice
set base [expr {$bottom - 8.8}]
set bottom [band_tracks 3 {
    {copy_tap copy_tap_top} 0.28 load_tap 0.28 {cascode_p load_tap_top} 0.28 load_vmid 0.28
    {copy_vmid copy_vmid_top} 0.28 load_tap_mid 0.28 copy_tap_mid 0.28 copy_vmid_mid 0.28
    load_vmid_mid 0.28 load_vmid_top 0.28 VDD 1.2
}]
set x $rows_left
set x [body_tap tap_cascode_0 n $x 8 VDD]
set names {dummy_p}
for {set index 0} {$index < 9} {incr index} {
    lappend names {*}[expr {$index % 2 ? {load_vmid copy_vmid copy_tap load_tap} : {load_tap copy_tap copy_vmid load_vmid}}]
}
lappend names dummy_p
set x [array_row cascode $p 8 0.5 $names $x 7]
set x [body_tap tap_cascode_1 n $x 8 VDD]
for {set group 0} {$group < 4} {incr group} {
    set names {}
    if {$group == 0} {lappend names dummy_p}
    for {set index 0} {$index < 4} {incr index} {
        lappend names {*}[expr {$index % 2 ? {load_vmid copy_vmid copy_tap load_tap} : {load_tap copy_tap copy_vmid load_vmid}}]
    }
    if {$group == 3} {lappend names dummy_p}
    set x [array_row load_$group $p 8 0.15 $names $x 8]
    set x [body_tap tap_load_$group n $x 8 VDD]
}
rect nwell [expr {$rows_left - 1.0}] [expr {$base - 0.6}] [expr {$x + 0.2}] [expr {$base + 8.8}]
set right [expr {max($right, $x)}]

# band 4, the deep n-well, and beside it the n tails under the resistors
set base [expr {$bottom - 41.5}]
set bottom [band_tracks 4 {
    {TAP BIAS_MULT_N} 0.28 VMID 0.28 {load_tap drain_tap} 0.28 {load_vmid drain_vmid} 0.28
    {quad_a source_tap} 0.28 {quad_b source_vmid} 0.28 cascode_p 0.28 VDD 1.2 VSS 1.2
    ENABLE_B 0.28 MB 0.28 M 0.28
}]
# deep n-well with one p-well island a body net, nwell strips between them
set well_left [expr {$rows_left + 3.0}]
set well_bottom [expr {$base - 1.6}]
set well_top [expr {$base + 22.6}]
set x [expr {$well_left + 1.03 + 0.8}]
set islands {}
proc island {name body type w l names {gap 0}} {
    global x islands
    set start [expr {$x - 0.8}]
    set x [body_tap island_$name p $x $w $body]
    set x [array_row $name $type $w $l $names $x 0 $body $gap]
    lappend islands [list $name $body $start [expr {$x - 0.15}]]
    set x [expr {$x + 1.2 + 0.8}]
}
# chopper 1 and the quad mirrored about the axis, tap side left; the pair A B B A
island chop_tap load_tap $n_lvt 4 0.15 {a_tap b_tap} 1.5
island chop_vmid load_vmid $n_lvt 4 0.15 {b_vmid a_vmid} 1.5
island quad_tap drain_tap $n_lvt 10 0.15 {first third} 1.5
island quad_vmid drain_vmid $n_lvt 10 0.15 {fourth second} 1.5
island pair_left source_vmid $n 20 1 {pair_vmid}
island pair_middle source_tap $n 20 1 {pair_tap pair_tap}
island pair_right source_vmid $n 20 1 {pair_vmid}
set well_right [expr {$x - 0.8 - 1.2 + 1.03}]
box values [u $well_left] [u $well_bottom] [u $well_right] [u $well_top]
sky130::deep_nwell_draw
foreach item [lrange $islands 0 end-1] {
    lassign $item name body start end
    rect nwell $end [expr {$well_bottom + 0.5}] [expr {$end + 1.2}] [expr {$well_top - 0.5}]
}
# ring contacts to VDD on both sides, a VSS substrate ring outside
body_tap well_vdd_left n [expr {$well_left + 0.1}] 20 VDD
body_tap well_vdd_right n [expr {$well_right - 0.1}] 20 VDD
set ring_left [expr {$well_left - 2.2}]
set ring_right [expr {$well_right + 2.2}]
box values [u $ring_left] [u [expr {$well_bottom - 2.2}]] [u $ring_right] [u [expr {$well_top + 2.2}]]
sky130::subconn_guard_draw
body_tap ring_left p $ring_left 20 VSS
body_tap ring_right p $ring_right 20 VSS

# lead capacitor over the empty space above the ring, each plate down to its band 4 track in metal3
set lead_x 60.0
set lead_y [expr {$well_top + 9.5}]
set unit [device_cell sky130_fd_pr__cap_mim_m3_1 5 5]
load $cell
box values [u $lead_x] [u $lead_y] [u $lead_x] [u $lead_y]
getcell $unit child 0 0
rect m3 [expr {$lead_x - 0.2}] [track_y source_tap] [expr {$lead_x + 0.2}] [expr {$lead_y - 2.6}]
via2 $lead_x [track_y source_tap]
use source_tap $lead_x
set top_x [expr {$lead_x - 5.5}]
rect m4 [expr {$top_x - 0.23}] [expr {$lead_y - 0.5}] [expr {$lead_x - 2.5}] [expr {$lead_y + 0.5}]
via3 $top_x $lead_y
rect m3 [expr {$top_x - 0.2}] [track_y source_vmid] [expr {$top_x + 0.2}] $lead_y
via2 $top_x [track_y source_vmid]
use source_vmid $top_x

# the units' lowest metal 0.86 um over the tails' gate contacts
set resistor_x [expr {$ring_right + 3.0}]
set resistor_top [expr {$base + 40.5}]

# n tails: the reference between the two tails, interleaved
set x [expr {$ring_right + 2.0}]
set x [body_tap tap_tail_0 p $x 4 VSS]
set names {dummy_n}
for {set index 0} {$index < 5} {incr index} {lappend names reference}
for {set index 0} {$index < 9} {incr index} {lappend names {*}[expr {$index % 2 ? {tap vmid} : {vmid tap}}]}
for {set index 0} {$index < 5} {incr index} {lappend names reference}
lappend names dummy_n
set x [array_row tail $n 4 2 [lrange $names 0 14] $x 5]
set x [body_tap tap_tail_1 p $x 4 VSS]
set x [array_row tail_right $n 4 2 [lrange $names 15 end] $x 5]
set x [body_tap tap_tail_2 p $x 4 VSS]
set x [device feed_cascode_p $n 4 2 $x]
set x [device off_bias_n $n 0.42 0.5 $x]
set x [body_tap tap_tail_3 p $x 4 VSS]
set right [expr {max($right, $x)}]

# wiring
foreach name [array names tapnet] {
    terminal $name s $tapnet($name)
}

foreach name [array names kinds] {
    set kind $kinds($name)
    switch -glob -- $name {
        bias_p_* {
            switch $kind {
                dummy_p {wire $name VDD VDD VDD}
                bias_p {wire $name VDD BIAS_MULT_P BIAS_MULT_P}
                feed {wire $name VDD BIAS_MULT_P cascode_n}
            }
        }
        clamp_p_* {
            wire $name VDD ENABLE [dict get {off_bias_p BIAS_MULT_P off_cascode_p cascode_p} $kind]
        }
        clamp_n_* {
            wire $name VSS ENABLE_B [dict get {off_cascode_n cascode_n off_mirror mirror_in} $kind]
        }
        clamp_load_* {
            wire $name VDD ENABLE [dict get {off_load_tap load_tap off_load_vmid load_vmid} $kind]
        }
        mirror_cascode_* {
            switch $kind {
                dummy_n {wire $name VSS VSS VSS}
                in {wire $name mirror_in_foot cascode_n mirror_in}
                out {wire $name mirror_out_foot cascode_n P}
            }
        }
        mirror_swap_* {
            switch $kind {
                a_first {wire $name mirror_in_foot M mirror_first}
                a_second {wire $name mirror_out_foot M mirror_second}
                b_first {wire $name mirror_out_foot MB mirror_first}
                b_second {wire $name mirror_in_foot MB mirror_second}
            }
        }
        mirror_half_* {
            switch $kind {
                dummy_n {wire $name VSS VSS VSS}
                first {wire $name mirror_first_bottom mirror_in mirror_first}
                second {wire $name mirror_second_bottom mirror_in mirror_second}
            }
        }
        long_cascode_* {
            switch $kind {
                dummy_p {wire $name VDD VDD VDD}
                sink {wire $name sink_foot cascode_p mirror_in}
                source {wire $name source_foot cascode_p P}
            }
        }
        swap_* {
            switch $kind {
                a_tap {wire $name sink_foot MB copy_tap}
                a_vmid {wire $name source_foot MB copy_vmid}
                b_tap {wire $name source_foot M copy_tap}
                b_vmid {wire $name sink_foot M copy_vmid}
            }
        }
        cascode_* {
            switch $kind {
                dummy_p {wire $name VDD VDD VDD}
                load_tap {wire $name load_tap_mid cascode_p load_tap}
                load_vmid {wire $name load_vmid_mid cascode_p load_vmid}
                copy_tap {wire $name copy_tap_mid cascode_p copy_tap}
                copy_vmid {wire $name copy_vmid_mid cascode_p copy_vmid}
            }
        }
        load_* {
            switch $kind {
                dummy_p {wire $name VDD VDD VDD}
                load_tap {wire $name load_tap_top load_tap load_tap_mid}
                copy_tap {wire $name copy_tap_top load_tap copy_tap_mid}
                load_vmid {wire $name load_vmid_top load_vmid load_vmid_mid}
                copy_vmid {wire $name copy_vmid_top load_vmid copy_vmid_mid}
            }
        }
        chop_p_* {
            switch $kind {
                a_tap {wire $name load_tap MB quad_a}
                a_vmid {wire $name load_vmid MB quad_b}
                b_tap {wire $name load_tap M quad_b}
                b_vmid {wire $name load_vmid M quad_a}
            }
        }
        chop_tap_* - chop_vmid_* {
            switch $kind {
                a_tap {wire $name load_tap M quad_a}
                a_vmid {wire $name load_vmid M quad_b}
                b_tap {wire $name load_tap MB quad_b}
                b_vmid {wire $name load_vmid MB quad_a}
            }
        }
        quad_tap_* - quad_vmid_* {
            switch $kind {
                first {wire $name drain_tap M quad_a}
                second {wire $name drain_vmid M quad_b}
                third {wire $name drain_tap MB quad_b}
                fourth {wire $name drain_vmid MB quad_a}
            }
        }
        pair_* {
            switch $kind {
                pair_vmid {wire $name source_vmid VMID drain_vmid}
                pair_tap {wire $name source_tap TAP drain_tap}
            }
        }
        tail_* {
            switch $kind {
                dummy_n {wire $name VSS VSS VSS}
                reference {wire $name VSS BIAS_MULT_N BIAS_MULT_N}
                vmid {wire $name VSS BIAS_MULT_N source_vmid}
                tap {wire $name VSS BIAS_MULT_N source_tap}
            }
        }
    }
}
wire bias_cascode_p vcp_top cascode_p cascode_p
wire bias_cascode_n vcn_bottom cascode_n cascode_n
wire feed_cascode_p VSS BIAS_MULT_N cascode_p
wire off_bias_n VSS ENABLE_B BIAS_MULT_N

# resistors beside the deep n-well, tops in one line; a series string joins its units head to head
proc resistor_cell {w l} {
    global resistor_geometry
    set type sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set name [string map {. p} "res_w${w}_l${l}"]
    if {[info exists resistor_geometry($name)]} {return $name}
    load $name
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] [list w $w l $l guard 0]]
    box values -20000 -20000 20000 20000
    select area xhrpoly
    set body [select bbox]
    select clear
    set resistor_geometry($name) [list [expr {[lindex $body 3] / 200.0}] [expr {[lindex $body 2] / 200.0}]]
    return $name
}

# the band whose track each resistor net rises to
array set home {
    VDD 4 VSS 4 source_vmid 4 source_tap 4 load_tap_top 3 copy_tap_top 3 copy_vmid_top 3
    load_vmid_top 3 vcp_top 1 vcn_bottom 1 mirror_first_bottom 1 mirror_second_bottom 1
}
# places units left to right; returns the heads of each unit as {x top bottom}
proc resistor_row {w l count} {
    global resistor_geometry resistor_top resistor_x cell
    set name [resistor_cell $w $l]
    load $cell
    lassign $resistor_geometry($name) half_body half_width
    # the head's metal reaches 2.15 um past the body
    set centre [expr {$resistor_top - 2.15 - $half_body}]
    set heads {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$resistor_x + $half_width}]
        box values [u $x] [u $centre] [u $x] [u $centre]
        getcell $name child 0 0
        lappend heads [list $x [expr {$centre + $half_body + 1.07}] [expr {$centre - $half_body - 1.07}]]
        set resistor_x [expr {$x + $half_width + 2.0}]
    }
    set resistor_x [expr {$resistor_x + 1.0}]
    return $heads
}

# metal3 from a head to its track, since metal1 would meet the devices' risers; a riser to band 1 or 3
# crosses the bands between
proc riser {x y net} {
    set ::band $::home($net)
    set track [track_y $net]
    via1 $x $y
    via2 $x $y
    rect m3 [expr {$x - 0.2}] [expr {min($y, $track)}] [expr {$x + 0.2}] [expr {max($y, $track)}]
    via2 $x $track
    use $net $x
}

# a bottom head taken up beside its unit
proc bottom_riser {head half_width net} {
    lassign $head x top bottom
    set side [expr {$x + $half_width + 0.9}]
    rect m1 [expr {$x - 0.125}] [expr {$bottom - 0.4}] [expr {$side + 0.115}] [expr {$bottom + 0.4}]
    riser $side $bottom $net
}

# a string from first to last, units joined alternately at the bottom and the top
proc string_of {w l nets} {
    set count [expr {[llength $nets] - 1}]
    set heads [resistor_row $w $l $count]
    riser [lindex $heads 0 0] [lindex $heads 0 1] [lindex $nets 0]
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lindex $heads $index] x1 top bottom
        set x2 [lindex $heads [expr {$index + 1}] 0]
        set y [expr {$index % 2 ? $top : $bottom}]
        rect m1 [expr {$x1 - 0.125}] [expr {$y - 0.4}] [expr {$x2 + 0.125}] [expr {$y + 0.4}]
        set net [lindex $nets [expr {$index + 1}]]
        if {[info exists ::home($net)]} {riser $x1 $y $net}
    }
    set last [lindex $heads end]
    if {$count % 2} {
        bottom_riser $last [expr {$w / 2.0}] [lindex $nets end]
    } else {
        riser [lindex $last 0] [lindex $last 1] [lindex $nets end]
    }
}

# cascode bias strings
string_of 0.35 30.9 {VDD vcp_1 vcp_2 vcp_3 vcp_4 vcp_5 vcp_6 vcp_7 vcp_8 vcp_9 vcp_top}
string_of 0.35 30.9 {vcn_bottom vcn_1 vcn_2 vcn_3 vcn_4 vcn_5 vcn_6 vcn_7 vcn_8 vcn_9 VSS}
# mirror degeneration, then loads and copies interleaved, each top to VDD
foreach {net} {mirror_first_bottom mirror_second_bottom} {
    set head [lindex [resistor_row 1.41 10 1] 0]
    riser [lindex $head 0] [lindex $head 1] $net
    bottom_riser $head 0.705 VSS
}
foreach {net} {load_tap_top copy_tap_top copy_vmid_top load_vmid_top} {
    set head [lindex [resistor_row 2.85 25 1] 0]
    riser [lindex $head 0] [lindex $head 1] VDD
    bottom_riser $head 1.425 $net
}
# degeneration from source_vmid to source_tap
string_of 0.35 30.2 {source_vmid rdeg_a rdeg_b source_tap}

# a column for each net in more than one band
set left 0.8
set clock_x [expr {$right + 1.0}]
foreach key [lsort [array names spans]] {
    lassign [split $key ,] number net
    lappend bands($net) $number
}
foreach net [lsort [array names bands]] {
    if {[llength $bands($net)] < 2} continue
    if {$net in {M MB}} {
        set column_x $clock_x
        set clock_x [expr {$clock_x + 0.7}]
    } else {
        set column_x $left
        set left [expr {$left + 0.7}]
    }
    set ys {}
    foreach band $bands($net) {
        set y [track_y $net]
        via2 $column_x $y
        use $net $column_x
        lappend ys $y
    }
    rect m3 [expr {$column_x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$column_x + 0.2}] [tcl::mathfunc::max {*}$ys]
}
puts "columns left to $left, clocks to $clock_x"

# a shared track keeps its nets 2 um apart
foreach item $shared {
    lassign $item number nets
    set ends {}
    foreach net $nets {lappend ends $spans($number,$net)}
    set ends [lsort -real -index 0 $ends]
    for {set index 1} {$index < [llength $ends]} {incr index} {
        if {[lindex $ends $index 0] - [lindex $ends $index-1 1] < 2.0} {error "track of $nets overlaps"}
    }
}
draw_tracks
foreach {net number} {VDD 1 VSS 1 VMID 4 TAP 4 P 1 M 1 MB 1 BIAS_MULT_N 4 BIAS_MULT_P 1 ENABLE 1 ENABLE_B 1} {
    port_label $number $net
}

select top cell
gds write $cell.gds
quit -noprompt
