proc grid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2 {kind port}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$kind eq "port"} { port make }
}

# via1 on a vertical metal1 strip (column) or a horizontal one (pad)
proc via1 {x y {m1 column}} {
    if {$m1 eq "column"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    box values [grid [expr {$x - 0.14}]]um [grid [expr {$y - 0.14}]]um [grid [expr {$x + 0.14}]]um [grid [expr {$y + 0.14}]]um
    sky130::via2_draw
}

proc device {name type x y args} {
    set p [sky130::${type}_defaults]
    foreach {key value} $args { dict set p $key $value }
    set cell [magic::gencell_makecell sky130::$type {*}$p]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

load lvds_bias
snap internal

# Every current here is 50 uA or less, so every wire is drawn at minimum width.
# NMOS ring tops on y = 0 under the VSS bus, PMOS ring bottoms on row2 over the VDD
# bus, and one metal3 track a net in between, reached by metal2 drops.
set row2 -27.4
set nets {ENB EN ENBUF VBN IBIAS REF VBNC PGATE VBO ILIM}
set k 0
foreach net $nets {
    set track($net) [expr {-9.4 - 0.8 * $k}]
    set drops($net) {}
    incr k
}

proc drop {net x y} {
    global track drops
    rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $track($net)
    via2 $x $track($net)
    lappend drops($net) $x
}

# single finger under the VSS bus: source left and up, drain right and down, gate
# strapped from its bottom pad to a via left of the ring
proc nmos {name left w l drain gate {source VSS}} {
    set half [expr {$l / 2.0 + 0.8}]
    set x [expr {$left + $half}]
    set y [expr {-$w / 2.0 - 0.87}]
    device $name sky130_fd_pr__nfet_01v8 $x $y w $w l $l viagt 100
    set d [expr {$l / 2.0 + 0.145}]
    set bottom [expr {$y - $w / 2.0 + 0.18}]
    if {$source eq "VSS"} {
        set top [expr {$y + $w / 2.0 - 0.18}]
        via1 [expr {$x - $d}] $top
        rect m2 [expr {$x - $d - 0.13}] $top [expr {$x - $d + 0.13}] 0.5
        via1 [expr {$x + $d}] $bottom
    } else {
        # both stripes drop, so their vias are staggered and narrow in x
        via1 [expr {$x - $d}] $y pad
        drop $source [expr {$x - $d}] $y
        via1 [expr {$x + $d}] $bottom pad
    }
    drop $drain [expr {$x + $d}] $bottom
    set pad [expr {$y - $w / 2.0 - 0.275}]
    # the unused pad of a short gate is below the metal1 minimum area on its own
    set spare [expr {$y + $w / 2.0 + 0.275}]
    rect m1 [expr {$x - 0.2}] [expr {$spare - 0.115}] [expr {$x + 0.2}] [expr {$spare + 0.115}]
    set slot [expr {$left - 0.6}]
    rect m1 $slot [expr {$pad - 0.115}] $x [expr {$pad + 0.115}]
    via1 $slot $pad pad
    drop $gate $slot $pad
    return [expr {$left + 2 * $half + 1.2}]
}

# the same over the VDD bus, gate from its top pad
proc pmos {name left w l drain gate} {
    global row2
    set half [expr {$l / 2.0 + 0.8}]
    set x [expr {$left + $half}]
    set y [expr {$row2 + $w / 2.0 + 0.915}]
    device $name sky130_fd_pr__pfet_01v8 $x $y w $w l $l viagb 100
    set d [expr {$l / 2.0 + 0.145}]
    set bottom [expr {$y - $w / 2.0 + 0.18}]
    set top [expr {$y + $w / 2.0 - 0.18}]
    via1 [expr {$x - $d}] $bottom
    rect m2 [expr {$x - $d - 0.13}] [expr {$row2 - 0.5}] [expr {$x - $d + 0.13}] $bottom
    via1 [expr {$x + $d}] $top
    drop $drain [expr {$x + $d}] $top
    set pad [expr {$y + $w / 2.0 + 0.32}]
    set spare [expr {$y - $w / 2.0 - 0.32}]
    rect m1 [expr {$x - 0.2}] [expr {$spare - 0.115}] [expr {$x + 0.2}] [expr {$spare + 0.115}]
    set slot [expr {$left - 0.6}]
    rect m1 $slot [expr {$pad - 0.115}] $x [expr {$pad + 0.115}]
    via1 $slot $pad pad
    drop $gate $slot $pad
    return [expr {$left + 2 * $half + 1.2}]
}

# nmos row
set left 1.2
set left [nmos xinv1n $left 1 0.15 ENB EN]
set left [nmos xinv2n $left 1 0.15 ENBUF ENB]
set left [nmos xdnbn $left 2 0.15 VBN ENB]

# isolation resistor, its upper end led down through the slot on its left
set x [expr {$left + 0.825}]
set y -5.23
device xrvbn sky130_fd_pr__res_high_po_0p35 $x $y l 5 viagt 100
via1 $x [expr {$y + 3.5}]
rect m2 [expr {$left - 0.73}] [expr {$y + 3.37}] $x [expr {$y + 3.63}]
drop IBIAS [expr {$left - 0.6}] [expr {$y + 3.5}]
via1 $x [expr {$y - 3.5}]
drop VBN $x [expr {$y - 3.5}]
set left [expr {$left + 2.85}]

set left [nmos xmc0 $left 2.5 0.15 IBIAS VBNC REF]

# Fingers D T M D at the bridge tail's finger width, length and orientation: T = xmt0
# and M = xmnm share the source stripe, which goes straight up to the VSS bus. Each
# dummy has its gate and outer stripe on the drain beside it, so LVS drops it as shorted.
set x [expr {$left + 2.235}]
set y -3.37
device xtail sky130_fd_pr__nfet_01v8 $x $y w 5 l 0.5 nf 4 viagt 100
for {set k 0} {$k <= 4} {incr k} { set s($k) [expr {$x + ($k - 2) * 0.79}] }
via1 $s(2) [expr {$y + 2.32}]
rect m2 [expr {$s(2) - 0.13}] [expr {$y + 2.32}] [expr {$s(2) + 0.13}] 0.5
foreach k {0 1 3 4} { via1 $s($k) [expr {$y - 2.32}] }
rect m2 $s(0) [expr {$y - 2.45}] $s(1) [expr {$y - 2.19}]
rect m2 $s(3) [expr {$y - 2.45}] $s(4) [expr {$y - 2.19}]
drop REF $s(1) [expr {$y - 2.32}]
drop PGATE $s(3) [expr {$y - 2.32}]
rect m1 [expr {$x - 0.625}] [expr {$y - 2.89}] [expr {$x + 0.625}] [expr {$y - 2.66}]
via1 $x [expr {$y - 2.775}] pad
drop IBIAS $x [expr {$y - 2.775}]
foreach outer {0 4} gate {-1.185 1.185} {
    rect m1 [expr {$s($outer) - 0.115}] [expr {$y + 2.5}] [expr {$s($outer) + 0.115}] [expr {$y + 2.89}]
    rect m1 $s($outer) [expr {$y + 2.66}] [expr {$x + $gate}] [expr {$y + 2.89}]
}
set left [expr {$left + 5.67}]

set left [nmos xmbc $left 1 1 VBNC VBNC]
set left [nmos xdnbc $left 1 0.15 VBNC ENB]
set left [nmos xmbo $left 2 0.5 VBO VBO]
set left [nmos xdnbo $left 1 0.15 VBO ENB]
set width [expr {$left - 0.6}]

# pmos row, the four mirror devices side by side in one well
set left 1.2
set left [pmos xinv1p $left 2 0.15 ENB EN]
set left [pmos xinv2p $left 2 0.15 ENBUF ENB]
set left [pmos xupg $left 1 0.15 PGATE ENBUF]
set left [pmos xmpd $left 10 1 PGATE PGATE]
set left [pmos xmpb $left 9 1 VBNC PGATE]
set left [pmos xmpo $left 3.6 1 VBO PGATE]
set left [pmos xmpl $left 3.6 1 ILIM PGATE]
# one well, as tall as xmpd's
rect nwell 1.02 [expr {$row2 - 0.18}] [expr {$left - 1.02}] [expr {$row2 + 12.01}]

# tracks, ports at the left edge
foreach net $nets {
    set xs [lsort -real $drops($net)]
    set y $track($net)
    if {$net in {ENB REF PGATE}} {
        rect m3 [expr {[lindex $xs 0] - 0.19}] [expr {$y - 0.17}] [expr {[lindex $xs end] + 0.19}] [expr {$y + 0.17}]
        box values [grid [lindex $xs 0]]um [grid $y]um [grid [lindex $xs 0]]um [grid $y]um
        label $net c m3
    } else {
        rect m3 0 [expr {$y - 0.17}] [expr {[lindex $xs end] + 0.19}] [expr {$y + 0.17}]
        tag $net m3 0 [expr {$y - 0.17}] 0.6 [expr {$y + 0.17}]
    }
}

# Supply buses run over the ring strips. VSS is on the top edge, which faces the
# bridge's tail source bus, because the reference takes its ground from that bus.
rect m1 0 -0.2 $width 1.2
foreach layer {m2 m3} { rect $layer 0 0.3 $width 1.2 }
rect via1 0.2 0.4 [expr {$width - 0.2}] 1.1
rect via2 0.2 0.4 [expr {$width - 0.2}] 1.1
tag VSS m3 0 0.3 0.6 1.2
rect m1 0 [expr {$row2 + 0.2}] $width [expr {$row2 - 1.2}]
rect m2 0 [expr {$row2 - 0.3}] $width [expr {$row2 - 1.2}]
rect via1 0.2 [expr {$row2 - 0.4}] [expr {$width - 0.2}] [expr {$row2 - 1.1}]
tag VDD m2 0 [expr {$row2 - 1.2}] 0.6 [expr {$row2 - 0.3}]

gds write lvds_bias
quit -noprompt
