proc grid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2 {kind port}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$kind eq "port"} { port make }
}

proc place {type x y args} {
    global cells
    if {![info exists cells($type$args)]} {
        set p [sky130::${type}_defaults]
        foreach {key value} $args { dict set p $key $value }
        set cells($type$args) [magic::gencell_makecell sky130::$type {*}$p]
    }
    box values 0 0 0 0
    getcell $cells($type$args) child 0 0 parent [grid $x]um [grid $y]um
    select clear
}

# via1 onto a vertical metal1 stripe or onto a horizontal rail
proc via {x y {m1 column}} {
    if {$m1 eq "column"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

load lvds_decap
snap internal

# outline, straps and the band that holds the damping resistor
set width 110.0
set height 100.0
set strap 4.5
set bus_low 92.9
set bus_high 95.0
set resistor_low 95.4
set resistor_high 99.6
set resistor_left 5.0
set resistor_right 106.5

# Mos rows: two rows of 8 devices of 5 fingers 44/2 um (one of 6) that share their guard
# rings, so that no n-diffusion lies more than 15 um from a p-tap (LU.2). The ring's mcon
# rows cover 95 % of its top and bottom, because at full cover those of two neighbours
# meet at the shared corner closer than mcon.2 allows.
set wf 44
set l 2
set counts {5 5 5 5 6 5 5 5}
set rows 2
set stripe_vias 11
set pitch [expr {$l + 0.29}]
set row_pitch [expr {$wf + 1.57}]
set y0 [expr {0.2 + $wf / 2 + 0.995}]
set rail [expr {$wf / 2 + 0.275}]
set ring [expr {$wf / 2 + 0.785}]
set span [expr {[tcl::mathop::+ {*}$counts] * $pitch + [llength $counts] * 1.14}]
set edge [expr {($width - $span) / 2}]
set units {}
set joints {}
set gates {}
set stripes {}
foreach nf $counts {
    set xu [expr {$edge + ($nf * $pitch + 1.14) / 2}]
    lappend units $nf $xu
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$xu + ($i - ($nf - 1) / 2.0) * $pitch}]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        lappend stripes [expr {$xu + ($j - $nf / 2.0) * $pitch}]
    }
    set edge [expr {$edge + $nf * $pitch + 1.14}]
    lappend joints $edge
}

# mim plates, 4 columns of 3, above the rows
set mw 25.1
set ml 28.4
set column_pitch [expr {$mw + 2.2}]
set row_gap 1.2
set mim_left 0.5
set mim_low 4.75

# Interleaved metal2 straps, MID over each gate and VSS over each diffusion stripe. The
# kit forbids via2 under a MIM plate (capm.8), so VSS rises to metal3 only in the gaps
# between plate rows and under the VSS strap, and MID only in the bar above the plates.
for {set k 0} {$k < $rows} {incr k} {
    set y [expr {$y0 + $k * $row_pitch}]
    foreach {nf xu} $units {
        place sky130_fd_pr__nfet_01v8 $xu $y w $wf l $l nf $nf viagt 95 viagb 95
        foreach side {-1 1} {
            set yr [expr {$y + $side * $rail}]
            rect m1 [expr {$xu - $nf / 2.0 * $pitch + 0.145}] [expr {$yr - 0.13}] [expr {$xu + $nf / 2.0 * $pitch - 0.145}] [expr {$yr + 0.13}]
        }
    }
    foreach x $stripes {
        for {set t 0} {$t < $stripe_vias} {incr t} {
            via $x [expr {$y + ($t - ($stripe_vias - 1) / 2.0) * ($wf - 2.0) / ($stripe_vias - 1)}]
        }
        via $x [expr {$y - $ring}] pad
        via $x [expr {$y + $ring}] pad
    }
    foreach x $gates {
        via $x [expr {$y - $rail}] pad
        via $x [expr {$y + $rail}] pad
    }
}
set top_ring [expr {$y0 + ($rows - 1) * $row_pitch + $ring}]
foreach x $gates {
    rect m2 [expr {$x - 0.5}] [expr {$y0 - $rail - 0.13}] [expr {$x + 0.5}] $bus_high
}
set gaps [list [expr {($strap - 0.3) / 2}]]
for {set r 1} {$r < 3} {incr r} {
    lappend gaps [expr {$mim_low + $r * ($ml + $row_gap) - $row_gap / 2}]
}
foreach x $stripes {
    rect m2 [expr {$x - 0.5}] 0.3 [expr {$x + 0.5}] [expr {$top_ring + 0.18}]
    foreach gap $gaps {
        box values [grid [expr {$x - 0.14}]]um [grid [expr {$gap - 0.3}]]um [grid [expr {$x + 0.14}]]um [grid [expr {$gap + 0.3}]]um
        sky130::via2_draw
    }
}

# the outer stripes of neighbouring devices share one strap across their ring
foreach x [lrange $joints 0 end-1] {
    rect m2 [expr {$x - 1.07}] 0.3 [expr {$x + 1.07}] [expr {$top_ring + 0.18}]
}
rect m3 0.3 0.3 [expr {$width - 0.3}] [expr {$mim_low + 3 * $ml + 2 * $row_gap + 0.2}]

# plates: bottom on the VSS plane, top plates joined on metal4 up to the MID bar
for {set c 0} {$c < 4} {incr c} {
    set left [expr {$mim_left + $c * $column_pitch}]
    set right [expr {$left + $mw}]
    for {set r 0} {$r < 3} {incr r} {
        set low [expr {$mim_low + $r * ($ml + $row_gap)}]
        place sky130_fd_pr__cap_mim_m3_1 [expr {$left + $mw / 2 + 0.73}] [expr {$low + $ml / 2}] w $mw l $ml
        set next [expr {$r < 2 ? $low + $ml + $row_gap + 0.195 : $bus_low + 0.1}]
        rect m4 [expr {$left + 0.195}] [expr {$low + $ml - 0.195}] [expr {$right - 0.195}] $next
    }
    # bottom-plate contacts down into the VSS strap
    rect m4 [expr {$right + 1.16}] 0 [expr {$right + 1.64}] [expr {$low + $ml + 0.14}]
}

# supply straps
tag VDD m4 0 [expr {$height - $strap}] $width $height
tag VSS m4 0 0 $width $strap
rect via3 0.6 0.6 [expr {$width - 0.6}] [expr {$strap - 0.3}]

# MID: bar on metal4, bus on metal2, joined through a metal3 island kept 1.2 um from the
# plates' metal3 (capm.2b)
set island [expr {$mim_low + 3 * $ml + 2 * $row_gap + 1.45}]
tag MID m4 0.5 $bus_low [expr {$width - 0.5}] $bus_high net
rect m2 0.5 $bus_low [expr {$width - 0.5}] $bus_high
rect m3 0.5 $island [expr {$width - 0.5}] $bus_high
rect via2 0.7 [expr {$island + 0.1}] [expr {$width - 0.7}] [expr {$island + 0.5}]
rect via3 0.7 [expr {$island + 0.7}] [expr {$width - 0.7}] [expr {$bus_high - 0.1}]

# damping resistor on metal2 under the VDD strap, VDD end on the left, MID end down into the bus
rect m2 0.5 $resistor_low [expr {$width - 0.5}] $resistor_high
rect rmetal2 $resistor_left $resistor_low $resistor_right $resistor_high
rect m2 $resistor_right $bus_low [expr {$width - 0.5}] $resistor_high
rect m3 0.5 $resistor_low $resistor_left $resistor_high
rect via2 0.7 [expr {$resistor_low + 0.2}] 2.6 [expr {$resistor_high - 0.2}]
rect via3 2.9 [expr {$resistor_low + 0.2}] [expr {$resistor_left - 0.2}] [expr {$resistor_high - 0.2}]

gds write lvds_decap
quit -noprompt
