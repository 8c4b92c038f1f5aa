# every device stands on y = 0 with its gate contact on top; nets run as metal2 tracks below the row
proc u {x} {expr {int(round($x * 200.0))}}
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc device_cell {type w l} {
    global geometry
    set name [string map {. p} "${type}_w${w}_l${l}"]
    if {[info exists geometry($name)]} {return $name}
    load $name
    set parameters [dict merge [sky130::${type}_defaults] [list w $w l $l nf 1 guard 0 topc 1 botc 0]]
    sky130::${type}_draw $parameters
    if {[string match *cap* $type]} {
        set geometry($name) {}
        return $name
    }
    box values -20000 -20000 20000 20000
    select area [expr {[string match *pfet* $type] ? "pdiff" : "ndiff"}]
    set diffusion [select bbox]
    box values -20000 [expr {[lindex $diffusion 3] + 1}] 20000 20000
    select area metal1
    set pad [select bbox]
    select clear
    set geometry($name) [concat $diffusion $pad]
    return $name
}

# place a device with its source strip at x; returns the x of the next device's source strip
proc device {instance type w l x} {
    global geometry devices cell
    set name [device_cell $type $w $l]
    load $cell
    lassign $geometry($name) dx1 dy1 dx2 dy2 px1 py1 px2 py2
    set tx [expr {[u $x] - $dx1 - 29}]
    set ty [expr {-$dy1}]
    box values $tx $ty $tx $ty
    getcell $name child 0 0
    set drain [expr {$x + ($dx2 - $dx1 - 58) / 200.0}]
    set riser [expr {$drain + 0.5}]
    set devices($instance) [list $x $drain $riser \
        [expr {($px1 + $tx) / 200.0}] [expr {($py1 + $ty) / 200.0}] [expr {($py2 + $ty) / 200.0}]]
    return [expr {$riser + 0.55}]
}

# substrate or well tap column, 2 um tall
proc tap {instance kind x} {
    global devices
    if {$kind eq "n"} {set diffusion nsd; set contact nsc} else {set diffusion psd; set contact psc}
    rect $diffusion [expr {$x - 0.205}] 0 [expr {$x + 0.205}] 2
    rect $contact [expr {$x - 0.085}] 0.12 [expr {$x + 0.085}] 1.88
    rect li [expr {$x - 0.085}] 0.04 [expr {$x + 0.085}] 1.96
    rect mcon [expr {$x - 0.085}] 0.2 [expr {$x + 0.085}] 1.8
    rect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] 1.86
    set devices($instance) [list $x $x $x 0 0 0]
    return [expr {$x + 1.0}]
}

proc track_y {net} {
    global tracks
    return [lindex $tracks($net) 0]
}

proc use {net x} {
    global spans
    if {![info exists spans($net)]} {set spans($net) [list $x $x]}
    lassign $spans($net) low high
    set spans($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.22}] [expr {$y - 0.18}] [expr {$x + 0.22}] [expr {$y + 0.18}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
}

# source or drain strip down to its net's track
proc terminal {instance side net} {
    global devices
    lassign $devices($instance) source drain
    set x [expr {$side eq "s" ? $source : $drain}]
    set y [track_y $net]
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] 0.1
    via1 $x $y
    use $net $x
}

# gate contact across to the riser beside the drain, then down to the track
proc gate {instance net} {
    global devices
    lassign $devices($instance) source drain riser px1 py1 py2
    set y [track_y $net]
    rect m1 $px1 $py1 [expr {$riser + 0.115}] $py2
    rect m1 [expr {$riser - 0.115}] $y [expr {$riser + 0.115}] $py2
    via1 $riser $y
    use $net $riser
}

proc wire {instance s g d} {
    terminal $instance s $s
    gate $instance $g
    terminal $instance d $d
}

proc draw_tracks {} {
    global tracks spans
    foreach net [array names spans] {
        lassign $spans($net) low high
        lassign $tracks($net) y width
        set half [expr {$width / 2.0}]
        rect m2 [expr {$low - 0.4}] [expr {$y - $half}] [expr {$high + 0.4}] [expr {$y + $half}]
    }
}

proc port_label {net} {
    global spans
    lassign $spans($net) low high
    set y [track_y $net]
    box values [u [expr {$low - 0.3}]] [u [expr {$y - 0.1}]] [u [expr {$low - 0.1}]] [u [expr {$y + 0.1}]]
    label $net c metal2
}

