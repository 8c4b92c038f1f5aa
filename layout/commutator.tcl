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

# via1 on a source or drain strip, under a met2 bus
proc strip_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# met1 strip over a horizontal li line, with mcon cuts where the li runs
proc li_strap {x1 x2 y spans} {
    rect metal1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    foreach {left right} $spans {
        for {set x [expr {$left + 0.1}]} {$x + 0.27 <= $right} {set x [expr {$x + 0.36}]} {
            rect mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
        }
    }
}

proc device {cell type fingers} {
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w 4 l 0.35 nf $fingers]]
}

# 8 um gates as two 4 um fingers; the 48 um bypass as twelve
device commutator_nfet_pair nfet_01v8_lvt 2
device commutator_nfet_park nfet_01v8_lvt 12
device commutator_pfet_pair pfet_01v8 2
device commutator_pfet_park pfet_01v8 12

load commutator -silent

set pitch 0.64
set bus 0.85
set row_p 12.0
# x of each gate: summing, dump (mirrored), bypass
set places {sum 0 2 dump 3.2 2 park 10.0 12}
set gate_n {sum PHI_S dump PHI_M park PARK}
set gate_p {sum PHI_SB dump PHI_MB park PARK_B}
set outer {sum S dump VMID park VMID}
set x_s -3.0
set x_vmid 15.8
set x_d 17.3

foreach {name x fingers} $places {
    set orientation [expr {$name eq "dump" ? "h" : "0"}]
    set size [expr {$fingers == 2 ? "pair" : "park"}]
    box values 0 0 0 0
    getcell commutator_nfet_$size $orientation child 0 0 parent ${x}um 0um
    getcell commutator_pfet_$size $orientation child 0 0 parent ${x}um ${row_p}um
}

# drains on the upper bus, sources on the lower
foreach {name x fingers} $places {
    for {set i 0} {$i <= $fingers} {incr i} {
        set xs [expr {$x + ($i - $fingers / 2.0) * $pitch}]
        set y [expr {$i % 2 ? $bus : -$bus}]
        strip_via $xs $y
        strip_via $xs [expr {$row_p + $y}]
    }
}
foreach row {0 1} {
    set y0 [expr {$row * $row_p}]
    rect metal2 [expr {$x_s - 0.3}] [expr {$y0 - $bus - 0.25}] 1.0 [expr {$y0 - $bus + 0.25}]
    rect metal2 2.2 [expr {$y0 - $bus - 0.25}] [expr {$x_vmid + 0.3}] [expr {$y0 - $bus + 0.25}]
    rect metal2 -1.0 [expr {$y0 + $bus - 0.25}] [expr {$x_d + 0.3}] [expr {$y0 + $bus + 0.25}]
    foreach {x net} [list $x_s S $x_vmid VMID $x_d D] {
        rect via1 [expr {$x - 0.13}] [expr {$y0 - ($net eq "D" ? -$bus : $bus) - 0.13}] \
            [expr {$x + 0.13}] [expr {$y0 - ($net eq "D" ? -$bus : $bus) + 0.13}]
    }
}
foreach {x net} [list $x_s S $x_vmid VMID $x_d D] {
    rect metal1 [expr {$x - 0.5}] -2.93 [expr {$x + 0.5}] [expr {$row_p + $bus + 0.4}]
    port $net metal1 $x [expr {$row_p / 2}]
}

# gates, joined over their contacts at both ends
set ring_spans {}
foreach {name x fingers} $places {
    set left [expr {$x - ($fingers / 2.0 - 0.5) * $pitch - 0.155}]
    set right [expr {$x + ($fingers / 2.0 - 0.5) * $pitch + 0.155}]
    lappend ring_spans [expr {$left - 0.82}] [expr {$right + 0.82}]
    rect metal1 $left 2.16 $right 2.39
    rect metal1 $left -2.39 $right -2.16
    rect metal1 $left [expr {$row_p - 2.435}] $right [expr {$row_p - 2.205}]
    port [dict get $gate_n $name] metal1 $x 2.275
    rect metal1 $left [expr {$row_p + 2.205}] $right [expr {$row_p + 2.435}]
    port [dict get $gate_p $name] metal1 $x [expr {$row_p + 2.32}]
}

# bodies at VMID through the lower edge of each guard ring
li_strap -1.3 $x_vmid -2.785 $ring_spans
li_strap -1.3 $x_vmid [expr {$row_p - 2.83}] $ring_spans
rect nwell -1.475 [expr {$row_p - 3.095}] 14.675 [expr {$row_p + 3.095}]

# isolated p-well: deep n-well with its n-well ring on VDD
box -3.9um -4.3um 18.0um 4.3um
sky130::deep_nwell_draw
li_strap -3.5 17.6 -4.33 {-3.5 17.6}
port VDD metal1 7.0 -4.33

# substrate ring on VSS around the block
box -6.0um -6.5um 20.0um 17.5um
sky130::subconn_guard_draw
li_strap -5.6 19.6 -6.5 {-5.6 19.6}
port VSS metal1 7.0 -6.5

select top cell
gds write commutator.gds
quit -noprompt
