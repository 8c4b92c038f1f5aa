snap internal
set cell bias

source [file join [file dirname [info script]] row.tcl]

# tracks, top down; supplies are wide
set y -1.2
foreach {net width} {
    ENABLE 0.28 ENABLE_B 0.28 EN 0.28 enable_in_b 0.28 VDD 3.0 VDDL 1.0 ref_p 0.28 ref_p_mid 0.28
    tia_n_mid 0.28 mult_n_mid 0.28 dac_mid 0.28 BIAS_TIA_N 0.28 BIAS_MULT_N 0.28 BIAS_DAC_N 0.28
    BIAS_WE_P 0.28 BIAS_CTRL_P 0.28 BIAS_TIA_P 0.28 BIAS_MULT_P 0.28 BIAS_INT_P 0.28 IBIAS 0.28
    ref_n_mid 0.28 we_mid 0.28 ctrl_mid 0.28 tia_p_mid 0.28 mult_p_mid 0.28 int_mid 0.28
    feed_mid 0.28 VSS 3.0
} {
    set y [expr {$y - $width / 2.0}]
    set tracks($net) [list $y $width]
    set y [expr {$y - $width / 2.0 - 0.3}]
}
set channel_bottom $y

load $cell
set p sky130_fd_pr__pfet_01v8
set n sky130_fd_pr__nfet_01v8

# pmos row: enable buffers, header, reference and copies, clamps
set x 1.0
set x [tap tap_p_0 n $x]
set x [device en_in_p $p 0.84 0.25 $x]
set x [device en_p $p 2 0.25 $x]
set x [device en_b_p $p 2 0.25 $x]
set x [tap tap_p_1 n $x]
for {set index 0} {$index < 4} {incr index} {
    set x [device header_$index $p 10 0.5 $x]
}
set x [tap tap_p_2 n $x]

# upper devices side by side, then the 64 um lower devices in 8 um fingers, interleaved
set pmos_lines {dac mult_n ref_p tia_n}
foreach line $pmos_lines {
    set x [device ${line}_high $p 8 0.5 $x]
}
set x [tap tap_p_3 n $x]
for {set index 0} {$index < 8} {incr index} {
    foreach line $pmos_lines {
        set x [device ${line}_low_$index $p 8 0.5 $x]
    }
    if {$index % 2 == 1} {set x [tap tap_p_low_$index n $x]}
}
set pmos_clamps {ref_p BIAS_WE_P BIAS_CTRL_P BIAS_TIA_P BIAS_MULT_P BIAS_INT_P}
foreach line $pmos_clamps {
    set x [device off_$line $p 0.84 0.25 $x]
}
set x [tap tap_p_4 n $x]
set pmos_end $x
rect nwell 0 -0.6 [expr {$pmos_end + 0.2}] 11.4

# nmos row: enable buffers and clamps, then reference and copies with the reference in the middle
set x [expr {$pmos_end + 2.5}]
set x [tap tap_n_0 p $x]
set x [device en_in_n $n 0.42 0.15 $x]
set x [device en_n $n 1 0.15 $x]
set x [device en_b_n $n 1 0.15 $x]
set x [device off_IBIAS $n 1 0.15 $x]
set nmos_clamps {BIAS_TIA_N BIAS_MULT_N BIAS_DAC_N}
foreach line $nmos_clamps {
    set x [device off_$line $n 0.42 0.15 $x]
}
set x [tap tap_n_1 p $x]
set nmos_lines {we ctrl tia_p ref mult_p int feed}
foreach line $nmos_lines {
    set x [device ${line}_low $n 4 2 $x]
}
set x [tap tap_n_2 p $x]
for {set index 0} {$index < 2} {incr index} {
    foreach line $nmos_lines {
        set x [device ${line}_high_$index $n 8 0.5 $x]
    }
    set x [tap tap_n_high_$index p $x]
}
set row_end $x

# wiring
foreach name [array names devices tap_p_*] {terminal $name s VDD}
foreach name [array names devices tap_n_*] {terminal $name s VSS}
wire en_in_p VDD EN enable_in_b
wire en_in_n VSS EN enable_in_b
wire en_p VDD enable_in_b ENABLE
wire en_n VSS enable_in_b ENABLE
wire en_b_p VDD ENABLE ENABLE_B
wire en_b_n VSS ENABLE ENABLE_B
for {set index 0} {$index < 4} {incr index} {
    wire header_$index VDD ENABLE_B VDDL
}
foreach {line mid output} {ref_p ref_p_mid ref_p tia_n tia_n_mid BIAS_TIA_N mult_n mult_n_mid BIAS_MULT_N
                           dac dac_mid BIAS_DAC_N} {
    wire ${line}_high VDD ref_p $mid
    for {set index 0} {$index < 8} {incr index} {
        wire ${line}_low_$index $mid ref_p $output
    }
}
foreach line $pmos_clamps {wire off_$line VDD ENABLE $line}
wire off_IBIAS VSS ENABLE_B IBIAS
foreach line $nmos_clamps {wire off_$line VSS ENABLE_B $line}
foreach {line mid output} {ref ref_n_mid IBIAS we we_mid BIAS_WE_P ctrl ctrl_mid BIAS_CTRL_P
                           tia_p tia_p_mid BIAS_TIA_P mult_p mult_p_mid BIAS_MULT_P int int_mid BIAS_INT_P
                           feed feed_mid ref_p} {
    wire ${line}_low VSS IBIAS $mid
    for {set index 0} {$index < 2} {incr index} {
        wire ${line}_high_$index $mid IBIAS $output
    }
}

# VDDL decoupling, 16 units of 25 um in four columns under the tracks
# each column joins its top plates and its bottom-plate straps on metal4
set unit [device_cell sky130_fd_pr__cap_mim_m3_1 25 25]
load $cell
set pitch_x 28.0
set pitch_y 27.0
set top_row_y [expr {$channel_bottom - 17.0}]
for {set column 0} {$column < 4} {incr column} {
    set cx [expr {14.0 + $column * $pitch_x}]
    for {set row 0} {$row < 4} {incr row} {
        set cy [expr {$top_row_y - $row * $pitch_y}]
        box values [u $cx] [u $cy] [u $cx] [u $cy]
        getcell $unit child 0 0
        if {$row < 3} {
            rect m4 [expr {$cx - 5.0}] [expr {$cy - 15.0}] [expr {$cx + 5.0}] [expr {$cy - 12.0}]
            rect m4 [expr {$cx + 12.93}] [expr {$cy - 15.0}] [expr {$cx + 13.41}] [expr {$cy - 12.0}]
        }
    }
    set cy $top_row_y
    # the via to metal3 stays 1.34 um clear of the plate
    rect m4 [expr {$cx - 1.0}] [expr {$cy + 11.0}] [expr {$cx + 1.0}] [expr {$cy + 15.7}]
    via3 $cx [expr {$cy + 15.5}]
    rect m3 [expr {$cx - 0.2}] [expr {$cy + 15.5}] [expr {$cx + 0.2}] [track_y VDDL]
    via2 $cx [track_y VDDL]
    use VDDL $cx
    foreach offset {5.0 7.0 9.0} {
        set x [expr {$cx + $offset}]
        rect m3 [expr {$x - 0.2}] [expr {$cy + 12.0}] [expr {$x + 0.2}] [track_y VSS]
        via2 $x [track_y VSS]
        use VSS $x
    }
}

draw_tracks
foreach net {VDD VSS IBIAS EN VDDL ENABLE ENABLE_B BIAS_WE_P BIAS_CTRL_P BIAS_TIA_N BIAS_TIA_P
             BIAS_MULT_N BIAS_MULT_P BIAS_INT_P BIAS_DAC_N} {
    port_label $net
}

select top cell
gds write $cell.gds
quit -noprompt
