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

# the generators always draw at the origin, so each device gets a cell of its own
proc generate {cell type parameters parent} {
    cellname create $cell
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] $parameters]
    load $parent
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# terminals wait for the channel: net, x, y, riser layer, channel (n below, p above)
set terminals {}
proc terminal {net x y layer channel} {
    lappend ::terminals [list $net $x $y $layer $channel]
}

# transistor in its guard ring, gates toward the channel
# columns are the diffusion nets left to right, gates the finger nets
proc mos {name type w l columns gates side {jog 0}} {
    global cursor row
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    set half_x [expr {(($nf - 1) * $pitch + $l + 0.58) / 2 + 0.51}]
    set origin_x [expr {$cursor + $half_x}]
    if {$side eq "n"} {
        set half_y [expr {($w + 0.57) / 2 + 0.43}]
        set origin_y $half_y
        set centre [expr {$origin_y - 0.155}]
        set parameters [list w $w l $l nf $nf topc 1 botc 0 viagb 100 guard 1]
        set supply VSS
        set ring [expr {$origin_y - $half_y + 0.085}]
        set inner [expr {$centre - $w / 2 + 0.1}]
        set contact [expr {$w > 0.6 ? $centre + $w / 2 - 0.16 : $centre}]
        set gate [expr {$centre + $w / 2 + 0.275}]
        set direction 1
    } else {
        set half_y [expr {($w + 0.615) / 2 + 0.43}]
        set origin_y [expr {-$half_y}]
        set centre [expr {$origin_y + 0.18}]
        set parameters [list w $w l $l nf $nf topc 0 botc 1 viagt 100 guard 1]
        set supply VDD
        set ring [expr {$origin_y + $half_y - 0.085}]
        set inner [expr {$centre + $w / 2 - 0.1}]
        set contact [expr {$w > 0.6 ? $centre - $w / 2 + 0.16 : $centre}]
        set gate [expr {$centre - $w / 2 - 0.32}]
        set direction -1
    }
    generate tia_amp_$name $type $parameters $row
    place tia_amp_$name $origin_x $origin_y

    set index 0
    foreach net $columns {
        set x [expr {$origin_x + ($index - $nf / 2.0) * $pitch}]
        if {$net eq $supply} {
            rect m1 [expr {$x - 0.115}] [expr {min($ring, $inner)}] [expr {$x + 0.115}] [expr {max($ring, $inner)}]
        } else {
            via1 $x $contact
            set shifted [expr {$x + $jog}]
            rect m2 [expr {min($x, $shifted) - 0.13}] [expr {$contact - 0.16}] [expr {max($x, $shifted) + 0.13}] [expr {$contact + 0.16}]
            terminal $net $shifted $contact m2 $side
        }
        incr index
    }
    set index 0
    foreach net $gates {
        set x [expr {$origin_x + ($index - ($nf - 1) / 2.0) * $pitch}]
        set end [expr {$gate + $direction * 0.6}]
        rect m1 [expr {$x - 0.13}] [expr {min($gate, $end)}] [expr {$x + 0.13}] [expr {max($gate, $end)}]
        via1 $x [expr {$end - $direction * 0.16}]
        terminal $net $x [expr {$end - $direction * 0.16}] m2 $side
        incr index
    }
    set cursor [expr {$cursor + 2 * $half_x + ($side eq "n" ? 0.5 : 0.3)}]
    return [list $origin_x [expr {2 * $half_y}]]
}

# nmos row
# the input pair is ABBA in one diffusion, a dummy finger at each end tied to its drain
set row tia_amp_nmos
cellname create $row
load $row
snap internal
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
    lassign [mos $name $type $w $l $columns $gates n] origin_x height
    set nmos_height [expr {max($nmos_height, $height)}]
    if {$name eq "ninput"} {
        set input_x $origin_x
    }
}
set nmos_end [expr {$cursor - 0.5}]

# VSS comes into the channel by a riser left of the row
set left -3.0
terminal VSS -1.5 0.0 m2 n

# pmos row, drawn from y = 0 down and placed once the channel height is known
# the output fingers are at minimum pitch, so their drain risers step 0.5 um aside
# to clear the gate risers
set row tia_amp_pmos
cellname create $row
load $row
set cursor 0
set tallest 0
set first_terminal [llength $terminals]
foreach {name type w l columns gates jog} {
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
} {
    lassign [mos $name $type $w $l $columns $gates p $jog] origin_x height
    set tallest [expr {max($tallest, $height)}]
    if {$name eq "psource"} {
        set source_x $origin_x
    }
}
set pmos_width [expr {$cursor - 0.3}]
rect nwell -0.18 [expr {-$tallest - 0.18}] [expr {$pmos_width + 0.18}] 0.18

# nulling resistor beside the output devices, outside the n-well; its top contact stays level
# with the row whatever its length
# 0.35 um wide, since at 0.69 um its value reaches the lower channel's risers
set rzero_width 0.35
set rzero_length 10
set resistor_x [expr {$pmos_width + 2.5}]
set resistor_y [expr {-1.73 - $rzero_length / 2.0}]
set contact [expr {$rzero_length / 2.0 + 1.0}]
generate tia_amp_rzero res_high_po_0p35 [list w $rzero_width l $rzero_length guard 1 viagb 100] $row
place tia_amp_rzero $resistor_x $resistor_y
via1 $resistor_x [expr {$resistor_y - $contact}]
terminal buffer_miller $resistor_x [expr {$resistor_y - $contact}] m2 p
via1 $resistor_x [expr {$resistor_y + $contact}]
rect m2 [expr {$resistor_x - 0.13}] [expr {$resistor_y + $contact - 0.16}] [expr {$resistor_x + 0.83}] [expr {$resistor_y + $contact + 0.16}]
terminal OUT [expr {$resistor_x + 0.7}] [expr {$resistor_y + $contact}] m2 p
via1 [expr {$resistor_x - 0.6}] [expr {$resistor_y - $contact - 1.645}]
terminal VSS [expr {$resistor_x - 0.6}] [expr {$resistor_y - $contact - 1.645}] m2 p

# the folding sources sit over the input pair
cellname create tia_amp
load tia_amp
set pmos_x [expr {$input_x - $source_x}]
set shifted {}
foreach item [lrange $terminals $first_terminal end] {
    lassign $item net x y layer channel
    lappend shifted [list $net [expr {$x + $pmos_x}] $y $layer $channel]
}
set terminals [concat [lrange $terminals 0 [expr {$first_terminal - 1}]] $shifted]

# mim units over the pmos row; the bottom plates of the ota units are VSS and shield it
set capacitors {
    cota0 22.6 ota_out VSS
    cota1 22.6 ota_out VSS
    cmiller 14 buffer_gate buffer_miller
}
set cap_x [expr {$pmos_x - 1.0}]
set cap_places {}
foreach {name size top bottom} $capacitors {
    generate tia_amp_$name cap_mim_m3_1 [list w $size l $size] tia_amp
    set origin_x [expr {$cap_x + $size / 2 + 0.93}]
    lappend cap_places $name $size $top $bottom $origin_x
    set cap_x [expr {$origin_x + $size / 2 + 0.93 + 1.5}]
    lappend risers [expr {$origin_x - 0.73}] [expr {$origin_x + $size / 2 + 0.67}]
}

# two channels of metal3 tracks, packed from the left
# nmos risers end in the lower channel and pmos risers in the upper one, so metal2
# risers never meet; a net in both channels gets a metal4 bridge
proc spans {channel extra} {
    set spans [dict create]
    foreach item [concat $::terminals $extra] {
        lassign $item net x y layer side
        if {$side ne $channel} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    return $spans
}

proc assign {spans} {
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
    return [list $tracks [llength $ends]]
}

# the pmos and capacitor terminals above still carry their row's y, only x counts here
foreach {name size top bottom origin_x} $cap_places {
    lappend capacitor_terminals [list $top [expr {$origin_x - 0.73}] 0 m4 p] [list $bottom [expr {$origin_x + $size / 2 + 0.67}] 0 m4 p]
}
set lower [spans n {}]
set upper [spans p $capacitor_terminals]
set bridges {}
foreach net [lsort [dict keys $lower]] {
    if {![dict exists $upper $net]} continue
    lassign [dict get $lower $net] low_n high_n
    lassign [dict get $upper $net] low_p high_p
    set target [expr {(max($low_n, $low_p) + min($high_n, $high_p)) / 2}]
    for {set step 0} {1} {incr step} {
        set x [expr {$target + ($step % 2 ? 1 : -1) * ($step / 2) * 0.1}]
        set free 1
        foreach used $risers {
            if {abs($used - $x) < 0.8} {
                set free 0
            }
        }
        if {$free} break
    }
    lappend risers $x
    lappend bridges $net $x
    lappend bridge_terminals [list $net $x 0 m4 n] [list $net $x 0 m4 p]
}
lassign [assign [spans n $bridge_terminals]] lower_tracks lower_count
lassign [assign [spans p [concat $capacitor_terminals $bridge_terminals]]] upper_tracks upper_count

set pitch 0.8
set lower_bottom [expr {$nmos_height + 1.5}]
set upper_bottom [expr {$lower_bottom + $lower_count * $pitch}]
set channel_top [expr {$upper_bottom + $upper_count * $pitch}]
proc track_y {net channel} {
    if {$channel eq "n"} {
        expr {$::lower_bottom + 0.4 + [lindex [dict get $::lower_tracks $net] 0] * $::pitch}
    } else {
        expr {$::upper_bottom + 0.4 + [lindex [dict get $::upper_tracks $net] 0] * $::pitch}
    }
}

# rows in place
set pmos_top [expr {$channel_top + 1.5 + $tallest}]
place tia_amp_nmos 0 0
place tia_amp_pmos $pmos_x $pmos_top
set shifted {}
foreach item $terminals {
    lassign $item net x y layer channel
    if {$channel eq "p"} {
        set y [expr {$y + $pmos_top}]
    }
    lappend shifted [list $net $x $y $layer $channel]
}
set terminals $shifted

# supply rails, 4 um of metal1 over the ring contacts
rect m1 $left -4.0 $nmos_end 0.2
via1 -1.5 0.0
rect m1 $pmos_x [expr {$pmos_top - 0.2}] [expr {$pmos_x + $pmos_width}] [expr {$pmos_top + 4.0}]

set cap_bottom [expr {$channel_top + 1.0}]
foreach {name size top bottom origin_x} $cap_places {
    set origin_y [expr {$cap_bottom + $size / 2 + 0.2}]
    place tia_amp_$name $origin_x $origin_y
    terminal $top [expr {$origin_x - 0.73}] [expr {$origin_y - $size / 2 + 0.6}] m4 p
    terminal $bottom [expr {$origin_x + $size / 2 + 0.67}] [expr {$origin_y - $size / 2 + 0.6}] m4 p
}

# risers of one net closer than the via2 pitch share a via, bridged in metal2,
# unless a riser of another net passes between them
proc crossed {net channel x1 x2 y} {
    foreach item $::terminals {
        lassign $item other x y_terminal layer side
        if {$other eq $net || $layer ne "m2"} continue
        set y_track [track_y $other $side]
        if {$x > min($x1, $x2) - 0.35 && $x < max($x1, $x2) + 0.35
                && $y >= min($y_terminal, $y_track) - 0.4 && $y <= max($y_terminal, $y_track) + 0.4} {
            return 1
        }
    }
    return 0
}

set covered [dict create]
foreach item $terminals {
    lassign $item net x y layer channel
    set y_track [track_y $net $channel]
    if {$layer eq "m4"} {
        rect m4 [expr {$x - 0.2}] [expr {min($y, $y_track)}] [expr {$x + 0.2}] [expr {max($y, $y_track)}]
        via3 $x $y_track
        continue
    }
    rect m2 [expr {$x - 0.1}] [expr {min($y, $y_track)}] [expr {$x + 0.1}] [expr {max($y, $y_track)}]
    set near {}
    if {[dict exists $covered $net$channel]} {
        foreach other [dict get $covered $net$channel] {
            if {abs($other - $x) < 1.0 && ![crossed $net $channel $other $x $y_track]} {
                set near $other
            }
        }
    }
    if {$near eq ""} {
        via2 $x $y_track
    } else {
        rect m2 [expr {min($x, $near) - 0.14}] [expr {$y_track - 0.185}] [expr {max($x, $near) + 0.14}] [expr {$y_track + 0.185}]
    }
    dict lappend covered $net$channel $x
}

foreach {net x} $bridges {
    set low [track_y $net n]
    set high [track_y $net p]
    rect m4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    via3 $x $low
    via3 $x $high
}

foreach {tracks channel} [list $lower_tracks n $upper_tracks p] {
    dict for {net track} $tracks {
        lassign $track index low high
        set y [track_y $net $channel]
        rect m3 [expr {$low - 0.3}] [expr {$y - 0.2}] [expr {$high + 0.3}] [expr {$y + 0.2}]
    }
}

# ports
foreach net {INM INP OUT FB BIAS_TIA_N BIAS_TIA_P ENABLE ENABLE_B} {
    if {[dict exists $lower_tracks $net]} {
        lassign [dict get $lower_tracks $net] index low high
        set y [track_y $net n]
    } else {
        lassign [dict get $upper_tracks $net] index low high
        set y [track_y $net p]
    }
    box values ${low}um ${y}um ${low}um ${y}um
    label $net c m3
}
box values [expr {$left + 1}]um -2um [expr {$left + 1}]um -2um
label VSS c m1
box values ${pmos_x}um [expr {$pmos_top + 2}]um ${pmos_x}um [expr {$pmos_top + 2}]um
label VDD c m1

select top cell
puts "tia_amp bounding box [box values]"
gds write tia_amp.gds
quit -noprompt
