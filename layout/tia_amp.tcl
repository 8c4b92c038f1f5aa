proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# each device is drawn by the kit's generator in a cell of its own, then placed
proc generate {cell type parameters} {
    cellname create $cell
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] $parameters]
    load tia_amp
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# terminals waiting for the channel: net, x, y, layer of the riser
set terminals {}
proc terminal {net x y {layer m2}} {
    lappend ::terminals [list $net $x $y $layer]
}

cellname create tia_amp
load tia_amp
snap internal

set gap_n 0.5
set gap_p 0.3

# transistor rows. Columns list the diffusion nets left to right, gates the finger nets.
# nmos rings stand on y = 0, pmos rings hang from the row top.
proc mos {name type w l columns gates side {jog 0}} {
    global cursor
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    set half_x [expr {(($nf - 1) * $pitch + $l + 0.58) / 2 + 0.51}]
    set ox [expr {$cursor + $half_x}]
    if {$side eq "n"} {
        set half_y [expr {($w + 0.57) / 2 + 0.43}]
        set oy $half_y
        set params [list w $w l $l nf $nf topc 1 botc 0 viagb 100 guard 1]
    } else {
        set half_y [expr {($w + 0.615) / 2 + 0.43}]
        set oy [expr {$::top_p - $half_y}]
        set params [list w $w l $l nf $nf topc 0 botc 1 viagt 100 guard 1]
    }
    generate tia_amp_$name $type $params
    place tia_amp_$name $ox $oy

    if {$side eq "n"} {
        set centre [expr {$oy - 0.155}]
        set supply VSS
        set ring [expr {$oy - $half_y + 0.085}]
        set inner [expr {$centre - $w / 2 + 0.1}]
        set contact [expr {$w > 0.6 ? $centre + $w / 2 - 0.16 : $centre}]
        set gate [expr {$centre + $w / 2 + 0.275}]
        set gate_via [expr {$gate + 0.44}]
        set gate_end [expr {$gate + 0.6}]
    } else {
        set centre [expr {$oy + 0.18}]
        set supply VDD
        set ring [expr {$oy + $half_y - 0.085}]
        set inner [expr {$centre + $w / 2 - 0.1}]
        set contact [expr {$w > 0.6 ? $centre - $w / 2 + 0.16 : $centre}]
        set gate [expr {$centre - $w / 2 - 0.32}]
        set gate_via [expr {$gate - 0.44}]
        set gate_end [expr {$gate - 0.6}]
    }

    set index 0
    foreach net $columns {
        set x [expr {$ox + ($index - $nf / 2.0) * $pitch}]
        if {$net eq $supply} {
            rect m1 [expr {$x - 0.115}] [expr {min($ring, $inner)}] [expr {$x + 0.115}] [expr {max($ring, $inner)}]
        } elseif {$jog != 0} {
            via1 $x $contact
            set shifted [expr {$x + $jog}]
            rect m2 [expr {min($x, $shifted) - 0.13}] [expr {$contact - 0.16}] [expr {max($x, $shifted) + 0.13}] [expr {$contact + 0.16}]
            terminal $net $shifted $contact
        } else {
            via1 $x $contact
            terminal $net $x $contact
        }
        incr index
    }
    set index 0
    foreach net $gates {
        set x [expr {$ox + ($index - ($nf - 1) / 2.0) * $pitch}]
        rect m1 [expr {$x - 0.13}] [expr {min($gate, $gate_end)}] [expr {$x + 0.13}] [expr {max($gate, $gate_end)}]
        via1 $x $gate_via
        terminal $net $x $gate_via
        incr index
    }
    set cursor [expr {$cursor + 2 * $half_x + ($side eq "n" ? $::gap_n : $::gap_p)}]
    return [expr {2 * $half_y}]
}

# nmos row
set cursor 0
set nmos_height 0
foreach {name type w l columns gates} {
    noff_reference nfet_01v8 0.42 0.5 {BIAS_TIA_N VSS} {ENABLE_B}
    nreference nfet_01v8 4 1 {BIAS_TIA_N VSS} {BIAS_TIA_N}
    ncascode_p nfet_01v8 4 1 {cascode_p VSS} {BIAS_TIA_N}
    ntail nfet_01v8 4 1 {ota_tail VSS ota_tail} {BIAS_TIA_N BIAS_TIA_N}
    ninput nfet_01v8_lvt 5 0.5 {ota_fold_p ota_fold_p ota_tail ota_fold_m ota_tail ota_fold_p ota_fold_p}
        {ota_fold_p INP INM INM INP ota_fold_p}
    nmirror nfet_01v8 4 1 {ota_foot_p VSS ota_foot_m} {ota_mirror ota_mirror}
    ncascode_mirror_p nfet_01v8 4 0.5 {ota_mirror ota_foot_p} {cascode_n}
    ncascode_mirror_m nfet_01v8 4 0.5 {ota_out ota_foot_m} {cascode_n}
    noff_ota_mirror nfet_01v8 0.42 0.5 {ota_mirror VSS} {ENABLE_B}
    ncascode_n nfet_01v8 4 0.5 {cascode_n cascode_n_foot} {cascode_n}
    ncascode_n_foot nfet_01v8 1 1 {cascode_n_foot VSS} {cascode_n}
    noff_cascode nfet_01v8 0.42 0.5 {cascode_n VSS} {ENABLE_B}
    nbuffer_tail nfet_01v8 4 1 {buffer_tail VSS} {BIAS_TIA_N}
    nbuffer_input nfet_01v8_lvt 5 0.5 {buffer_fold_fb buffer_tail buffer_fold_in} {FB ota_out}
    nbuffer_mirror nfet_01v8 2 1 {buffer_foot_fb VSS buffer_foot_in} {buffer_mirror buffer_mirror}
    nbuffer_cascode_fb nfet_01v8 2 0.5 {buffer_mirror buffer_foot_fb} {cascode_n}
    nbuffer_cascode_in nfet_01v8 2 0.5 {buffer_gate buffer_foot_in} {cascode_n}
    noff_buffer_mirror nfet_01v8 0.42 0.5 {buffer_mirror VSS} {ENABLE_B}
    nsink nfet_01v8 4 1 {OUT VSS OUT VSS OUT VSS} {BIAS_TIA_N BIAS_TIA_N BIAS_TIA_N BIAS_TIA_N BIAS_TIA_N}
} {
    set nmos_height [expr {max($nmos_height, [mos $name $type $w $l $columns $gates n])}]
}
set nmos_end [expr {$cursor - $gap_n}]

# channel of horizontal metal3 tracks between the rows, one net a segment
set channel_bottom [expr {$nmos_height + 1.5}]
set pitch_track 0.8

# the pmos row is placed after the channel height is known, so collect its devices first
set pmos_devices {
    poff_reference pfet_01v8 0.42 0.5 {BIAS_TIA_P VDD} {ENABLE} 0
    preference pfet_01v8 12 0.5 {BIAS_TIA_P VDD} {BIAS_TIA_P} 0
    pcascode_n pfet_01v8 12 0.5 {cascode_n VDD} {BIAS_TIA_P} 0
    psource pfet_01v8 12 0.5 {ota_fold_p VDD ota_fold_m VDD ota_fold_p} {BIAS_TIA_P BIAS_TIA_P BIAS_TIA_P BIAS_TIA_P} 0
    pcascode_fold_p pfet_01v8 12 0.5 {ota_mirror ota_fold_p} {cascode_p} 0
    pcascode_fold_m pfet_01v8 12 0.5 {ota_out ota_fold_m} {cascode_p} 0
    pbuffer_source pfet_01v8 12 0.5 {buffer_fold_fb VDD buffer_fold_in} {BIAS_TIA_P BIAS_TIA_P} 0
    pbuffer_cascode_fb pfet_01v8 6 0.5 {buffer_mirror buffer_fold_fb} {cascode_p} 0
    pbuffer_cascode_in pfet_01v8 6 0.5 {buffer_gate buffer_fold_in} {cascode_p} 0
    pcascode_p pfet_01v8 12 0.5 {cascode_p cascode_p_foot} {cascode_p} 0
    pcascode_p_foot pfet_01v8 3 1 {cascode_p_foot VDD} {cascode_p} 0
    poff_cascode pfet_01v8 0.42 0.5 {cascode_p VDD} {ENABLE} 0
    poff_output pfet_01v8 0.42 0.5 {buffer_gate VDD} {ENABLE} 0
    poutput0 pfet_01v8 10 0.25 {OUT VDD} {buffer_gate} -0.5
    poutput1 pfet_01v8 10 0.25 {OUT VDD} {buffer_gate} -0.5
    poutput2 pfet_01v8 10 0.25 {OUT VDD} {buffer_gate} -0.5
    poutput3 pfet_01v8 10 0.25 {OUT VDD} {buffer_gate} -0.5
}

# passives above the channel on the left: nulling resistor, then the mim units
set resistor_x -4.5
set capacitors {
    cmiller 14 buffer_gate buffer_miller
    cota0 22.6 ota_out VSS
    cota1 22.6 ota_out VSS
}
generate tia_amp_rzero res_high_po_0p69 {w 0.69 l 8 guard 1 viagb 100}
set cap_x 1.0
set cap_places {}
foreach {name size top bottom} $capacitors {
    generate tia_amp_$name cap_mim_m3_1 [list w $size l $size]
    set ox [expr {$cap_x + $size / 2 + 0.93}]
    lappend cap_places $name $size $top $bottom $ox
    set cap_x [expr {$ox + $size / 2 + 0.93 + 2.0}]
}

# left ends of the rails and the riser that brings VSS into the channel
set left -8.0
terminal VSS -1.5 0.0

# pmos terminals are known only after placement, and placement needs the channel
# height, so the track count is taken from a dry run of the assignment
proc assign {terminals} {
    set spans [dict create]
    foreach item $terminals {
        lassign $item net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
    set ends {}
    set tracks [dict create]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] low high
        set chosen -1
        for {set index 0} {$index < [llength $ends]} {incr index} {
            if {[lindex $ends $index] + 1.0 < $low} {
                set chosen $index
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends 0
        }
        lset ends $chosen $high
        dict set tracks $net [list $chosen $low $high]
    }
    return $tracks
}

# the pmos row starts right of every nmos riser and every capacitor
set pmos_start [expr {max($nmos_end, $cap_x) + 3.0}]
set terminals_n $terminals

# dry run with the pmos row at a provisional height, for the terminal x positions only
set top_p 1000.0
set pmos_x_only {}
set probe_cursor $pmos_start
foreach {name type w l columns gates jog} $pmos_devices {
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    set half_x [expr {(($nf - 1) * $pitch + $l + 0.58) / 2 + 0.51}]
    set ox [expr {$probe_cursor + $half_x}]
    set index 0
    foreach net $columns {
        if {$net ne "VDD"} {
            lappend pmos_x_only [list $net [expr {$ox + ($index - $nf / 2.0) * $pitch + $jog}] 0]
        }
        incr index
    }
    set index 0
    foreach net $gates {
        lappend pmos_x_only [list $net [expr {$ox + ($index - ($nf - 1) / 2.0) * $pitch}] 0]
        incr index
    }
    set probe_cursor [expr {$probe_cursor + 2 * $half_x + $gap_p}]
}
set passive_x_only {}
lappend passive_x_only [list buffer_miller $resistor_x 0] [list OUT [expr {$resistor_x + 0.7}] 0] [list VSS [expr {$resistor_x - 0.6}] 0]
foreach {name size top bottom ox} $cap_places {
    lappend passive_x_only [list $top [expr {$ox - 0.73}] 0] [list $bottom [expr {$ox + $size / 2 + 0.67}] 0]
}
set tracks [assign [concat $terminals_n $pmos_x_only $passive_x_only]]
set track_count 0
dict for {net track} $tracks {
    set track_count [expr {max($track_count, [lindex $track 0] + 1)}]
}
set channel_top [expr {$channel_bottom + 0.4 + $track_count * $pitch_track}]
proc track_y {net} {
    expr {$::channel_bottom + 0.6 + [lindex [dict get $::tracks $net] 0] * $::pitch_track}
}

# pmos row, tops aligned under the VDD rail
set tallest 0
foreach {name type w l columns gates jog} $pmos_devices {
    set tallest [expr {max($tallest, $w + 0.615 + 0.86)}]
}
set top_p [expr {$channel_top + 1.5 + $tallest}]
set cursor $pmos_start
foreach {name type w l columns gates jog} $pmos_devices {
    mos $name $type $w $l $columns $gates p $jog
}
set pmos_end [expr {$cursor - $gap_p}]
rect nwell [expr {$pmos_start - 0.18}] [expr {$top_p - $tallest - 0.18}] [expr {$pmos_end + 0.18}] [expr {$top_p + 0.18}]

# resistor and capacitors, bottoms 2 um above the channel
set passive_bottom [expr {$channel_top + 2.0}]
set resistor_y [expr {$passive_bottom + 6.73}]
place tia_amp_rzero $resistor_x $resistor_y
via1 $resistor_x [expr {$resistor_y - 5.0}]
terminal buffer_miller $resistor_x [expr {$resistor_y - 5.0}]
via1 $resistor_x [expr {$resistor_y + 5.0}]
rect m2 [expr {$resistor_x - 0.13}] [expr {$resistor_y + 4.84}] [expr {$resistor_x + 0.83}] [expr {$resistor_y + 5.16}]
terminal OUT [expr {$resistor_x + 0.7}] [expr {$resistor_y + 5.0}]
via1 [expr {$resistor_x - 0.6}] [expr {$resistor_y - 6.645}]
terminal VSS [expr {$resistor_x - 0.6}] [expr {$resistor_y - 6.645}]

foreach {name size top bottom ox} $cap_places {
    set oy [expr {$passive_bottom + $size / 2 + 0.2}]
    place tia_amp_$name $ox $oy
    terminal $top [expr {$ox - 0.73}] [expr {$oy - $size / 2 + 0.6}] m4
    terminal $bottom [expr {$ox + $size / 2 + 0.67}] [expr {$oy - $size / 2 + 0.6}] m4
}

# risers to the tracks, and the tracks
set covered [dict create]
proc crossed {net x1 x2 y} {
    foreach item $::terminals {
        lassign $item other x y_terminal layer
        if {$other eq $net || $layer ne "m2"} continue
        set y_track [track_y $other]
        if {$x > min($x1, $x2) - 0.35 && $x < max($x1, $x2) + 0.35
                && $y >= min($y_terminal, $y_track) - 0.4 && $y <= max($y_terminal, $y_track) + 0.4} {
            return 1
        }
    }
    return 0
}
foreach item $terminals {
    lassign $item net x y layer
    set y_track [track_y $net]
    if {$layer eq "m2"} {
        rect m2 [expr {$x - 0.1}] [expr {min($y, $y_track)}] [expr {$x + 0.1}] [expr {max($y, $y_track)}]
        # risers of one net closer than the via2 pitch share a via, bridged in metal2
        # unless a riser of another net passes between them
        set near {}
        if {[dict exists $covered $net]} {
            foreach other [dict get $covered $net] {
                if {abs($other - $x) < 1.0 && ![crossed $net $other $x $y_track]} {
                    set near $other
                }
            }
        }
        if {$near eq ""} {
            via2 $x $y_track
        } else {
            rect m2 [expr {min($x, $near) - 0.14}] [expr {$y_track - 0.185}] [expr {max($x, $near) + 0.14}] [expr {$y_track + 0.185}]
        }
        dict lappend covered $net $x
    } else {
        rect m4 [expr {$x - 0.2}] [expr {min($y, $y_track)}] [expr {$x + 0.2}] [expr {max($y, $y_track)}]
        via3 $x $y_track
    }
}
dict for {net track} $tracks {
    lassign $track index low high
    set y [track_y $net]
    rect m3 [expr {$low - 0.3}] [expr {$y - 0.2}] [expr {$high + 0.3}] [expr {$y + 0.2}]
}

# supply rails, 4 um of metal1 over the ring contacts
rect m1 $left -4.0 $nmos_end 0.2
rect m1 $pmos_start [expr {$top_p - 0.2}] $pmos_end [expr {$top_p + 4.0}]
via1 -1.5 0.0

# ports
foreach net {INM INP OUT FB BIAS_TIA_N BIAS_TIA_P ENABLE ENABLE_B} {
    lassign [dict get $tracks $net] index low high
    set y [track_y $net]
    box values ${low}um [expr {$y - 0.2}]um ${low}um [expr {$y + 0.2}]um
    label $net c m3
}
box values [expr {$left + 1}]um -2um [expr {$left + 1}]um -2um
label VSS c m1
box values ${pmos_start}um [expr {$top_p + 2}]um ${pmos_start}um [expr {$top_p + 2}]um
label VDD c m1

select top cell
puts "tia_amp size [box size]"
gds write tia_amp.gds
quit -noprompt
