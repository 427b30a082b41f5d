# device sizes as in the schematic, total width and length in um, fingers as drawn
array set size {
    in_n {w 2 l 0.15 nf 1}
    in_p {w 5 l 0.15 nf 1}
    a1_n {w 1.2 l 0.15 nf 1}
    a1_p {w 3 l 0.15 nf 1}
    tg_n {w 1 l 0.15 nf 1}
    tg_p {w 2.5 l 0.15 nf 1}
    2_n {w 2.1 l 0.15 nf 1}
    2_p {w 5.2 l 0.15 nf 1}
    3_n {w 9 l 0.15 nf 1}
    3_p {w 43 l 0.35 nf 5}
    4_n {w 24 l 0.15 nf 3}
    4_p {w 90 l 0.15 nf 9}
    latch_n {w 3 l 0.15 nf 1}
    latch_p {w 6 l 0.15 nf 1}
}

# floorplan, um
set rail 2.0
set channel 2.9
set track 0.7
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

proc device_cell {type size} {
    global cells
    set params [sky130::${type}_defaults]
    dict set params w [finger $size]
    dict set params l [dict get $size l]
    dict set params nf [dict get $size nf]
    dict set params guard 0
    if {![info exists cells($type,$params)]} {
        set cells($type,$params) [magic::gencell_makecell sky130::$type {*}$params]
    }
    return $cells($type,$params)
}

# One device centred on (x, y), with sign -1 for the mirror image. Even stripes run
# on metal2 to even_y and odd ones to odd_y.
proc device {type size x y sign even_y odd_y} {
    set half [expr {[finger $size] / 2}]
    box values 0 0 0 0
    getcell [device_cell $type $size] [expr {$sign < 0 ? "h" : "0"}] child 0 0 \
        parent [grid $x]um [grid $y]um
    select clear
    set i 0
    foreach offset [stripes $size] {
        set sx [expr {$x + $sign * $offset}]
        set end [expr {$i % 2 ? $odd_y : $even_y}]
        rect m1 [expr {$sx - 0.13}] [expr {$y - $half}] [expr {$sx + 0.13}] [expr {$y + $half}]
        rect via1 [expr {$sx - 0.13}] [expr {$y - $half + 0.05}] [expr {$sx + 0.13}] [expr {$y + $half - 0.05}]
        rect m2 [expr {$sx - 0.13}] [expr {min($y - $half, $end)}] [expr {$sx + 0.13}] [expr {max($y + $half, $end)}]
        incr i
    }
}

# gate straps over the pad rows at ys, joined by a bar beyond the outer stripes on each
# of sides (-1 left, 1 right)
proc ring {x outer ys sides} {
    set bar_in [expr {$outer + 0.3}]
    set bar_out [expr {$outer + 0.6}]
    foreach y $ys {
        rect m1 [expr {$x - $bar_out}] [expr {$y - 0.115}] [expr {$x + $bar_out}] [expr {$y + 0.115}]
    }
    foreach side $sides {
        rect m1 [expr {$x + $side * $bar_in}] [expr {[tcl::mathfunc::min {*}$ys] - 0.115}] \
            [expr {$x + $side * $bar_out}] [expr {[tcl::mathfunc::max {*}$ys] + 0.115}]
    }
}

load lvds_predriver

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# columns from the centre line outwards; each path's pair is as wide as its wider side
set columns {in latch 1 2 3 4}
set pairs {in {in in} latch {latch latch} 1 {a1 tg} 2 {2 2} 3 {3 3} 4 {4 4}}
foreach column $columns {
    set widest 0
    foreach name [dict get $pairs $column] {
        foreach kind {n p} {
            set widest [expr {max($widest, [outer $size(${name}_$kind)])}]
        }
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

# rows: nfets hang from the channel, pfets stand on it
set n_tallest 0
set p_tallest 0
foreach name [array names size] {
    if {[string match *_n $name]} {
        set n_tallest [expr {max($n_tallest, [finger $size($name)])}]
    } else {
        set p_tallest [expr {max($p_tallest, [finger $size($name)])}]
    }
}
set n_top [expr {$rail + $clearance + 0.39 + $n_tallest}]
set p_bottom [expr {$n_top + $channel}]
set vdd_bottom [expr {$p_bottom + $p_tallest + 0.435 + $clearance}]
set height [expr {$vdd_bottom + $rail}]
set vss_y [expr {$rail / 2}]
set vdd_y [expr {$vdd_bottom + $rail / 2}]
set bar_bottom [expr {$n_top + 0.5}]
set bar_top [expr {$p_bottom - 0.55}]
set middle [expr {($n_top + $p_bottom) / 2}]
set track_a [expr {$middle - $track}]
set track_b [expr {$middle + $track}]

# pad rows of one column: nfet bottom and top, pfet bottom and top
proc pads {n p} {
    global n_top p_bottom
    set wn [finger $n]
    set wp [finger $p]
    return [list [expr {$n_top - $wn - 0.275}] [expr {$n_top + 0.275}] \
        [expr {$p_bottom - 0.32}] [expr {$p_bottom + $wp + 0.32}]]
}

# an inverter whose sources run to the rails and drains into the channel
proc inverter {name column sign} {
    global size x reach nfet pfet n_top p_bottom vss_y vdd_y middle
    set n $size(${name}_n)
    set p $size(${name}_p)
    set cx [expr {$sign * $x($column)}]
    device $::nfet $n $cx [expr {$n_top - [finger $n] / 2}] $sign $vss_y $middle
    device $::pfet $p $cx [expr {$p_bottom + [finger $p] / 2}] $sign $vdd_y $middle
    ring $cx $reach($column) [pads $n $p] [expr {-$sign}]
}

# Channel bar of an output, from the inner drain stripe out to the next gate. It stays
# clear of the column's own gate bar, because each fF from gate to drain moves the A and
# B skew by several ps at the first stage.
proc drain_offset {name} {
    global size
    return [expr {min([lindex [stripes $size(${name}_n)] 1], [lindex [stripes $size(${name}_p)] 1])}]
}

proc output {name column sign to} {
    global x bar_bottom bar_top
    rect m2 [expr {$sign * ($x($column) + [drain_offset $name] - 0.13)}] $bar_bottom \
        [expr {$sign * $to}] $bar_top
}

proc gate_bar {column} {
    global x reach
    return [expr {$x($column) - $reach($column) - 0.45}]
}

# input inverter on the centre line
inverter in in 1
rect m2 [expr {-$reach(in) - 0.13}] $bar_bottom [expr {$reach(in) + 0.13}] $bar_top

# both paths, the A path to the left
foreach sign {-1 1} {
    inverter latch latch $sign
    output latch latch $sign [expr {$x(latch) + $reach(latch) + 0.13}]
    foreach column {2 3} {
        inverter $column $column $sign
        set next [expr {$column + 1}]
        output $column $column $sign [expr {[gate_bar $next] + 0.15}]
        rect via1 [expr {$sign * [gate_bar $next] - 0.13}] [expr {$bar_bottom + 0.1}] \
            [expr {$sign * [gate_bar $next] + 0.13}] [expr {$bar_top - 0.1}]
    }
    inverter 4 4 $sign
    output 4 4 $sign $edge
    rect via1 [expr {$sign * [gate_bar 4] - 0.13}] [expr {$bar_bottom + 0.1}] \
        [expr {$sign * [gate_bar 4] + 0.13}] [expr {$bar_top - 0.1}]
}

# first A stage, fed at its inner bar
inverter a1 1 -1
output a1 1 -1 [expr {[gate_bar 2] + 0.15}]
rect via1 [expr {-[gate_bar 2] - 0.13}] [expr {$bar_bottom + 0.1}] \
    [expr {-[gate_bar 2] + 0.13}] [expr {$bar_top - 0.1}]

# Transmission gate in the first B stage. Its nfet gate is tied up to VDD and its pfet
# gate down to VSS on metal4, so that both rings stay apart.
if {[dict get $size(tg_n) nf] != 1 || [dict get $size(tg_p) nf] != 1} {
    error "the transmission gate is drawn with one finger a side"
}
set tg_x $x(1)
device $nfet $size(tg_n) $tg_x [expr {$n_top - [finger $size(tg_n)] / 2}] 1 $middle $middle
device $pfet $size(tg_p) $tg_x [expr {$p_bottom + [finger $size(tg_p)] / 2}] 1 $middle $middle
lassign [pads $size(tg_n) $size(tg_p)] n_low n_high p_low p_high
ring $tg_x $reach(1) [list $n_low $n_high] 1
ring $tg_x $reach(1) [list $p_low $p_high] -1
set tie_n [expr {$tg_x + $reach(1) + 0.45}]
set tie_p [expr {$tg_x - $reach(1) - 0.45}]
stack $tie_n $n_low m4
stack $tie_p $p_high m4
rect m4 [expr {$tie_n - 0.2}] [expr {$n_low - 0.25}] [expr {$tie_n + 0.2}] [expr {$vdd_y + 0.25}]
via via3 $tie_n $vdd_y
rect m4 [expr {$tie_p - 0.2}] [expr {$vss_y - 0.25}] [expr {$tie_p + 0.2}] [expr {$p_high + 0.25}]
via via3 $tie_p $vss_y

# b1 from the outer stripes to the next gate, datab on the inner stripes
set tg_offset [lindex [stripes $size(tg_n)] end]
rect m2 [expr {$tg_x + $tg_offset - 0.13}] $bar_bottom [expr {[gate_bar 2] + 0.15}] $bar_top
rect via1 [expr {[gate_bar 2] - 0.13}] [expr {$bar_bottom + 0.1}] \
    [expr {[gate_bar 2] + 0.13}] [expr {$bar_top - 0.1}]
set datab_x [expr {$tg_x - $tg_offset - 0.1}]
rect m2 [expr {$datab_x - 0.25}] $bar_bottom [expr {$tg_x - $tg_offset + 0.13}] $bar_top

# datab on metal3 from the input inverter to both first stages
set a1_pad [expr {-[gate_bar 1]}]
rect m3 [expr {$a1_pad - 0.25}] [expr {$middle - 0.17}] [expr {$datab_x + 0.19}] [expr {$middle + 0.17}]
stack $a1_pad $middle m3
via via2 0 $middle
via via2 $datab_x $middle

# outputs: metal2 and metal3 from the final stage to the block edge
foreach sign {-1 1} name {A B} track [list $track_a $track_b] {
    set inner [expr {$x(4) + [drain_offset 4] - 0.13}]
    rect m3 [expr {$sign * $edge}] $bar_bottom [expr {$sign * $inner}] $bar_top
    rect via2 [expr {$sign * ($edge - 0.1)}] [expr {$bar_bottom + 0.1}] [expr {$sign * ($inner + 0.1)}] [expr {$bar_top - 0.1}]
    tag $name m3 [expr {$sign * $edge}] $bar_bottom [expr {$sign * ($edge - 0.6)}] $bar_top

    # latch taps: own latch half's drains, then the other half's gate
    set far [expr {-[gate_bar latch]}]
    rect m3 [expr {$sign * $inner}] [expr {$track - 0.17}] [expr {$sign * ($far - 0.25)}] [expr {$track + 0.17}]
    via via2 [expr {$sign * ($x(latch) + ([drain_offset latch] + $reach(latch)) / 2)}] $track
    stack [expr {$sign * $far}] $track m3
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

# DATA up on metal4 to the input gate's corner
lassign [pads $size(in_n) $size(in_p)] data_y
set data_x [expr {-$reach(in) - 0.45}]
stack $data_x $data_y m4
rect m4 [expr {$data_x - 0.2}] 0 [expr {$data_x + 0.2}] [expr {$data_y + 0.25}]
tag DATA m4 [expr {$data_x - 0.2}] 0 [expr {$data_x + 0.2}] 0.4

gds write lvds_predriver
quit -noprompt
