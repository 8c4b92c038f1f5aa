snap internal
set cell we_buffer

source [file join [file dirname [info script]] row.tcl]

# tracks, top down; supplies are wide
set y -1.2
foreach {net width} {
    ENABLE 0.28 BIAS_WE_P 0.28 tail 0.28 VDD 1.2 WE_SENSE 0.28 VWE 0.28 sense_drain 0.28
    ref_drain 0.28 turn 0.28 turn_diode_mid 0.28 source_mid 0.28 gate 0.28 diode_sense_mid 0.28
    diode_ref_mid 0.28 turn_mid 0.28 sink_mid 0.28 ENABLE_B 0.28 D 0.6 WE 0.6 VSS 1.2
} {
    set y [expr {$y - $width / 2.0}]
    set tracks($net) [list $y $width]
    set y [expr {$y - $width / 2.0 - 0.3}]
}

load $cell

# pmos row: bias mirror, input pair, output mirror, clamps
set p sky130_fd_pr__pfet_01v8
set x 1.0
set x [tap tap_p_left n $x]
set x [device bias_diode_a $p 4 0.5 $x]
for {set index 0} {$index < 4} {incr index} {
    set x [device tail_$index $p 4 0.5 $x]
}
set x [device bias_diode_b $p 4 0.5 $x]
set x [tap tap_p_bias n $x]

# input pair in 10 um fingers, sense and reference in common centroid, a dummy at each end
set pair {dummy_left}
for {set index 0} {$index < 8} {incr index} {lappend pair ref sense sense ref}
lappend pair dummy_right
set index 0
foreach role $pair {
    set x [device pair_$index $p 10 0.15 $x]
    incr index
    if {$index == 17} {set x [tap tap_p_pair_middle n $x]}
}
set x [tap tap_p_pair n $x]
for {set index 0} {$index < 4} {incr index} {
    set x [device turn_diode_low_$index $p 8 2 $x]
    set x [device source_low_$index $p 8 2 $x]
}
set x [tap tap_p_mirror n $x]
for {set index 0} {$index < 8} {incr index} {
    set x [device turn_diode_high_$index $p 8 0.5 $x]
    set x [device source_high_$index $p 8 0.5 $x]
    if {$index == 3} {set x [tap tap_p_high n $x]}
}
set x [device off_bias $p 0.84 0.25 $x]
set x [device off_turn $p 0.84 0.25 $x]
set x [tap tap_p_right n $x]
set pmos_end $x
rect nwell 0 -0.6 [expr {$pmos_end + 0.2}] 11.4

# nmos row: self-cascoded diodes and mirrors, the gate clamp
set n sky130_fd_pr__nfet_01v8
set x [expr {$pmos_end + 2.5}]
set x [tap tap_n_left p $x]
# a tap after every four devices, for latch-up
for {set index 0} {$index < 4} {incr index} {
    foreach name {turn diode_sense diode_ref sink} {
        set x [device ${name}_low_$index $n 4 4 $x]
    }
    set x [tap tap_n_low_$index p $x]
}
for {set index 0} {$index < 4} {incr index} {
    foreach name {turn diode_sense diode_ref sink} {
        set x [device ${name}_high_$index $n 8 1 $x]
    }
    if {$index == 1} {set x [tap tap_n_high p $x]}
}
set x [device off_gate $n 0.42 0.15 $x]
set x [tap tap_n_middle p $x]

# lvt cascode, 80 um in 10 um fingers
set x [expr {$x + 1.0}]
for {set index 0} {$index < 8} {incr index} {
    set x [device cascode_$index sky130_fd_pr__nfet_01v8_lvt 10 0.25 $x]
    if {$index == 3} {set x [tap tap_n_cascode p [expr {$x + 0.5}]]}
}
set x [tap tap_n_right p [expr {$x + 0.5}]]
set row_end $x

# wiring
terminal tap_p_left s VDD
terminal tap_p_right s VDD
terminal tap_n_left s VSS
terminal tap_n_middle s VSS
terminal tap_n_right s VSS
foreach name {tap_p_bias tap_p_pair_middle tap_p_pair tap_p_mirror tap_p_high} {terminal $name s VDD}
foreach name {tap_n_low_0 tap_n_low_1 tap_n_low_2 tap_n_low_3 tap_n_high tap_n_cascode} {terminal $name s VSS}
wire bias_diode_a VDD BIAS_WE_P BIAS_WE_P
wire bias_diode_b VDD BIAS_WE_P BIAS_WE_P
for {set index 0} {$index < 4} {incr index} {
    wire tail_$index VDD BIAS_WE_P tail
}
set index 0
foreach role $pair {
    switch $role {
        dummy_left - dummy_right {wire pair_$index VDD VDD VDD}
        sense {wire pair_$index tail WE_SENSE sense_drain}
        ref {wire pair_$index tail VWE ref_drain}
    }
    incr index
}
for {set index 0} {$index < 4} {incr index} {
    wire turn_diode_low_$index VDD turn turn_diode_mid
    wire source_low_$index VDD turn source_mid
}
for {set index 0} {$index < 8} {incr index} {
    wire turn_diode_high_$index turn_diode_mid turn turn
    wire source_high_$index source_mid turn gate
}
wire off_bias VDD ENABLE BIAS_WE_P
wire off_turn VDD ENABLE turn
for {set index 0} {$index < 4} {incr index} {
    wire turn_low_$index VSS sense_drain turn_mid
    wire diode_sense_low_$index VSS sense_drain diode_sense_mid
    wire diode_ref_low_$index VSS ref_drain diode_ref_mid
    wire sink_low_$index VSS ref_drain sink_mid
    wire turn_high_$index turn_mid sense_drain turn
    wire diode_sense_high_$index diode_sense_mid sense_drain sense_drain
    wire diode_ref_high_$index diode_ref_mid ref_drain ref_drain
    wire sink_high_$index sink_mid ref_drain gate
}
wire off_gate VSS ENABLE_B gate
for {set index 0} {$index < 8} {incr index} {
    wire cascode_$index WE gate D
}

# compensation capacitor under the tracks in four units, top plates on gate
set capacitor [device_cell sky130_fd_pr__cap_mim_m3_1 25 25]
load $cell
set cap_y [expr {[track_y VSS] - 16.5}]
foreach cap_x {14.5 44.5 74.5 104.5} {
    box values [u $cap_x] [u $cap_y] [u $cap_x] [u $cap_y]
    getcell $capacitor child 0 0
    # the via to metal3 stays 1.34 um clear of the plate
    rect m4 [expr {$cap_x - 1.0}] [expr {$cap_y + 11.5}] [expr {$cap_x + 1.0}] [expr {$cap_y + 14.9}]
    via3 $cap_x [expr {$cap_y + 14.7}]
    rect m3 [expr {$cap_x - 0.2}] [expr {$cap_y + 14.7}] [expr {$cap_x + 0.2}] [track_y gate]
    via2 $cap_x [track_y gate]
    use gate $cap_x
    foreach offset {4.0 6.0 8.0} {
        set x [expr {$cap_x + $offset}]
        rect m3 [expr {$x - 0.2}] [expr {$cap_y + 11.5}] [expr {$x + 0.2}] [track_y VSS]
        via2 $x [track_y VSS]
        use VSS $x
    }
}

draw_tracks
foreach net {VDD VSS VWE WE WE_SENSE D BIAS_WE_P ENABLE ENABLE_B} {
    port_label $net
}

select top cell
gds write $cell.gds
quit -noprompt
