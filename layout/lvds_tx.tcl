set leaves {lvds_bias lvds_bridge lvds_decap lvds_divider lvds_ota lvds_predriver}
foreach leaf $leaves {
    gds read $leaf.gds
}

proc grid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

# everything below is in the bridge's own coordinates and shifted at paint time
set shift {0 0}

proc rect {layer x1 y1 x2 y2} {
    lassign $::shift dx dy
    box values [grid [expr {min($x1, $x2) + $dx}]]um [grid [expr {min($y1, $y2) + $dy}]]um \
        [grid [expr {max($x1, $x2) + $dx}]]um [grid [expr {max($y1, $y2) + $dy}]]um
    paint $layer
}

proc name {text layer x1 y1 x2 y2 {index 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $text c $layer
    if {$index} {
        port make $index
    }
}

# via area with both metals around it; the cut arrays are Magic's
array set via_layers {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
array set via_margin {via1 0.06 via2 0.05 via3 0.07 via4 0.32}
proc via {type x1 y1 x2 y2} {
    set margin $::via_margin($type)
    foreach layer $::via_layers($type) {
        rect $layer [expr {min($x1, $x2) - $margin}] [expr {min($y1, $y2) - $margin}] \
            [expr {max($x1, $x2) + $margin}] [expr {max($y1, $y2) + $margin}]
    }
    rect $type $x1 $y1 $x2 $y2
}

# vias from layer a up to layer b on one spot, each area at least the contact's minimum
array set via_size {via1 0.26 via2 0.28 via3 0.32 via4 1.18}
proc stack {x y from to} {
    set order {m1 via1 m2 via2 m3 via3 m4 via4 m5}
    set start [lsearch $order $from]
    set stop [lsearch $order $to]
    for {set k [expr {$start + 1}]} {$k < $stop} {incr k 2} {
        set type [lindex $order $k]
        set half [expr {$::via_size($type) / 2}]
        via $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    # inner landings large enough for the metal3 and metal4 minimum area
    foreach layer [lrange $order [expr {$start + 2}] [expr {$stop - 2}]] {
        if {$layer in {m3 m4}} {
            rect $layer [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
        }
    }
}

# wire of width w along a path of points
proc wire {layer w points} {
    set h [expr {$w / 2.0}]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a x1 y1
        lassign $b x2 y2
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

proc path_length {points} {
    set total 0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a x1 y1
        lassign $b x2 y2
        set total [expr {$total + abs($x2 - $x1) + abs($y2 - $y1)}]
    }
    return $total
}

# leaf outlines and pins, read in each leaf's own coordinates
box values 0 0 1um 1um
set unit [lindex [box values] 2]
proc um {values} {
    return [lmap v $values {expr {$v / double($::unit)}}]
}
foreach leaf $leaves {
    load $leaf
    select top cell
    set outline($leaf) [um [box values]]
    select clear
}
proc leaf_pin {leaf net} {
    load $leaf
    box values 0 0 0 0
    findlabel $net
    set found [um [box values]]
    if {$found eq {0.0 0.0 0.0 0.0}} {
        error "$leaf has no label $net"
    }
    return $found
}
array set pins {}
foreach {leaf nets} {
    lvds_bridge {VDD VSS VCTRL A B OUTP OUTN VBN VBNC ENBUF}
    lvds_bias {VDD VSS IBIAS EN ENBUF VBN VBNC VBO ILIM}
    lvds_predriver {VDD VSS DATA ENBUF A B}
    lvds_divider {OUTP OUTN VCMS VSS}
    lvds_ota {VDD VSS VCMS VREF VCTRL OUTP OUTN VBO ENBUF ILIM}
    lvds_decap {VDD VSS}
} {
    foreach net $nets {
        set pins($leaf,$net) [leaf_pin $leaf $net]
    }
}

# orientations as Magic applies them
proc turn {orient x y} {
    switch $orient {
        0 { return [list $x $y] }
        v { return [list $x [expr {-$y}]] }
        90 { return [list $y [expr {-$x}]] }
        90h { return [list [expr {-$y}] [expr {-$x}]] }
    }
    error "orientation $orient"
}
proc moved {orient at box} {
    lassign $box x1 y1 x2 y2
    lassign $at ox oy
    lassign [turn $orient $x1 $y1] ax ay
    lassign [turn $orient $x2 $y2] bx by
    return [list [expr {min($ax, $bx) + $ox}] [expr {min($ay, $by) + $oy}] \
        [expr {max($ax, $bx) + $ox}] [expr {max($ay, $by) + $oy}]]
}

# floorplan
lassign $outline(lvds_bridge) bridge_x1 bridge_y1 bridge_x2 bridge_y2
set edge [lindex $pins(lvds_bridge,OUTN) 2]
set channel 10.0
set left [expr {-$edge - $channel}]
set right [expr {$edge + 8.76}]

lassign $outline(lvds_bias) bias_x1 bias_y1 bias_x2 bias_y2
# The bias hangs 0.3 um under the tail source bus and joins it on metal3 over its whole width:
# touching metal2 would make one strip over 3 um wide and trip the wide-metal2 spacing.
set bias_gap 0.3
set place(xbias) [list 0 [list [expr {-$edge - $bias_x1}] [expr {$bridge_y1 - $bias_gap - $bias_y2}]]]
set bias_bottom [expr {$bridge_y1 - $bias_gap - $bias_y2 + $bias_y1}]
set predriver_top [expr {$bias_bottom - 1.5}]
lassign $outline(lvds_predriver) pre_x1 pre_y1 pre_x2 pre_y2
set place(xpredriver) [list v [list 0 [expr {$predriver_top + $pre_y1}]]]
set predriver_bottom [expr {$predriver_top - ($pre_y2 - $pre_y1)}]

lassign $outline(lvds_ota) ota_x1 ota_y1 ota_x2 ota_y2
set ota_at [list [expr {$left - $ota_y2}] [expr {$bridge_y2 + $ota_x1}]]
set place(xota) [list 90 $ota_at]
set ota_box [moved 90 $ota_at $outline(lvds_ota)]
lassign $ota_box ota_left ota_bottom ota_right ota_top

# decoupling below the OTA, the band between them carries the OTA's wires
set decap_top [expr {$ota_bottom - 3.8}]
lassign $outline(lvds_decap) dc_x1 dc_y1 dc_x2 dc_y2
set place(xdecap) [list 0 [list [expr {$left - $dc_x2}] [expr {$decap_top - $dc_y2}]]]
set decap_width [expr {$dc_x2 - $dc_x1}]
set decap_height [expr {$dc_y2 - $dc_y1}]
set bottom [expr {min($predriver_bottom - 1.5, $decap_top - $decap_height)}]
set top [expr {$bridge_y2 + 2.4}]
set west [expr {$left - $decap_width}]
set shift [list [expr {-$west}] [expr {-$bottom}]]

# divider left of the OTA, its common end facing the OTA's VCMS
set vcms_y [expr {[lindex $ota_at 1] + 11.46}]
lassign $outline(lvds_divider) dv_x1 dv_y1 dv_x2 dv_y2
set divider_right [expr {$ota_left - 2.55}]
set place(xdivider) [list 90h [list [expr {$divider_right + $dv_y1}] $vcms_y]]
set place(xbridge) {0 {0 0}}

load lvds_tx
snap internal
foreach instance {xbridge xbias xpredriver xota xdivider xdecap} \
        cell {lvds_bridge lvds_bias lvds_predriver lvds_ota lvds_divider lvds_decap} {
    if {![info exists place($instance)]} {
        continue
    }
    lassign $place($instance) orient at
    lassign $at x y
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid [expr {$x + [lindex $shift 0]}]]um \
        [grid [expr {$y + [lindex $shift 1]}]]um
    identify $instance
    select clear
}

# pin of a placed leaf, in bridge coordinates
proc at {instance net} {
    array set cells {xbridge lvds_bridge xbias lvds_bias xpredriver lvds_predriver xota lvds_ota
        xdivider lvds_divider xdecap lvds_decap}
    lassign $::place($instance) orient origin
    return [moved $orient $origin $::pins($cells($instance),$net)]
}
proc mid {box axis} {
    set k [expr {$axis eq "x" ? 0 : 1}]
    return [expr {([lindex $box $k] + [lindex $box [expr {$k + 2}]]) / 2.0}]
}

# supply straps, metal4 in both channels from edge to edge, VSS next to the bridge
set strap 3.16
set vss_in [expr {$edge + 0.5}]
set vss_out [expr {$vss_in + $strap}]
set vdd_in [expr {$vss_out + 1.6}]
set vdd_out [expr {$vdd_in + $strap}]
# The left VDD strap gives up its outer 0.6 um, where VCTRL drops from metal4 to metal2
# 1.34 um clear of the OTA's MIM plates.
set vdd_out_left [expr {$vdd_out - 0.6}]
foreach sign {-1 1} {
    rect m4 [expr {$sign * $vss_in}] $bottom [expr {$sign * $vss_out}] $top
    rect m4 [expr {$sign * $vdd_in}] $bottom [expr {$sign * ($sign < 0 ? $vdd_out_left : $vdd_out)}] $top
}

# metal5: VSS along the core edge, VDD over the predriver and up both channels
set vss5_top [expr {$bottom + 3.5}]
set vdd5_bottom [expr {$vss5_top + 1.6}]
set vdd5_top [expr {$vdd5_bottom + 3.5}]
set left5_top 11.5
rect m5 $west $bottom $right $vss5_top
rect m5 -$vdd_out $vdd5_bottom $vdd_out $vdd5_top
rect m5 $vdd_in $vdd5_bottom $vdd_out $top
rect m5 -$vdd_out $vdd5_bottom -$vdd_in $left5_top
foreach sign {-1 1} {
    set x [expr {$sign * ($vss_in + $vss_out) / 2}]
    via via4 [expr {$x - 1.2}] [expr {$bottom + 0.5}] [expr {$x + 1.2}] [expr {$vss5_top - 0.5}]
    set outer [expr {$sign < 0 ? $vdd_out_left : $vdd_out}]
    set x [expr {$sign * ($vdd_in + $outer) / 2}]
    set w [expr {($outer - $vdd_in) / 2 - 0.35}]
    via via4 [expr {$x - $w}] [expr {$vdd5_bottom + 0.5}] [expr {$x + $w}] [expr {$vdd5_top - 0.5}]
    via via4 [expr {$x - $w}] [expr {$vdd5_top + 1.0}] [expr {$x + $w}] [expr {($sign > 0 ? $top : $left5_top) - 0.5}]
}

# bridge VSS rail into the VSS straps, VDD bus under the VSS straps into the VDD straps
lassign [at xbridge VSS] - rail_y1
set rail_y2 2.6
lassign [at xbridge VDD] - vdd_y1 - vdd_y2
foreach sign {-1 1} {
    set outer [expr {$sign < 0 ? $vdd_out_left : $vdd_out}]
    rect m4 [expr {$sign * $edge}] $rail_y1 [expr {$sign * ($vss_in + 0.5)}] $rail_y2
    rect m3 [expr {$sign * $edge}] $vdd_y1 [expr {$sign * ($outer - 0.2)}] $vdd_y2
    via via3 [expr {$sign * ($vdd_in + 0.2)}] [expr {$vdd_y1 + 0.2}] [expr {$sign * ($outer - 0.3)}] [expr {$vdd_y2 - 0.2}]
}

# predriver supplies: VSS rail (now on top) to the VSS straps on metal4, VDD rail to metal5
set pre_vss [at xpredriver VSS]
set pre_vdd [at xpredriver VDD]
set pre_edge [lindex $pre_vss 2]
foreach sign {-1 1} {
    set inner [expr {$sign * 17.6}]
    set outer [expr {$sign * ($pre_edge - 0.4)}]
    via via3 $inner [expr {[lindex $pre_vss 1] + 0.3}] $outer [expr {[lindex $pre_vss 3] - 0.3}]
    rect m4 $inner [lindex $pre_vss 1] [expr {$sign * ($vss_in + 0.5)}] [lindex $pre_vss 3]
    via via3 $inner [expr {[lindex $pre_vdd 1] + 0.3}] $outer [expr {[lindex $pre_vdd 3] - 0.3}]
    rect m4 $inner $vdd5_bottom $outer [lindex $pre_vdd 3]
    via via4 $inner [expr {$vdd5_bottom + 0.5}] $outer [expr {$vdd5_top - 0.5}]
}

set bias_vss [at xbias VSS]
rect m3 -$edge [lindex $bias_vss 3] [expr {-$edge + $bias_x2 - $bias_x1}] $bridge_y1

# bias VDD pin under the straps to the VDD strap
set bias_vdd [at xbias VDD]
set y [mid $bias_vdd y]
via via2 [expr {-$edge + 0.12}] [expr {$y - 0.2}] [expr {-$edge + 0.42}] [expr {$y + 0.2}]
rect m3 [expr {-$vdd_out_left + 0.2}] [expr {$y - 0.3}] [expr {-$edge + 0.5}] [expr {$y + 0.3}]
via via3 [expr {-$vdd_out_left + 0.3}] [expr {$y - 0.2}] [expr {-$vdd_in - 0.2}] [expr {$y + 0.2}]

# metal2 tracks in the left channel, one a net, nearest the bridge first
set track_pitch 0.6
set k 0
foreach net {VBN VBNC ENBUF ILIM VBO VREF IBIAS EN A} {
    set track($net) [expr {-$edge - 0.45 - $k * $track_pitch}]
    incr k
}
proc track {x y1 y2} {
    rect m2 [expr {$x - 0.14}] [expr {min($y1, $y2) - 0.14}] [expr {$x + 0.14}] [expr {max($y1, $y2) + 0.14}]
}
proc via2_at {x y} {
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via1_at {x y} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# bias pins out along metal3 to their tracks
foreach net {VBN VBNC ENBUF ILIM VBO IBIAS EN} {
    set pin [at xbias $net]
    set y [mid $pin y]
    set bias_y($net) $y
    rect m3 [expr {$track($net) - 0.2}] [lindex $pin 1] [lindex $pin 0] [lindex $pin 3]
    via2_at $track($net) $y
}

# VBN and VBNC into the bridge's gate straps
foreach net {VBN VBNC} {
    set pin [at xbridge $net]
    set y [mid $pin y]
    track $track($net) $bias_y($net) $y
    via1_at $track($net) $y
    rect m1 [expr {$track($net) - 0.13}] [expr {$y - 0.25}] [lindex $pin 2] [expr {$y + 0.25}]
    label $net c m1
}

# EN, IBIAS and VREF to pins on the core edge
foreach net {EN IBIAS} index {3 6} {
    track $track($net) $bias_y($net) [expr {$bottom + 0.2}]
    name $net m2 [expr {$track($net) - 0.14}] $bottom [expr {$track($net) + 0.14}] [expr {$bottom + 0.6}] $index
}
name VREF m2 [expr {$track(VREF) - 0.14}] $bottom [expr {$track(VREF) + 0.14}] [expr {$bottom + 0.6}] 5

# A and B, mirror images from the predriver's edges up the channels to the switch gates
set gate_y [expr {[lindex [at xbridge A] 1] + 0.25}]
set ab_length 0
foreach net {A B} sign {-1 1} {
    set pin [at xpredriver $net]
    set y [mid $pin y]
    set x [expr {$sign * -$track(A)}]
    set reach [expr {$sign < 0 ? [lindex $pin 2] : [lindex $pin 0]}]
    rect m3 [expr {$x + $sign * 0.2}] [lindex $pin 1] $reach [lindex $pin 3]
    via2_at $x $y
    track $x $y $gate_y
    via1_at $x $gate_y
    set gate [at xbridge $net]
    set into [expr {$sign < 0 ? [lindex $gate 2] : [lindex $gate 0]}]
    rect m1 [expr {$x + $sign * 0.13}] [expr {$gate_y - 0.25}] $into [expr {$gate_y + 0.25}]
    label $net c m1
    set length [expr {abs($x - $reach) + abs($gate_y - $y) + abs($into - $x)}]
    puts [format "wire %-2s %.2f um: metal3 %.2f, metal2 %.2f, metal1 %.2f" $net $length \
        [expr {abs($x - $reach)}] [expr {abs($gate_y - $y)}] [expr {abs($into - $x)}]]
}

# ENBUF: down its track to the band over the predriver, across to the right channel and up to
# the bridge's pull-down, with a drop to the predriver's input on metal4
set band_y [expr {$bias_bottom - 0.65}]
set enbuf_right [expr {-$track(A) + $track_pitch}]
track $track(ENBUF) $band_y $bias_y(ENBUF)
via2_at $track(ENBUF) $band_y
rect m3 [expr {$track(ENBUF) - 0.2}] [expr {$band_y - 0.2}] [expr {$enbuf_right + 0.2}] [expr {$band_y + 0.2}]
via2_at $enbuf_right $band_y
set pre_en [at xpredriver ENBUF]
set x [mid $pre_en x]
rect m4 [expr {$x - 0.2}] [lindex $pre_en 1] [expr {$x + 0.2}] [expr {$band_y + 0.3}]
via via3 [expr {$x - 0.16}] [expr {$band_y - 0.16}] [expr {$x + 0.16}] [expr {$band_y + 0.16}]
set pull [at xbridge ENBUF]
set y [mid $pull y]
track $enbuf_right $band_y $y
via1_at $enbuf_right $y
rect m1 [lindex $pull 2] [lindex $pull 1] [expr {$enbuf_right + 0.13}] [lindex $pull 3]
label ENBUF c m1

# DATA from the predriver's metal4 down to a metal3 pin on the core edge
set data [at xpredriver DATA]
set x [mid $data x]
rect m4 [expr {$x - 0.2}] [expr {[lindex $data 1] - 1.0}] [expr {$x + 0.2}] [lindex $data 3]
via via3 [expr {$x - 0.16}] [expr {[lindex $data 1] - 0.9}] [expr {$x + 0.16}] [expr {[lindex $data 1] - 0.5}]
rect m3 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] [expr {[lindex $data 1] - 0.43}]
name DATA m3 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] [expr {$bottom + 0.6}] 4

# OTA band: ENBUF, ILIM, VREF and VBO on metal3 from the channel to the OTA's bottom edge.
# The OTA's own stubs stop inside it, so each is carried out on its own layer first.
proc ota_stub {net layer from to} {
    set pin $::pins(lvds_ota,$net)
    lassign $pin x1 y1 x2 y2
    set local [switch $from {
        right { list $x2 $y1 $to $y2 }
        down { list [expr {$x1}] $to [expr {$x1 + 0.28}] $y2 }
    }]
    lassign [moved 90 $::ota_at $local] a b c d
    rect $layer $a $b $c $d
    return [list $a $b $c $d]
}
set band_rows {ENBUF -1.05 ILIM -1.75 VREF -2.45 VBO -3.15}
set ota_edge [expr {[lindex $outline(lvds_ota) 2] + 0.3}]
foreach {net row} $band_rows {
    set y [expr {$ota_bottom + $row}]
    if {$net eq "VBO"} {
        set x [expr {$ota_left - 0.76}]
    } else {
        set stub [ota_stub $net m2 right $ota_edge]
        set x [mid $stub x]
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.1}] [expr {$x + 0.14}] [lindex $stub 3]
        via2_at $x $y
    }
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$track($net) + 0.2}] [expr {$y + 0.15}]
    if {$net in {ENBUF ILIM VBO}} {
        label $net c m3
    }
    via2_at $track($net) $y
    if {$net eq "VREF"} {
        track $track($net) [expr {$bottom + 0.2}] $y
    } else {
        track $track($net) $bias_y($net) $y
    }
    set row_y($net) $y
}

# VBO up the OTA's left side, VCMS across to the divider, VSS on metal1 to a metal3 riser
set vbo [ota_stub VBO m2 down -5.3]
set x [expr {$ota_left - 0.76}]
rect m3 [expr {$x - 0.15}] [expr {$row_y(VBO) - 0.15}] [expr {$x + 0.15}] [mid $vbo y]
via2_at $x [mid $vbo y]
rect m2 [expr {$x - 0.14}] [lindex $vbo 1] [lindex $vbo 2] [lindex $vbo 3]

lassign $pins(lvds_ota,VCMS) x1 y1 x2 y2
foreach box [list [list [expr {$x1 - 0.6}] $y1 $x1 $y2] [list [expr {$x1 - 0.6}] -5.3 [expr {$x1 - 0.32}] $y2]] {
    eval rect m2 [moved 90 $ota_at $box]
}
set vcms_stub [moved 90 $ota_at [list [expr {$x1 - 0.6}] -5.3 [expr {$x1 - 0.32}] -5.0]]
set dv_vcms [at xdivider VCMS]
set y [mid $dv_vcms y]
rect m1 [lindex $dv_vcms 0] [expr {$y - 0.3}] [expr {[lindex $dv_vcms 2] + 1.0}] [expr {$y + 0.3}]
via1_at [expr {[lindex $dv_vcms 2] + 0.75}] $y
rect m2 [expr {[lindex $dv_vcms 2] + 0.6}] [lindex $vcms_stub 1] [lindex $vcms_stub 2] [lindex $vcms_stub 3]
label VCMS c m2

lassign $pins(lvds_ota,VSS) x1 y1 x2 y2
set vss_stub [moved 90 $ota_at [list $x1 -5.3 [expr {$x1 + 0.4}] $y2]]
eval rect m1 $vss_stub
set riser [expr {$ota_left - 2.05}]
set y [mid $vss_stub y]
rect m1 [expr {$riser - 0.2}] [expr {$y - 0.2}] [lindex $vss_stub 0] [expr {$y + 0.2}]
stack $riser $y m1 m3
set dv_vss [at xdivider VSS]
set y2 [mid $dv_vss y]
rect m1 [lindex $dv_vss 2] [expr {$y2 - 0.25}] [expr {$riser + 0.2}] [expr {$y2 + 0.25}]
stack $riser $y2 m1 m3
set vss_top_y [expr {$ota_top + 0.55}]
rect m3 [expr {$riser - 0.2}] [expr {min($y, $y2) - 0.2}] [expr {$riser + 0.2}] [expr {$vss_top_y + 0.2}]
via2_at $riser $vss_top_y
rect m2 [expr {$riser - 0.14}] [expr {$vss_top_y - 0.15}] [expr {-$vss_in - 0.4}] [expr {$vss_top_y + 0.15}]
stack [expr {-$vss_in - 0.6}] $vss_top_y m2 m4

# OTA VDD on metal1 out of its bottom edge, then metal2 into the channel's VDD strap
set vdd_stub [ota_stub VDD m1 right $ota_edge]
set x [mid $vdd_stub x]
set y [expr {$ota_bottom - 0.2}]
rect m1 [lindex $vdd_stub 0] [expr {$y - 0.2}] [lindex $vdd_stub 2] [lindex $vdd_stub 3]
via1_at $x $y
rect m2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$left + 0.4}] [expr {$y + 0.15}]
stack [expr {$left + 0.3}] $y m2 m4
rect m4 [expr {$left + 0.14}] [expr {$y - 0.35}] [expr {-$vdd_in + 0.2}] [expr {$y + 0.35}]

# VCTRL: the OTA's top-plate strip carried out on metal4, down to metal2 beside the OTA and
# over to the upper gate strap of the top source. It runs between VSS metal2 on both sides
# over a VSS metal1 plate, because an edge coupled into it moves the top current.
set strip [moved 90 $ota_at {-1.2 33.0 1.2 33.6}]
set vctrl_x [expr {$left + 1.54}]
rect m4 [lindex $strip 0] [lindex $strip 1] [expr {$vctrl_x + 0.3}] [lindex $strip 3]
set y0 [mid $strip y]
stack $vctrl_x $y0 m2 m4
set gate [at xbridge VCTRL]
set upper_gate [expr {[mid $gate y] + 23.2}]
set vctrl_end [expr {-$edge - 0.45}]
wire m2 0.3 [list [list $vctrl_x $y0] [list $vctrl_x $upper_gate] [list $vctrl_end $upper_gate]]
via1_at $vctrl_end $upper_gate
rect m1 [expr {$vctrl_end - 0.16}] [expr {$upper_gate - 0.25}] -$edge [expr {$upper_gate + 0.25}]
box values [grid [expr {$vctrl_x + [lindex $shift 0]}]]um [grid [expr {$upper_gate - 2 + [lindex $shift 1]}]]um \
    [grid [expr {$vctrl_x + [lindex $shift 0]}]]um [grid [expr {$upper_gate - 2 + [lindex $shift 1]}]]um
label VCTRL c m2
set shield_end [expr {-$edge - 1.0}]
set low [expr {$y0 - 0.9}]
wire m2 0.28 [list [list [expr {$vctrl_x - 0.6}] $low] [list [expr {$vctrl_x - 0.6}] [expr {$upper_gate + 0.6}]] \
    [list $shield_end [expr {$upper_gate + 0.6}]]]
wire m2 0.28 [list [list [expr {$vctrl_x + 0.6}] $low] [list [expr {$vctrl_x + 0.6}] [expr {$upper_gate - 0.6}]] \
    [list $shield_end [expr {$upper_gate - 0.6}]]]
wire m2 0.28 [list [list [expr {$vctrl_x - 0.6}] $low] [list [expr {$vctrl_x + 0.6}] $low]]
rect m1 [expr {$vctrl_x - 0.74}] [expr {$low - 0.14}] $shield_end [expr {$upper_gate + 0.74}]
foreach y [list [expr {$upper_gate - 0.6}] [expr {$upper_gate + 0.6}]] {
    foreach x [list [expr {-$vss_out + 0.6}] [expr {-$vss_in - 0.8}]] {
        via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        stack $x $y m2 m4
    }
}

# Miller taps: each OTA output pin to metal5 just outside the OTA
proc miller_tap {net sign} {
    set pin [moved 90 $::ota_at $::pins(lvds_ota,$net)]
    lassign $pin x1 y1 x2 y2
    set edge_y [expr {$sign > 0 ? $y2 : $y1}]
    set far [expr {$edge_y + $sign * 1.14}]
    rect m3 $x1 [expr {min($y1, $far)}] $x2 [expr {max($y2, $far)}]
    set plate [expr {$edge_y - $sign * 0.24}]
    set pad_end [expr {$edge_y + $sign * 1.94}]
    rect m4 $x1 [expr {min($plate, $pad_end)}] $x2 [expr {max($plate, $pad_end)}]
    set v [expr {$edge_y + $sign * 0.28}]
    via via3 [expr {$x1 + 0.2}] [expr {$v - 0.16}] [expr {$x2 - 0.2}] [expr {$v + 0.16}]
    set c [expr {$edge_y + $sign * 1.24}]
    set x [expr {($x1 + $x2) / 2}]
    via via4 [expr {$x - 0.59}] [expr {$c - 0.59}] [expr {$x + 0.59}] [expr {$c + 0.59}]
    return [list $x $c]
}
lassign [miller_tap OUTP 1] tap_x outp_tap_y
lassign [miller_tap OUTN -1] - outn_tap_y

# output straps over the bridge, metal5 from the output bus to the pad edge
set out_half 2.0
set out_x 3.6
lassign [at xbridge OUTP] - bus_y1 - bus_y2
set bus_mid [expr {($bus_y1 + $bus_y2) / 2}]
foreach net {OUTP OUTN} sign {-1 1} index {7 8} {
    set x [expr {$sign * $out_x}]
    rect m5 [expr {$x - $out_half}] $bus_y1 [expr {$x + $out_half}] $top
    via via4 [expr {$x - 1.3}] [expr {$bus_mid - 0.59}] [expr {$x + 1.3}] [expr {$bus_mid + 0.59}]
    name $net m5 [expr {$x - $out_half}] [expr {$top - 1.6}] [expr {$x + $out_half}] $top $index
}

# Miller wires of equal length on metal5: OUTN runs under the output bus and turns up into its
# strap, OUTP comes down the channel over the VDD strap and crosses to its strap at the height
# that matches the lengths
set miller_w 1.6
set channel_x [expr {-($vdd_in + $vdd_out_left) / 2}]
set outn_y 14.0
set outn_strap_x $out_x
set outn_path [list [list $tap_x $outn_tap_y] [list $tap_x $outn_y] [list $outn_strap_x $outn_y] [list $outn_strap_x $bus_mid]]
set outn_length [path_length $outn_path]
set outp_y [expr {$outp_tap_y - ($outn_length - abs($channel_x - $tap_x) - abs(-$out_x - $channel_x))}]
set outp_path [list [list $tap_x $outp_tap_y] [list $channel_x $outp_tap_y] [list $channel_x $outp_y] [list -$out_x $outp_y]]
# the OUTP wire keeps clear of the output bus, the lower VCTRL gate strap and the VCTRL route
set gate_strap [mid [at xbridge VCTRL] y]
if {abs($outp_y - $gate_strap) < $miller_w / 2 + 1.0 || $outp_y + $miller_w / 2 > $low - 1.0
        || $outp_y - $miller_w / 2 < $bus_y2 + 1.6} {
    error "the OUTP Miller wire would cross at $outp_y"
}
wire m5 $miller_w $outp_path
wire m5 $miller_w $outn_path
puts [format "wire Cc_OUTP %.2f um, Cc_OUTN %.2f um, metal5 %.1f um wide" \
    [path_length $outp_path] $outn_length $miller_w]

# divider taps: OUTP over the OTA's top band, OUTN under its bottom band, both on metal4
set dv_outp [at xdivider OUTP]
set dv_outn [at xdivider OUTN]
set tap_left [expr {[lindex $dv_outp 0] - 1.6}]
foreach net {OUTP OUTN} sign {1 -1} tap_y [list $outp_tap_y $outn_tap_y] {
    set pin [expr {$net eq "OUTP" ? $dv_outp : $dv_outn}]
    set y [mid $pin y]
    set turn [expr {$y + $sign * 1.0}]
    rect m2 [expr {$tap_left - 0.2}] [expr {$y - 0.13}] [lindex $pin 2] [expr {$y + 0.13}]
    rect m2 [expr {$tap_left - 0.14}] [expr {min($y, $turn)}] [expr {$tap_left + 0.14}] [expr {max($y, $turn)}]
    stack $tap_left $turn m2 m4
    set run [expr {$tap_y - $sign * 0.45}]
    wire m4 0.4 [list [list $tap_left $turn] [list $tap_left $run] [list [expr {$tap_x - 0.5}] $run]]
}

# supply pins on both edges, on the metal4 straps
foreach y1 [list $bottom [expr {$top - 1.0}]] {
    foreach sign {-1 1} {
        name VDD m4 [expr {$sign * $vdd_in}] $y1 [expr {$sign * ($sign < 0 ? $vdd_out_left : $vdd_out)}] [expr {$y1 + 1.0}] 1
        name VSS m4 [expr {$sign * $vss_in}] $y1 [expr {$sign * $vss_out}] [expr {$y1 + 1.0}] 2
    }
}

# decoupling: VDD strap on metal4 into the channel's VDD strap, VSS strap up to the metal5 rail
set decap_vdd [at xdecap VDD]
rect m4 [lindex $decap_vdd 2] [lindex $decap_vdd 1] [expr {-$vdd_in - 0.2}] [lindex $decap_vdd 3]
set decap_vss [at xdecap VSS]
set y1 [expr {max([lindex $decap_vss 1], $bottom) + 0.2}]
set y2 [expr {min([lindex $decap_vss 3], $vss5_top) - 0.5}]
if {$y2 - $y1 < 1.18} {
    error "the decoupling's VSS strap misses the metal5 rail"
}
via via4 [expr {[lindex $decap_vss 0] + 1.0}] $y1 [expr {[lindex $decap_vss 2] - 1.0}] $y2

# Drop at the full output current from the drawn geometry, with the sheet and cut values of
# the kit's Magic extraction rules. Each supply side is taken to carry half the current, as
# the bridge's own report assumes, from whichever edge's pins are farther.
set current 3.7e-3
array set sheet {m2 0.125 m3 0.047 m4 0.047 m5 0.029}
array set cut {via2 {3.41 0.04 0.2 0.2} via3 {3.41 0.06 0.2 0.2} via4 {0.38 0.19 0.8 0.8}}
proc array_ohm {type x_len y_len} {
    lassign $::cut($type) ohm border size space
    set count 1
    foreach len [list $x_len $y_len] {
        set count [expr {$count * max(1, int(($len - 2 * $border + $space) / ($size + $space)))}]
    }
    return [expr {$ohm / $count}]
}
proc strap_ohm {length width layers} {
    set conductance 0
    foreach layer $layers {
        set conductance [expr {$conductance + 1.0 / $::sheet($layer)}]
    }
    return [expr {$length / $width / $conductance}]
}
proc report {net strap vias other} {
    set total [expr {($strap + $vias + $other) * 1e3}]
    puts [format "drop %-5s %6.2f mV  (straps %.2f, vias %.2f, bus %.2f)" $net $total \
        [expr {$strap * 1e3}] [expr {$vias * 1e3}] [expr {$other * 1e3}]]
}

set half [expr {$current / 2}]
set vdd_mid [expr {($vdd_y1 + $vdd_y2) / 2}]
set rail_mid [expr {($rail_y1 + $rail_y2) / 2}]
set left_strap [expr {$vdd_out_left - $vdd_in}]
set core_left [expr {[strap_ohm [expr {$vdd_mid - $left5_top}] $left_strap m4] + [strap_ohm [expr {$left5_top - $bottom}] $left_strap {m4 m5}]}]
set core_right [strap_ohm [expr {$vdd_mid - $bottom}] $strap {m4 m5}]
set pad_left [strap_ohm [expr {$top - $vdd_mid}] $left_strap m4]
set pad_right [strap_ohm [expr {$top - $vdd_mid}] $strap {m4 m5}]
set vdd_strap [expr {$half * max($core_left, $core_right, $pad_left, $pad_right)}]
set vdd_vias [expr {$half * [array_ohm via3 [expr {$strap - 0.5}] [expr {$vdd_y2 - $vdd_y1 - 0.4}]]}]
set vdd_stub [expr {$half * [strap_ohm [expr {$vdd_in - $edge}] [expr {$vdd_y2 - $vdd_y1}] m3]}]
report VDD $vdd_strap $vdd_vias $vdd_stub
set vss_strap [expr {$half * [strap_ohm [expr {max($rail_mid - $bottom, $top - $rail_mid)}] $strap m4]}]
report VSS $vss_strap 0 0

# Output bus from its far end to the strap, which overstates the spread of the legs' current,
# then the via4 row and the metal5 strap to the pin on the pad edge.
set bus_ohm [strap_ohm [expr {$edge - $out_x}] [expr {$bus_y2 - $bus_y1}] {m2 m3 m4}]
set out_vias [array_ohm via4 [expr {2.6 + 0.64}] [expr {1.18 + 0.64}]]
set out_strap [strap_ohm [expr {$top - $bus_mid}] [expr {2 * $out_half}] m5]
foreach net {OUTP OUTN} {
    report $net [expr {$current * $out_strap}] [expr {$current * $out_vias}] [expr {$current * $bus_ohm}]
}

# outline
set width [expr {$right - $west}]
set height [expr {$top - $bottom}]
property FIXED_BBOX "0 0 [expr {round($width * $unit)}] [expr {round($height * $unit)}]"
puts [format "outline %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]

# pin directions and uses for the LEF
foreach {net class use} {VDD inout power VSS inout ground EN input signal DATA input signal
        VREF input analog IBIAS input analog OUTP output signal OUTN output signal} {
    port $net class $class
    port $net use $use
}

gds write lvds_tx
lef write lvds_tx -hide
quit -noprompt
