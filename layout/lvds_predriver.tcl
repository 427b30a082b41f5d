# Device sizes as in the schematic, total width and length in um, fingers as drawn. The
# schematic must use the same fingers, because the kit's models are binned by finger width.
array set size {
    in_n {w 2 l 0.15 nf 1}
    in_p {w 5 l 0.15 nf 1}
    a1_n {w 1.65 l 0.15 nf 1}
    a1_p {w 4.1 l 0.15 nf 1}
    tg_n {w 1.5 l 0.15 nf 1}
    tg_p {w 3.75 l 0.15 nf 1}
    2_n {w 2.1 l 0.15 nf 1}
    2_p {w 5.2 l 0.15 nf 1}
    3_n {w 9 l 0.15 nf 2}
    3_p {w 55 l 0.35 nf 10}
    header_p {w 72 l 0.15 nf 12}
    clamp_n {w 0.5 l 0.15 nf 1}
    4_n {w 24 l 0.15 nf 6}
    4_p {w 90 l 0.15 nf 20}
    latch_n {w 3 l 0.15 nf 1}
    latch_p {w 6 l 0.15 nf 1}
    foot_n {w 6 l 0.15 nf 2}
    en_n {w 1 l 0.15 nf 1}
    en_p {w 2 l 0.15 nf 1}
}

# floorplan, um
set rail 2.0
set channel 2.4
set track 0.65
set gap 0.3
set clearance 0.3

proc grid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# one cut of the kit's smallest size, with the kit's metal enclosures
proc via {type x y} {
    set half [dict get {via2 0.14 via3 0.16} $type]
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    sky130::${type}_draw
}

# metal1 up to metal3 or metal4 on a vertical gate bar, metal3 grown to its minimum area
proc stack {x y top} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    via via2 $x $y
    rect m3 [expr {$x - 0.37}] [expr {$y - 0.17}] [expr {$x + 0.37}] [expr {$y + 0.17}]
    if {$top eq "m4"} {
        via via3 $x $y
    }
}

proc finger {size} {
    return [expr {[dict get $size w] / double([dict get $size nf])}]
}

# The generator contacts the fingers of a device below l = 0.26 on alternate ends, and
# single fingers over 4 um are contacted on both to keep the poly delay down. Every other
# device is contacted on its channel side only.
proc both_ends {size} {
    if {[dict get $size nf] > 1} {
        return [expr {[dict get $size l] < 0.26}]
    }
    return [expr {[finger $size] > 4}]
}

# stripe offsets from the device centre as the generator draws them, first stripe
# on the inner side; fingers of one device share stripes at the stretched gate pitch
proc stripes {size} {
    set l [dict get $size l]
    set nf [dict get $size nf]
    if {$nf == 1} {
        set pitch [expr {$l + 0.29}]
    } else {
        set pitch [expr {2 * (ceil(max($l, 0.185) / 0.01 - 1e-6) * 0.005 + 0.145)}]
    }
    set offsets {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend offsets [expr {($i - $nf / 2.0) * $pitch}]
    }
    return $offsets
}

proc outer {size} {
    return [lindex [stripes $size] end]
}

proc device_cell {type size kind} {
    global cells taken
    set params [sky130::${type}_defaults]
    dict set params w [finger $size]
    dict set params l [dict get $size l]
    dict set params nf [dict get $size nf]
    dict set params guard 0
    dict set params topc [expr {[both_ends $size] || $kind eq "n"}]
    dict set params botc [expr {[both_ends $size] || $kind eq "p"}]
    set key $type,$params

    # Magic names a generated cell by a short hash of its parameters and draws a new device
    # into an existing cell of the same name (6/2 um and 24/6 um nfets collide), so a colliding
    # device gets w spelled with more digits.
    if {![info exists cells($key)]} {
        set digits 1
        while {1} {
            set name ${type}_[magic::get_gencell_hash [magic::gencell_defaults $type sky130 $params]]
            if {![info exists taken($name)]} {
                break
            }
            incr digits
            dict set params w [format %.${digits}f [finger $size]]
        }
        set taken($name) 1
        set cells($key) [magic::gencell_makecell sky130::$type {*}$params]
    }
    return $cells($key)
}

# diffusion edges of a device: nfets hang from the channel, pfets stand on it, and the
# stage -1 headers (kind h) stand in their own row above the pfets
proc span {size kind} {
    global n_top p_bottom header_bottom
    if {$kind eq "h"} {
        return [list $header_bottom [expr {$header_bottom + [finger $size]}]]
    }
    if {$kind eq "n"} {
        return [list [expr {$n_top - [finger $size]}] $n_top]
    }
    return [list $p_bottom [expr {$p_bottom + [finger $size]}]]
}

# gate pad rows, channel side first
proc pad_rows {size kind} {
    lassign [span $size $kind] low high
    if {$kind eq "n"} {
        set rows [list [expr {$high + 0.275}] [expr {$low - 0.275}]]
    } else {
        set rows [list [expr {$low - 0.32}] [expr {$high + 0.32}]]
    }
    return [lrange $rows 0 [both_ends $size]]
}

# One device centred on x, sign -1 for the mirror image. Each stripe takes a via
# at its end towards even_y or odd_y and runs there on metal2, so no metal2 lies along
# the fingers. With one contact row the generator moves the diffusion off the cell
# centre, away from that row.
proc device {type size x sign kind even_y odd_y} {
    lassign [span $size $kind] low high
    set centre [expr {($low + $high) / 2}]
    if {![both_ends $size]} {
        set centre [expr {$centre + ($kind eq "n" ? 0.155 : -0.18)}]
    }
    box values 0 0 0 0
    getcell [device_cell $type $size $kind] [expr {$sign < 0 ? "h" : "0"}] child 0 0 \
        parent [grid $x]um [grid $centre]um
    select clear
    set i 0
    foreach offset [stripes $size] {
        set sx [expr {$x + $sign * $offset}]
        set end [expr {$i % 2 ? $odd_y : $even_y}]
        if {$end > $high} {
            set v2 [expr {$high - 0.03}]
            set v1 [expr {$v2 - 0.26}]
        } else {
            set v1 [expr {$low + 0.03}]
            set v2 [expr {$v1 + 0.26}]
        }
        rect m1 [expr {$sx - 0.13}] [expr {$v1 - 0.03}] [expr {$sx + 0.13}] [expr {$v2 + 0.03}]
        rect via1 [expr {$sx - 0.13}] $v1 [expr {$sx + 0.13}] $v2
        rect m2 [expr {$sx - 0.13}] [expr {min($v1 - 0.03, $end)}] [expr {$sx + 0.13}] [expr {max($v2 + 0.03, $end)}]
        incr i
    }
}

# gate straps of a device from its bar at bar_x to the last gate head
proc straps {size kind x sign bar_x} {
    if {[dict get $size nf] == 1} {
        set last [expr {$x + $sign * 0.145}]
    } else {
        set last [expr {$x + $sign * [outer $size]}]
    }
    foreach y [pad_rows $size $kind] {
        rect m1 $bar_x [expr {$y - 0.115}] $last [expr {$y + 0.115}]
    }
}

# the column's gate bar, on its inner side
proc gate_bar {column} {
    global x reach
    return [expr {$x($column) - $reach($column) - 0.45}]
}

# An inverter with sources on the rails and drains into the channel. Both devices
# start at the column's inner side, so the straps from its gate bar stay short.
proc inverter {name column sign {n_source ""} {p_source ""}} {
    global size nfet pfet vss_y vdd_y middle
    if {$n_source eq ""} {
        set n_source $vss_y
    }
    if {$p_source eq ""} {
        set p_source $vdd_y
    }
    set n $size(${name}_n)
    set p $size(${name}_p)
    set bar [expr {$sign * [gate_bar $column]}]
    set nx [expr {$sign * [centre $n $column]}]
    set px [expr {$sign * [centre $p $column]}]
    device $nfet $n $nx $sign n $n_source $middle
    device $pfet $p $px $sign p $p_source $middle
    straps $n n $nx $sign $bar
    straps $p p $px $sign $bar
    set ys [concat [pad_rows $n n] [pad_rows $p p]]
    rect m1 [expr {$bar - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.115}] \
        [expr {$bar + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.115}]
}

# distance of a device centre from the centre line
proc centre {size column} {
    global x reach
    return [expr {$x($column) - $reach($column) + [outer $size]}]
}

proc drain {size column} {
    return [expr {[centre $size $column] + [lindex [stripes $size] 1]}]
}

# first drain stripe of a column
proc first_drain {name column} {
    global size
    return [expr {min([drain $size(${name}_n) $column], [drain $size(${name}_p) $column])}]
}

# output of a column on metal2 along the channel, from its first drain to the next gate bar
proc output {from to sign {gate 1}} {
    global middle
    rect m2 [expr {$sign * ($from - 0.13)}] [expr {$middle - 0.15}] [expr {$sign * ($to + 0.16)}] [expr {$middle + 0.15}]
    if {$gate} {
        rect via1 [expr {$sign * $to - 0.13}] [expr {$middle - 0.13}] [expr {$sign * $to + 0.13}] [expr {$middle + 0.13}]
    }
}

load lvds_predriver

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# columns from the centre line outwards; each column is as wide as its widest device on
# either side. The enable column holds the enable inverter on the A side and the latch footer
# on the B side.
set columns {in enable latch 1 2 3 4}
set members {
    in {in_n in_p} enable {en_n en_p foot_n} latch {latch_n latch_p}
    1 {a1_n a1_p tg_n tg_p} 2 {2_n 2_p} 3 {3_n 3_p} 4 {4_n 4_p}
}
foreach column $columns {
    set widest 0
    foreach name [dict get $members $column] {
        set widest [expr {max($widest, [outer $size($name)])}]
    }
    set reach($column) $widest
    set half($column) [expr {$widest + 0.6}]
}
set x(in) 0
set previous in
foreach column [lrange $columns 1 end] {
    set x($column) [expr {$x($previous) + $half($previous) + $gap + $half($column)}]
    set previous $column
}
set edge [expr {$x(4) + $half(4) + $clearance}]

# rows
set n_tallest 0
set p_tallest 0
foreach name [array names size] {
    if {$name eq "header_p"} {
        continue
    }
    if {[string match *_n $name]} {
        set n_tallest [expr {max($n_tallest, [finger $size($name)])}]
    } else {
        set p_tallest [expr {max($p_tallest, [finger $size($name)])}]
    }
}
set n_top [expr {$rail + $clearance + 0.39 + $n_tallest}]
set p_bottom [expr {$n_top + $channel}]
set bus_y [expr {$p_bottom + $p_tallest + 0.45}]
set header_bottom [expr {$p_bottom + $p_tallest + 1.0}]
set header_top [expr {$header_bottom + [finger $size(header_p)]}]
set enb_y [expr {$header_top + 0.32}]
set vdd_bottom [expr {$header_top + 0.435 + $clearance + 0.1}]
set height [expr {$vdd_bottom + $rail}]
set vss_y [expr {$rail / 2}]
set vdd_y [expr {$vdd_bottom + $rail / 2}]
set middle [expr {($n_top + $p_bottom) / 2}]
set track_a [expr {$middle - $track}]
set track_b [expr {$middle + $track}]

# ENBUF and the latch footer run below the nfets, clear of the VSS rail
set foot_y [expr {$rail + 0.5}]
set enbuf_y [expr {$foot_y + 0.8}]

# input inverter on the centre line, datab on a short metal2 bar under its metal3
inverter in in 1
set in_drains [list [drain $size(in_n) in] [drain $size(in_p) in]]
set in_low [tcl::mathfunc::min {*}$in_drains]
set in_high [tcl::mathfunc::max {*}$in_drains]
rect m2 [expr {$in_low - 0.13}] [expr {$middle - 0.15}] [expr {$in_high + 0.13}] [expr {$middle + 0.15}]

# both paths, the A path to the left
foreach sign {-1 1} own [list $track_a $track_b] other [list $track_b $track_a] {
    inverter latch latch $sign $foot_y
    set foot_x($sign) [expr {$sign * ([centre $size(latch_n) latch] + [lindex [stripes $size(latch_n)] 0])}]
    via via2 $foot_x($sign) $foot_y
    foreach kind {n p} {
        set at [expr {$sign * [drain $size(latch_$kind) latch]}]
        rect m2 [expr {$at - 0.13}] $middle [expr {$at + 0.13}] $own
        via via2 $at $own
    }
    stack [expr {$sign * [gate_bar latch]}] $other m3

    inverter 2 2 $sign
    output [first_drain 2 2] [gate_bar 3] $sign
    inverter 3 3 $sign "" $bus_y
    output [first_drain 3 3] [gate_bar 4] $sign

    # Stage -1 header above the stage -1 pfet, sources up to VDD, drains down to a metal3
    # bus that takes the stage -1 pfet's sources. Gates are contacted at both ends.
    set header $size(header_p)
    set hx [expr {$sign * $x(3)}]
    set hbar [expr {$sign * ($x(3) - [outer $header] - 0.45)}]
    device $pfet $header $hx $sign h $vdd_y $bus_y
    straps $header h $hx $sign $hbar
    lassign [pad_rows $header h] low_pad high_pad
    rect m1 [expr {$hbar - 0.15}] [expr {$low_pad - 0.115}] [expr {$hbar + 0.15}] [expr {$high_pad + 0.115}]
    stack $hbar $enb_y m3
    set bus_ends {}
    set i 0
    foreach offset [stripes $size(3_p)] {
        if {$i % 2 == 0} {
            lappend bus_ends [expr {[centre $size(3_p) 3] + $offset}]
        }
        incr i
    }
    set i 0
    foreach offset [stripes $header] {
        if {$i % 2} {
            lappend bus_ends [expr {$x(3) + $offset}]
        }
        incr i
    }
    foreach end $bus_ends {
        via via2 [expr {$sign * $end}] $bus_y
    }
    set bus_low [expr {$sign * ([tcl::mathfunc::min {*}$bus_ends] - 0.2)}]
    set bus_high [expr {$sign * ([tcl::mathfunc::max {*}$bus_ends] + 0.2)}]
    rect m3 $bus_low [expr {$bus_y - 0.17}] $bus_high [expr {$bus_y + 0.17}]

    # clamp of stage -1 at the outer end of its nfet row, drain on the stage output, gate
    # from the enb line on metal4 through a bar on its outer side
    set clamp $size(clamp_n)
    set cx [expr {$sign * ($x(3) + $reach(3) - [outer $clamp])}]
    set cbar [expr {$sign * ($x(3) + $reach(3) + 0.45)}]
    device $nfet $clamp $cx $sign n $middle $vss_y
    set clamp_pad [lindex [pad_rows $clamp n] 0]
    rect m1 $cbar [expr {$clamp_pad - 0.115}] [expr {$cx - $sign * 0.145}] [expr {$clamp_pad + 0.115}]
    rect m1 [expr {$cbar - 0.15}] [expr {$enbuf_y - 0.18}] [expr {$cbar + 0.15}] [expr {$clamp_pad + 0.115}]
    stack $cbar $enbuf_y m4
    rect m4 [expr {$cbar - 0.2}] [expr {$enbuf_y - 0.2}] [expr {$cbar + 0.2}] [expr {$enb_y + 0.2}]
    via via3 $cbar $enb_y
    set enb_end($sign) $cbar

    # final stage out to the port, and back along the own track to both latch halves
    inverter 4 4 $sign
    set inner [first_drain 4 4]
    output $inner [expr {$edge - 0.5}] $sign 0
    rect m2 [expr {$sign * $inner - 0.13}] $own [expr {$sign * $inner + 0.13}] $middle
    via via2 [expr {$sign * $inner}] $own
    rect m3 [expr {$sign * ($inner + 0.19)}] [expr {$own - 0.17}] [expr {-$sign * ([gate_bar latch] + 0.37)}] [expr {$own + 0.17}]
}

# enable inverter on the A side, its output up to the enb line on metal3 along the top
inverter en enable -1
set en_bar [expr {-[gate_bar enable]}]
set en_pad [lindex [pad_rows $size(en_n) n] 0]
rect m1 [expr {$en_bar - 0.15}] [expr {$enbuf_y - 0.18}] [expr {$en_bar + 0.15}] $en_pad
stack $en_bar $enbuf_y m4
set en_out [expr {-[drain $size(en_n) enable]}]
rect m2 [expr {$en_out - 0.13}] $middle [expr {$en_out + 0.13}] $enb_y
via via2 $en_out $enb_y
rect m3 [expr {$enb_end(-1) - 0.2}] [expr {$enb_y - 0.17}] [expr {$enb_end(1) + 0.2}] [expr {$enb_y + 0.17}]

# latch footer on the B side, drain on the footer line under both latch nfets
set foot $size(foot_n)
set foot_centre [centre $foot enable]
set foot_bar [gate_bar enable]
device $nfet $foot $foot_centre 1 n $vss_y $foot_y
straps $foot n $foot_centre 1 $foot_bar
rect m1 [expr {$foot_bar - 0.15}] [expr {$enbuf_y - 0.18}] [expr {$foot_bar + 0.15}] \
    [expr {[tcl::mathfunc::max {*}[pad_rows $foot n]] + 0.115}]
stack $foot_bar $enbuf_y m4
set i 0
foreach offset [stripes $foot] {
    if {$i % 2} {
        via via2 [expr {$foot_centre + $offset}] $foot_y
    }
    incr i
}
rect m3 [expr {$foot_x(-1) - 0.2}] [expr {$foot_y - 0.17}] [expr {$foot_x(1) + 0.2}] [expr {$foot_y + 0.17}]

# ENBUF on metal4 between the two gate bars, and down to the port at the bottom edge
rect m4 [expr {$en_bar - 0.2}] [expr {$enbuf_y - 0.2}] [expr {$foot_bar + 0.2}] [expr {$enbuf_y + 0.2}]
rect m4 -0.2 0 0.2 [expr {$enbuf_y + 0.2}]
tag ENBUF m4 -0.2 0 0.2 0.4

# first A stage, fed by datab from the centre
inverter a1 1 -1
output [first_drain a1 1] [gate_bar 2] -1
stack [expr {-[gate_bar 1]}] $middle m3

# Transmission gate in the first B stage. Its nfet gate runs out to a metal1 tie up to
# VDD beyond the outer stripe, and its pfet gate to a tie down to VSS on the inner side.
if {[dict get $size(tg_n) nf] != 1 || [dict get $size(tg_p) nf] != 1} {
    error "the transmission gate is drawn with one finger a side"
}
set tg_x $x(1)
set tie_n [expr {$tg_x + $reach(1) + 0.45}]
set tie_p [expr {$tg_x - $reach(1) - 0.45}]
device $nfet $size(tg_n) $tg_x 1 n $middle $middle
device $pfet $size(tg_p) $tg_x 1 p $middle $middle
straps $size(tg_n) n $tg_x -1 $tie_n
straps $size(tg_p) p $tg_x 1 $tie_p
set n_pad [lindex [pad_rows $size(tg_n) n] 0]
set p_pad [lindex [pad_rows $size(tg_p) p] 0]
rect m1 [expr {$tie_n - 0.15}] [expr {$n_pad - 0.115}] [expr {$tie_n + 0.15}] $vdd_y
rect m1 [expr {$tie_p - 0.15}] $vss_y [expr {$tie_p + 0.15}] [expr {$p_pad + 0.115}]

# b1 from the outer stripes to the next gate, datab on the inner stripes
lassign [stripes $size(tg_n)] tg_inner tg_outer
output [expr {$tg_x + $tg_outer}] [gate_bar 2] 1
set datab_x [expr {$tg_x + $tg_inner}]
rect m2 [expr {$datab_x - 0.13}] [expr {$middle - 0.15}] [expr {$datab_x + 0.13}] [expr {$middle + 0.15}]

# datab on metal3 from the input inverter to both first stages
rect m3 [expr {-[gate_bar 1] - 0.37}] [expr {$middle - 0.17}] [expr {$datab_x + 0.19}] [expr {$middle + 0.17}]
via via2 [expr {($in_low + $in_high) / 2}] $middle
via via2 $datab_x $middle

# outputs: metal3 ports at the block edge
foreach sign {-1 1} name {A B} {
    set port [expr {$sign * ($edge - 0.5)}]
    via via2 $port $middle
    tag $name m3 [expr {$sign * $edge}] [expr {$middle - 0.2}] [expr {$sign * ($edge - 0.8)}] [expr {$middle + 0.2}]
}

# rails with their taps
foreach bottom [list 0 $vdd_bottom] type {psd nsd} {
    set top [expr {$bottom + $rail}]
    set y [expr {$bottom + $rail / 2}]
    set contact [dict get {nsd nsc psd psc} $type]
    set span [expr {$edge - 0.3}]
    rect $type -$span [expr {$y - 0.205}] $span [expr {$y + 0.205}]
    rect $contact [expr {-$span + 0.12}] [expr {$y - 0.085}] [expr {$span - 0.12}] [expr {$y + 0.085}]
    rect li [expr {-$span + 0.04}] [expr {$y - 0.085}] [expr {$span - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {-$span + 0.2}] [expr {$y - 0.085}] [expr {$span - 0.2}] [expr {$y + 0.085}]
    foreach layer {m1 m2 m3} {
        rect $layer -$edge $bottom $edge $top
    }
    rect via1 [expr {-$edge + 0.1}] [expr {$bottom + 0.1}] [expr {$edge - 0.1}] [expr {$top - 0.1}]
    rect via2 [expr {-$edge + 0.1}] [expr {$bottom + 0.1}] [expr {$edge - 0.1}] [expr {$top - 0.1}]
}
rect nwell -$edge [expr {$p_bottom - 0.6}] $edge $height

tag VDD m3 -$edge $vdd_bottom $edge $height
tag VSS m3 -$edge 0 $edge $rail

# DATA down on metal4 from the top edge to the far strap of the input pfet
set data_x [gate_bar in]
set data_y [lindex [pad_rows $size(in_p) p] end]
stack $data_x $data_y m4
rect m4 [expr {$data_x - 0.2}] [expr {$data_y - 0.25}] [expr {$data_x + 0.2}] $height
tag DATA m4 [expr {$data_x - 0.2}] [expr {$height - 0.4}] [expr {$data_x + 0.2}] $height

gds write lvds_predriver
quit -noprompt
