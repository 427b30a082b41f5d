# device sizes, total width and length in um
set mpt {w 2800 l 0.5 nf 140}
set mp {w 250 l 0.15 nf 25}
set mn {w 200 l 0.15 nf 40}
set mnc {w 175 l 0.15 nf 70}
set mnt {w 350 l 0.5 nf 70}
set mpd {w 4 l 2 nf 1}

# floorplan, um
set rail_height 2.6
set gap_tail 2.4
set gap_bot 3.0
set gap_out 3.2
set gap_top 3.2
set gap_vdd 3.2
set leg_gap 1.5
set out_gap 1.2
set clearance 0.3
set top_straps 6
set strap_width 2.0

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

proc finger_width {size} {
    return [expr {[dict get $size w] / double([dict get $size nf])}]
}

# stripe pitch as the generator draws it, the gate stretched to 0.185 and rounded up to the grid
proc pitch {l} {
    return [expr {2 * (ceil(max($l, 0.185) / 0.01 - 1e-6) * 0.005 + 0.145)}]
}

# centre to the outer stripe, where a dummy finger keeps its drawn gate length
proc half_row {size dummies} {
    set l [dict get $size l]
    return [expr {[dict get $size nf] / 2.0 * [pitch $l] + $dummies * ($l + 0.29)}]
}

proc pad_offset {device} {
    return [expr {[string match *pfet* $device] ? 0.32 : 0.275}]
}

proc device_cell {device size args} {
    global cells
    set params [sky130::${device}_defaults]
    dict set params w [finger_width $size]
    dict set params l [dict get $size l]
    dict set params nf [dict get $size nf]
    dict set params guard 0
    foreach {key value} $args {
        dict set params $key $value
    }
    set key "$device $params"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::$device {*}$params]
    }
    return $cells($key)
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
    select clear
}

proc bus {x1 x2 y1 y2 {with_m4 0}} {
    rect m2 $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 $y2
    if {$with_m4} {
        set middle [expr {($y1 + $y2) / 2}]
        rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$middle - 0.1}]
        rect m4 $x1 $y1 $x2 $y2
        rect via3 [expr {$x1 + 0.1}] [expr {$middle + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    } else {
        rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

proc tap_row {type x1 x2 m1_x1 m1_x2 y} {
    set contact [dict get {nsd nsc psd psc} $type]
    rect $type $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 $m1_x1 [expr {$y - 0.145}] $m1_x2 [expr {$y + 0.145}]
}

# tap to the metal4 strap above it
proc via_stack {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.35}] $x2 [expr {$y + 0.35}]
    rect m2 $x1 [expr {$y - 0.35}] $x2 [expr {$y + 0.35}]
    rect m3 $x1 [expr {$y - 0.35}] $x2 [expr {$y + 0.35}]
    foreach via {via1 via2 via3} {
        rect $via [expr {$x1 + 0.1}] [expr {$y - 0.25}] [expr {$x2 - 0.1}] [expr {$y + 0.25}]
    }
}

# One row of fingers centred on (x, y), with sign -1 for a mirrored copy. Stripes of
# the parity in up_parity run into the bus above, the others into the bus below. With
# dummies, one single-finger device at each end shares the outer source stripe, and
# its gate is tied to its own outer stripe in local interconnect.
proc row {device size x y sign up_parity up_bus down_bus dummies} {
    set l [dict get $size l]
    set nf [dict get $size nf]
    set wf [finger_width $size]
    set p [pitch $l]
    set half [expr {$wf / 2}]
    set pad [expr {$half + [pad_offset $device]}]
    set orient [expr {$sign < 0 ? "h" : "0"}]
    place [device_cell $device $size] $x $y $orient

    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [list [expr {$x + $sign * ($i - $nf / 2.0) * $p}] [expr {$i % 2}]]
    }

    set outer [expr {$nf / 2.0 * $p}]
    if {$dummies} {
        if {$nf % 2} {
            error "$device: dummies need an even finger count"
        }
        set offset [expr {$l / 2 + 0.145}]
        foreach side {-1 1} {
            if {$l < 0.26} {
                # single pad, away from the neighbouring finger's pad
                set top [expr {$side < 0}]
                set dummy [device_cell $device [dict create w $wf l $l nf 1] \
                    topc $top botc [expr {1 - $top}] viagate 0]
                set shift [expr {($top ? -1 : 1) * ([pad_offset $device] + 0.035) / 2}]
                set pad_side [expr {$top ? 1 : -1}]
            } else {
                set dummy [device_cell $device [dict create w $wf l $l nf 1] viagate 0]
                set shift 0
                set pad_side 1
            }
            set centre [expr {$x + $side * ($outer + $offset)}]
            set outside [expr {$x + $side * ($outer + 2 * $offset)}]
            place $dummy $centre [expr {$y - $shift}]
            lappend stripes [list $outside 0]

            set pad_y [expr {$y + $pad_side * $pad}]
            rect li [expr {$outside - 0.085}] [expr {$y + $pad_side * ($half - 0.3)}] \
                [expr {$outside + 0.085}] [expr {$pad_y + $pad_side * 0.085}]
            rect li [expr {$outside - $side * 0.085}] [expr {$pad_y - 0.085}] \
                $centre [expr {$pad_y + 0.085}]
        }
        set outer [expr {$outer + 2 * $offset}]
    }

    foreach stripe $stripes {
        lassign $stripe sx parity
        rect m1 [expr {$sx - 0.13}] [expr {$y - $half}] [expr {$sx + 0.13}] [expr {$y + $half}]
        rect via1 [expr {$sx - 0.13}] [expr {$y - $half + 0.05}] [expr {$sx + 0.13}] [expr {$y + $half - 0.05}]
        if {$parity == $up_parity} {
            rect m2 [expr {$sx - 0.13}] [expr {$y - $half}] [expr {$sx + 0.13}] [expr {[lindex $up_bus 0] + 0.3}]
        } else {
            rect m2 [expr {$sx - 0.13}] [expr {[lindex $down_bus 1] - 0.3}] [expr {$sx + 0.13}] [expr {$y + $half}]
        }
    }

    # gate straps over the pads, joined by bars beyond the outer stripes
    set bar_in [expr {$outer + 0.3}]
    set bar_out [expr {$outer + 0.6}]
    foreach side {-1 1} {
        rect m1 [expr {$x - $bar_out}] [expr {$y + $side * ($pad - 0.115)}] \
            [expr {$x + $bar_out}] [expr {$y + $side * ($pad + 0.115)}]
        rect m1 [expr {$x + $side * $bar_in}] [expr {$y - $pad - 0.115}] \
            [expr {$x + $side * $bar_out}] [expr {$y + $pad + 0.115}]
    }
}

load lvds_bridge

set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8

# vertical plan, diffusion edges from the bottom
set wf_mpt [finger_width $mpt]
set wf_mp [finger_width $mp]
set wf_mn [finger_width $mn]
set wf_mnc [finger_width $mnc]
set wf_mnt [finger_width $mnt]

set mnt_bottom [expr {$rail_height + $clearance}]
set mnt_top [expr {$mnt_bottom + $wf_mnt}]
set mnc_bottom [expr {$mnt_top + $gap_tail}]
set mnc_top [expr {$mnc_bottom + $wf_mnc}]
set mn_bottom [expr {$mnc_top + $gap_bot}]
set mn_top [expr {$mn_bottom + $wf_mn}]
set mp_bottom [expr {$mn_top + $gap_out}]
set mp_top [expr {$mp_bottom + $wf_mp}]
set mptl_bottom [expr {$mp_top + $gap_top}]
set mptl_top [expr {$mptl_bottom + $wf_mpt}]
set mptu_bottom [expr {$mptl_top + $gap_vdd}]
set mptu_top [expr {$mptu_bottom + $wf_mpt}]
set height [expr {$mptu_top + $clearance + $rail_height}]

# The top source is split into two rows of 70 fingers, as wide as the tail row, with
# VDD between them. The upper row's drains reach TOP through metal4 straps over the rows.
set mpt_row [dict create w [expr {[dict get $mpt w] / 2}] l [dict get $mpt l] nf [expr {[dict get $mpt nf] / 2}]]

# horizontal plan
set mpt_outer [half_row $mpt_row 1]
set mnt_outer [half_row $mnt 1]
set mnc_outer [half_row $mnc 1]
set mp_half [half_row $mp 0]
set mn_half [half_row $mn 0]
set leg_x [expr {$leg_gap + max($mp_half, $mn_half)}]
set widest [expr {max($mpt_outer, $mnt_outer, $mnc_outer, $leg_x + max($mp_half, $mn_half))}]
set lane_in [expr {$widest + 1.0}]
set lane_out [expr {$widest + 2.0}]
set edge [expr {$widest + 2.8}]
set link_in [expr {$edge - 0.5}]

# buses between the rows, metal2 and metal3
set tail_bus [list [expr {$mnt_top + $clearance}] [expr {$mnc_bottom - $clearance}]]
set bot_bus [list [expr {$mnc_top + $clearance}] [expr {$mn_bottom - $clearance}]]
set out_bus [list [expr {$mn_top + $clearance}] [expr {$mp_bottom - $clearance}]]
set top_bus [list [expr {$mp_top + $clearance}] [expr {$mptl_bottom - $clearance}]]
set vdd_bus [list [expr {$mptl_top + $clearance}] [expr {$mptu_bottom - $clearance}]]
set upper_bus [list [expr {$mptu_top + $clearance}] $height]
set vss_rail [list 0 [expr {$mnt_bottom - $clearance}]]

# rows
set y_mnt [expr {($mnt_bottom + $mnt_top) / 2}]
set y_mnc [expr {($mnc_bottom + $mnc_top) / 2}]
set y_mn [expr {($mn_bottom + $mn_top) / 2}]
set y_mp [expr {($mp_bottom + $mp_top) / 2}]
set y_mptl [expr {($mptl_bottom + $mptl_top) / 2}]
set y_mptu [expr {($mptu_bottom + $mptu_top) / 2}]

row $pfet_lvt $mpt_row 0 $y_mptl 1 0 $vdd_bus $top_bus 1
row $pfet_lvt $mpt_row 0 $y_mptu 1 1 $upper_bus $vdd_bus 1
row $nfet $mnc 0 $y_mnc 1 1 $bot_bus $tail_bus 1
row $nfet $mnt 0 $y_mnt 1 1 $tail_bus $vss_rail 1
foreach sign {-1 1} {
    row $pfet $mp [expr {$sign * $leg_x}] $y_mp $sign 0 $top_bus $out_bus 0
    row $nfet $mn [expr {$sign * $leg_x}] $y_mn $sign 1 $out_bus $bot_bus 0
}

# buses
set top_half [expr {max($mpt_outer, $leg_x + $mp_half) + 0.2}]
set bot_half [expr {max($leg_x + $mn_half, $mnc_outer) + 0.2}]
set tail_half [expr {max($mnc_outer, $mnt_outer) + 0.2}]
bus -$top_half $top_half {*}$top_bus
bus -$top_half $top_half {*}$upper_bus
bus -$edge $edge {*}$vdd_bus
bus -$bot_half $bot_half {*}$bot_bus
bus -$tail_half $tail_half {*}$tail_bus
bus -$edge [expr {-$out_gap / 2}] {*}$out_bus 1
bus [expr {$out_gap / 2}] $edge {*}$out_bus 1

# straps from the upper TOP bus down to the one above the switches
set strap_pitch [expr {2 * $mpt_outer / $top_straps}]
set straps {}
for {set k 0} {$k < $top_straps} {incr k} {
    set x1 [expr {-$mpt_outer + ($k + 0.5) * $strap_pitch - $strap_width / 2}]
    set x2 [expr {$x1 + $strap_width}]
    lappend straps [list $x1 $x2]
    rect m4 $x1 [lindex $top_bus 0] $x2 [lindex $upper_bus 1]
    foreach span [list $top_bus $upper_bus] {
        rect via3 [expr {$x1 + 0.1}] [expr {[lindex $span 0] + 0.1}] [expr {$x2 - 0.1}] [expr {[lindex $span 1] - 0.1}]
    }
}

# taps: psd by the VSS rail and between MNC and MN, nsd above the switches, between the
# top source rows and above them
set tap_vss [expr {$mnt_bottom - [pad_offset $nfet] - 0.56}]
set tap_bot [expr {$mnc_top + $gap_bot / 2}]
set tap_top [expr {$mp_top + $gap_top / 2}]
set tap_vdd [expr {$mptl_top + $gap_vdd / 2}]
set tap_upper [expr {$mptu_top + [pad_offset $pfet] + 0.56}]
set tap_half [expr {$widest + 0.6}]
set tap_mid [expr {$mpt_outer - 0.1}]

lassign $vss_rail bottom top
foreach layer {m2 m3 m4} {
    rect $layer -$edge $bottom $edge $top
}
rect via2 [expr {-$edge + 0.1}] [expr {$tap_vss - 0.95}] [expr {$edge - 0.1}] [expr {$tap_vss - 0.35}]
rect via3 [expr {-$edge + 0.1}] [expr {$bottom + 0.1}] [expr {$edge - 0.1}] [expr {$tap_vss - 1.15}]
set via3_band [expr {$tap_vss - 1.25 - $bottom}]
tap_row psd -$tap_half $tap_half -$tap_half $tap_half $tap_vss
rect via1 [expr {-$tap_half + 0.2}] [expr {$tap_vss - 0.13}] [expr {$tap_half - 0.2}] [expr {$tap_vss + 0.13}]

tap_row nsd -$tap_mid $tap_mid -$tap_mid $tap_mid $tap_vdd
rect via1 [expr {-$tap_mid + 0.2}] [expr {$tap_vdd - 0.13}] [expr {$tap_mid - 0.2}] [expr {$tap_vdd + 0.13}]

# the other taps reach their supply through metal4 at the block sides
tap_row nsd -$tap_half $tap_half -$lane_out $lane_out $tap_upper
tap_row nsd -$tap_half $tap_half -$lane_out $lane_out $tap_top
tap_row psd -$tap_half $tap_half -$lane_out $lane_out $tap_bot
foreach sign {-1 1} {
    set x1 [expr {$sign * $lane_in}]
    set x2 [expr {$sign * $lane_out}]
    via_stack $x1 $x2 $tap_upper
    via_stack $x1 $x2 $tap_top
    via_stack $x1 $x2 $tap_bot
    rect m4 $x1 [expr {$tap_top - 0.35}] $x2 [expr {$tap_upper + 0.35}]
    rect via3 [expr {$x1 + $sign * 0.1}] [expr {[lindex $vdd_bus 0] + 0.1}] [expr {$x2 - $sign * 0.1}] [expr {[lindex $vdd_bus 1] - 0.1}]
    rect m4 $x1 [lindex $vss_rail 1] $x2 [expr {$tap_bot + 0.35}]
}
rect nwell -$edge [expr {$mp_bottom - 1.2}] $edge $height

# gates out to the block edges, A and B joined at both ends of their legs
foreach sign {-1 1} {
    foreach {y outer} [list $y_mptl $mpt_outer $y_mptu $mpt_outer $y_mnc $mnc_outer $y_mnt $mnt_outer] {
        rect m1 [expr {$sign * ($outer + 0.6)}] [expr {$y - 0.25}] [expr {$sign * $edge}] [expr {$y + 0.25}]
    }
    rect m1 [expr {$sign * ($mpt_outer + 0.3)}] $y_mptl [expr {$sign * ($mpt_outer + 0.6)}] $y_mptu
    foreach {y half} [list $y_mp $mp_half $y_mn $mn_half] {
        rect m1 [expr {$sign * ($leg_x + $half + 0.6)}] [expr {$y - 0.25}] [expr {$sign * $edge}] [expr {$y + 0.25}]
    }
    rect m1 [expr {$sign * $edge}] [expr {$y_mn - 0.25}] [expr {$sign * $link_in}] [expr {$y_mp + 0.25}]
    rect m1 [expr {$sign * ($leg_gap - 0.3)}] [expr {$y_mn - 0.25}] [expr {$sign * ($leg_gap - 0.6)}] [expr {$y_mp + 0.25}]
    foreach {y half} [list $y_mp $mp_half $y_mn $mn_half] {
        rect m1 [expr {$sign * ($leg_x - $half - 0.3)}] [expr {$y - 0.25}] [expr {$sign * ($leg_gap - 0.6)}] [expr {$y + 0.25}]
    }
}

# TOP pull-down beyond the right edge, under the tap row above the switches. Its source
# reaches TOP in metal2 below the lane's via stack and its drain the VSS rail in metal3. It
# sinks under 50 uA, so these wires stay out of the drop report.
set wf_mpd [finger_width $mpd]
set x_pd [expr {$edge + 2.4}]
set y_pd [expr {$tap_top - 1.5 - $wf_mpd / 2}]
set pd_bottom [expr {$y_pd - $wf_mpd / 2}]
set pd_pitch [pitch [dict get $mpd l]]
set pd_right [expr {$x_pd + $pd_pitch / 2 + 0.6}]
set source_spur [list [lindex $top_bus 0] [expr {$tap_top - 0.6}]]
set drain_landing [list [expr {$pd_bottom - 1.7}] [expr {$pd_bottom - 0.9}]]
row $pfet $mpd $x_pd $y_pd 1 0 $source_spur $drain_landing 0
set x_source [expr {$x_pd - $pd_pitch / 2}]
set x_drain [expr {$x_pd + $pd_pitch / 2}]
rect m2 [expr {$top_half - 1.0}] [lindex $source_spur 0] [expr {$x_source + 0.13}] [lindex $source_spur 1]
bus [expr {$x_drain - 0.3}] [expr {$x_drain + 0.3}] {*}$drain_landing
rect m3 [expr {$x_drain - 0.3}] [lindex $vss_rail 0] [expr {$x_drain + 0.3}] [lindex $drain_landing 1]
rect m3 $edge [lindex $vss_rail 0] [expr {$x_drain + 0.3}] [lindex $vss_rail 1]
tap_row nsd [expr {$edge + 0.4}] $pd_right $lane_out $pd_right $tap_top
rect nwell [expr {$edge - 0.1}] [expr {$pd_bottom - 0.8}] [expr {$pd_right + 0.4}] [expr {$tap_top + 0.6}]

# ports and probed nets
set left [expr {-$edge}]
tag VDD m3 $left [lindex $vdd_bus 0] [expr {$left + 0.6}] [lindex $vdd_bus 1]
tag VSS m3 $left 0 [expr {$left + 0.6}] 0.6
tag VCTRL m1 $left [expr {$y_mptl - 0.25}] [expr {$left + 0.5}] [expr {$y_mptl + 0.25}]
tag A m1 $left $y_mn [expr {$left + 0.5}] $y_mp
tag B m1 $edge $y_mn [expr {$edge - 0.5}] $y_mp
tag OUTP m3 $left [lindex $out_bus 0] [expr {$left + 0.6}] [lindex $out_bus 1]
tag OUTN m3 $edge [lindex $out_bus 0] [expr {$edge - 0.6}] [lindex $out_bus 1]
tag VBN m1 $left [expr {$y_mnt - 0.25}] [expr {$left + 0.5}] [expr {$y_mnt + 0.25}]
tag VBNC m1 $left [expr {$y_mnc - 0.25}] [expr {$left + 0.5}] [expr {$y_mnc + 0.25}]
tag ENBUF m1 $pd_right [expr {$y_pd - 0.25}] [expr {$pd_right + 0.8}] [expr {$y_pd + 0.25}]
foreach {name span} [list TOP $top_bus BOT $bot_bus TAIL $tail_bus] {
    rect m2 -0.3 [lindex $span 0] 0.3 [lindex $span 1]
    label $name c m2
}

# IR drop at the full output current, from the drawn geometry. Sheet resistance in
# ohm/sq and ohm per cut are the typical values of the SKY130 Magic technology's
# extraction rules, and each via area holds cuts of its size, space and border.
set current 3.7e-3
array set sheet {m1 0.125 m2 0.125 m3 0.047 m4 0.047}
array set cut {mcon {9.3 0 0.17 0.19} via1 {4.5 0.055 0.15 0.17} via2 {3.41 0.04 0.2 0.2} via3 {3.41 0.06 0.2 0.2}}
set values {}
foreach layer {m1 m2 m3 m4} {
    lappend values "$layer $sheet($layer) ohm/sq"
}
foreach via {mcon via1 via2 via3} {
    lappend values "$via [lindex $cut($via) 0] ohm/cut"
}
puts "drop at [expr {$current * 1e3}] mA with [join $values {, }]"

proc parallel {args} {
    set conductance 0
    foreach layer $args {
        set conductance [expr {$conductance + 1.0 / $::sheet($layer)}]
    }
    return [expr {1.0 / $conductance}]
}

# ohms of a cut array filling a drawn via area
proc array_ohm {via x_len y_len} {
    lassign $::cut($via) ohm border size space
    set count 1
    foreach len [list $x_len $y_len] {
        set count [expr {$count * max(1, int(($len - 2 * $border + $space) / ($size + $space)))}]
    }
    return [expr {$ohm / $count}]
}

# Largest voltage difference along a bus of r ohm/um that takes the current in over
# the source spans and gives it out over the sink spans, each span {x1 x2 share}.
proc spread {r sources sinks} {
    set lo 1e9
    set hi -1e9
    foreach span [concat $sources $sinks] {
        set lo [expr {min($lo, [lindex $span 0])}]
        set hi [expr {max($hi, [lindex $span 1])}]
    }
    set steps 2000
    set dx [expr {($hi - $lo) / $steps}]
    set v 0
    set v_min 0
    set v_max 0
    for {set k 0} {$k < $steps} {incr k} {
        set x [expr {$lo + ($k + 0.5) * $dx}]
        set flow 0
        foreach spans [list $sources $sinks] direction {1 -1} {
            foreach span $spans {
                lassign $span x1 x2 share
                if {$x >= $x2} {
                    set part 1
                } elseif {$x <= $x1} {
                    set part 0
                } else {
                    set part [expr {($x - $x1) / ($x2 - $x1)}]
                }
                set flow [expr {$flow + $direction * $share * $part}]
            }
        }
        set v [expr {$v + $flow * $::current * $r * $dx}]
        set v_min [expr {min($v_min, $v)}]
        set v_max [expr {max($v_max, $v)}]
    }
    return [expr {$v_max - $v_min}]
}

# worst stripe of a row: metal2 from the bus to the diffusion, then metal1 and metal2
# along the finger with via1 and mcon rows, two fingers a stripe
proc stripe_drop {size reach} {
    set wf [finger_width $size]
    set share [expr {2.0 / [dict get $size nf]}]
    set ohm [expr {$::sheet(m2) * $reach / 0.26 + [parallel m1 m2] * $wf / 0.26 / 2 \
        + [array_ohm via1 0.26 [expr {$wf - 0.1}]] + [array_ohm mcon 0.17 [expr {$wf - 0.12}]]}]
    return [expr {$::current * $share * $ohm}]
}

proc bus_ohm_per_um {span layers} {
    return [expr {[parallel {*}$layers] / ([lindex $span 1] - [lindex $span 0])}]
}

proc report {net lateral vias stripes} {
    set total [expr {($lateral + $vias + $stripes) * 1e3}]
    puts [format "drop %-5s %6.2f mV  (bus %.2f, vias %.2f, fingers %.2f)" $net $total \
        [expr {$lateral * 1e3}] [expr {$vias * 1e3}] [expr {$stripes * 1e3}]]
}

proc leg {sign half} {
    return [list [expr {$sign * $::leg_x - $half}] [expr {$sign * $::leg_x + $half}] 1]
}

proc bus_vias {span x_len {via via2}} {
    return [expr {$::current * [array_ohm $via $x_len [expr {[lindex $span 1] - [lindex $span 0] - 0.2}]]}]
}

set mpt_span [list -$mpt_outer $mpt_outer 1]
set mnc_span [list -$mnc_outer $mnc_outer 1]
set mnt_span [list -$mnt_outer $mnt_outer 1]
set ends [list [list -$edge -$edge 0.5] [list $edge $edge 0.5]]
set rail_length [expr {2 * $edge - 0.2}]
set vss_vias [expr {$current * ([array_ohm via2 $rail_length 0.6] + [array_ohm via3 $rail_length $via3_band])}]
set out_r [bus_ohm_per_um $out_bus {m2 m3 m4}]
set out_half [list [lindex $out_bus 0] [expr {([lindex $out_bus 0] + [lindex $out_bus 1]) / 2}]]
set out_length [expr {$edge - $out_gap / 2 - 0.2}]
set out_vias [expr {[bus_vias $out_half $out_length] + [bus_vias $out_half $out_length via3]}]

# Each top source row carries half the current. The upper row's half crosses its own bus
# into the straps, the straps and their via3 arrays, and then shares the lower bus.
set row_span [list -$mpt_outer $mpt_outer 0.5]
set strap_share [expr {0.5 / $top_straps}]
set strap_spans {}
foreach strap $straps {
    lappend strap_spans [list {*}$strap $strap_share]
}
set strap_length [expr {([lindex $upper_bus 0] + [lindex $upper_bus 1] - [lindex $top_bus 0] - [lindex $top_bus 1]) / 2}]
set upper_lateral [expr {[spread [bus_ohm_per_um $upper_bus {m2 m3}] [list $row_span] $strap_spans] \
    + $current * $strap_share * $sheet(m4) * $strap_length / $strap_width}]
set upper_vias [expr {0.5 * [bus_vias $upper_bus [expr {2 * $top_half - 0.2}]] + $current * $strap_share \
    * ([array_ohm via3 [expr {$strap_width - 0.2}] [expr {[lindex $upper_bus 1] - [lindex $upper_bus 0] - 0.2}]] \
    + [array_ohm via3 [expr {$strap_width - 0.2}] [expr {[lindex $top_bus 1] - [lindex $top_bus 0] - 0.2}]])}]

set top_lateral 0
set bot_lateral 0
foreach sign {-1 1} {
    set top_lateral [expr {max($top_lateral, [spread [bus_ohm_per_um $top_bus {m2 m3}] [list $row_span {*}$strap_spans] [list [leg $sign $mp_half]]])}]
    set bot_lateral [expr {max($bot_lateral, [spread [bus_ohm_per_um $bot_bus {m2 m3}] [list [leg $sign $mn_half]] [list $mnc_span]])}]
}

report VDD [spread [bus_ohm_per_um $vdd_bus {m2 m3}] $ends [list $mpt_span]] \
    [bus_vias $vdd_bus $rail_length] [stripe_drop $mpt $clearance]
report TOP [expr {$top_lateral + $upper_lateral}] [expr {[bus_vias $top_bus [expr {2 * $top_half - 0.2}]] + $upper_vias}] \
    [expr {[stripe_drop $mpt $clearance] + [stripe_drop $mp $clearance]}]
foreach net {OUTP OUTN} sign {-1 1} {
    set pin [list [list [expr {$sign * $edge}] [expr {$sign * $edge}] 1]]
    set lateral [expr {max([spread $out_r [list [leg $sign $mp_half]] $pin], [spread $out_r $pin [list [leg $sign $mn_half]]])}]
    report $net $lateral $out_vias [expr {max([stripe_drop $mp $clearance], [stripe_drop $mn $clearance])}]
}
report BOT $bot_lateral [bus_vias $bot_bus [expr {2 * $bot_half - 0.2}]] \
    [expr {[stripe_drop $mn $clearance] + [stripe_drop $mnc $clearance]}]
report TAIL [spread [bus_ohm_per_um $tail_bus {m2 m3}] [list $mnc_span] [list $mnt_span]] \
    [bus_vias $tail_bus [expr {2 * $tail_half - 0.2}]] [expr {[stripe_drop $mnc $clearance] + [stripe_drop $mnt $clearance]}]
report VSS [spread [bus_ohm_per_um $vss_rail {m2 m3 m4}] [list $mnt_span] $ends] \
    $vss_vias [stripe_drop $mnt $clearance]

gds write lvds_bridge
quit -noprompt
