proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2 {kind port}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$kind eq "port"} { port make }
}

# via1 on a vertical metal1 strip (column) or a horizontal one (gate pad)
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
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

proc via3 {x y} {
    box values [expr {$x - 0.16}]um [expr {$y - 0.16}]um [expr {$x + 0.16}]um [expr {$y + 0.16}]um
    sky130::via3_draw
}

proc device {name x y orient type args} {
    set p [sky130::${type}_defaults]
    foreach {key value} $args { dict set p $key $value }
    set cell [magic::gencell_makecell sky130::$type {*}$p]
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
    select clear
}

load lvds_ota
snap internal

# rows: input pair and tail, mirror and pull-up, then the two Cc halves
set ym 9.5
set yc 24.5
set xc 11.03
set xt -8.0
set xu 6.5
# metal1 on two sides of each guard ring only, because vias on all four collide at the corners (mcon.2)
set ring {viagt 100 viagb 100}

# fingers D A B B A D, A = xm1 (VCMS) and B = xm2 (VREF)
device xpair 0 0 "" sky130_fd_pr__nfet_01v8 w 8 l 1 nf 6 {*}$ring
# fingers D A B B A D, A = xm3 (diode) and B = xm4
device xmirror 0 $ym "" sky130_fd_pr__pfet_01v8_lvt w 4 l 0.5 nf 6 {*}$ring
device xtail $xt 0 "" sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 1 {*}$ring
device xpullup $xu $ym "" sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 {*}$ring
# the OUTP half is the mirror image of the OUTN half
device xccp [expr {-$xc}] $yc h sky130_fd_pr__cap_mim_m3_1 w 18.6 l 18.6
device xccn $xc $yc "" sky130_fd_pr__cap_mim_m3_1 w 18.6 l 18.6

# columns and gates where the generator puts them for these sizes
set pitch 1.29
for {set k 0} {$k <= 6} {incr k} { set d($k) [expr {-3.87 + $k * $pitch}] }
for {set i 0} {$i <= 5} {incr i} { set g($i) [expr {-3.225 + $i * $pitch}] }
set pad 4.275

# pair drains and sources
foreach k {0 1 5 6} { via1 $d($k) 2.4 }
tag mirror m2 [expr {$d(0) - 0.13}] 2.22 [expr {$d(6) + 0.13}] 2.58 net
via1 $d(3) 0.8
foreach k {2 4} { via1 $d($k) -0.5 }
tag tail m2 [expr {$xt - 0.525}] -0.68 [expr {$d(4) + 0.13}] -0.32 net

# pair gates
foreach i {1 4} { via1 $g($i) $pad pad }
tag VCMS m2 -11.0 [expr {$pad - 0.18}] [expr {$g(4) + 0.13}] [expr {$pad + 0.18}]
foreach i {2 3} { via1 $g($i) -$pad pad }
tag VREF m2 [expr {$g(2) - 0.13}] [expr {-$pad - 0.18}] 11.0 [expr {-$pad + 0.18}]

# a dummy shares its inner diffusion with an A drain, so its gate and outer diffusion
# go to that drain too: it is off at zero gate-source voltage and LVS drops it as shorted
rect m1 [expr {$d(0) - 0.115}] 3.9 [expr {$g(0) - 0.1}] 4.39
rect m1 [expr {$g(5) + 0.1}] 3.9 [expr {$d(6) + 0.115}] 4.39

# tail device, drain on the left
via1 [expr {$xt - 0.395}] -0.5
via1 [expr {$xt + 0.395}] 0.5
rect m2 [expr {$xt + 0.265}] 0.5 [expr {$xt + 0.525}] 1.785
via1 [expr {$xt + 0.395}] 1.785 pad
via1 $xt -1.275 pad
tag VBO m2 -11.0 -1.455 [expr {$xt + 0.13}] -1.095

# VSS between the two p-tap rings
rect m1 [expr {$xt - 0.2}] -4.9 [expr {$xt + 0.2}] -1.67
tag VSS m1 [expr {$xt - 0.2}] -4.9 -4.3 -4.67

set pitch 0.79
for {set k 0} {$k <= 6} {incr k} { set e($k) [expr {-2.37 + $k * $pitch}] }
for {set i 0} {$i <= 5} {incr i} { set h($i) [expr {-1.975 + $i * $pitch}] }

# diode side, both mirror gates
foreach k {0 1 5 6} { via1 $e($k) [expr {$ym + 1.7}] }
foreach i {1 2 3 4} { via1 $h($i) [expr {$ym + 2.32}] pad }
rect m2 -2.72 [expr {$ym + 1.52}] 2.72 [expr {$ym + 2.50}]

# dummies shorted to the mirror node as in the pair
rect m1 [expr {$e(0) - 0.115}] [expr {$ym + 1.52}] [expr {$h(0) + 0.075}] [expr {$ym + 2.435}]
rect m1 [expr {$h(5) - 0.075}] [expr {$ym + 1.52}] [expr {$e(6) + 0.115}] [expr {$ym + 2.435}]

# sources down to the n-tap ring
foreach k {2 4} {
    via1 $e($k) [expr {$ym - 1.2}]
    rect m2 [expr {$e($k) - 0.13}] [expr {$ym - 2.83}] [expr {$e($k) + 0.13}] [expr {$ym - 1.2}]
    via1 $e($k) [expr {$ym - 2.83}] pad
}

# VCTRL from the mirror output to the pull-up drain
via1 $e(3) [expr {$ym + 0.12}]
via1 [expr {$xu - 0.22}] [expr {$ym + 0.12}]
tag VCTRL m2 -0.18 [expr {$ym - 0.06}] [expr {$xu - 0.22 + 0.13}] [expr {$ym + 0.30}]

# pull-up source to its ring, gate out to the right
via1 [expr {$xu + 0.22}] [expr {$ym - 0.35}]
rect m2 [expr {$xu + 0.09}] [expr {$ym - 1.33}] [expr {$xu + 0.35}] [expr {$ym - 0.35}]
via1 [expr {$xu + 0.22}] [expr {$ym - 1.33}] pad
via1 $xu [expr {$ym + 0.82}] pad
rect m1 [expr {$xu - 0.18}] [expr {$ym - 0.95}] [expr {$xu + 0.18}] [expr {$ym - 0.69}]
tag ENBUF m2 [expr {$xu - 0.13}] [expr {$ym + 0.64}] 11.0 [expr {$ym + 1.0}]

# VDD joins the two n-tap rings
rect m1 [expr {$xu - 0.2}] [expr {$ym + 1.215}] [expr {$xu + 0.2}] [expr {$ym + 2.945}]
tag VDD m1 2.8 [expr {$ym + 2.715}] [expr {$xu + 0.2}] [expr {$ym + 2.945}]

# rows joined on metal3, mirror twice so that both sides of the pair see it
foreach x [list $d(1) $d(5)] {
    via2 $x 2.4
    rect m3 [expr {$x - 0.2}] 2.4 [expr {$x + 0.2}] [expr {$ym + 2.0}]
    via2 $x [expr {$ym + 2.0}]
}
via2 0 0.8
via2 0 [expr {$ym + 0.12}]
rect m3 -0.2 0.8 0.2 13.0
via3 0 13.0

# top plates meet on the centre line, bottom plates leave at the outer edges
rect m4 -1.2 12.8 1.2 [expr {$yc + 9.1}]
tag OUTP m3 [expr {-$xc - 10.83}] [expr {$yc - 1.0}] [expr {-$xc - 10.13}] [expr {$yc + 1.0}]
tag OUTN m3 [expr {$xc + 10.13}] [expr {$yc - 1.0}] [expr {$xc + 10.83}] [expr {$yc + 1.0}]

# Top-current limit, right of the pair: the replica and the ILIM pfets in one well over the
# nfet mirror. The replica is the top source's device at its length, in one finger.
set xr 6.46
set yr 5.0
set xn 7.5
set yn -2.0
set xp 16.0
device xreplica $xr $yr "" sky130_fd_pr__pfet_01v8_lvt w 2.8 l 0.5 nf 1 {*}$ring
# fingers D S D, left = xmnd (SENSE diode), right = xmnm (ILIM)
device xsense $xn $yn "" sky130_fd_pr__nfet_01v8 w 4 l 1 nf 2 {*}$ring
# 13 fingers of 1 um: 0 to 11 = xmpy onto VCTRL, 12 = xmpx, the ILIM diode, on the end stripe
device xlimit $xp $yr "" sky130_fd_pr__pfet_01v8 w 1 l 0.5 nf 13 {*}$ring
rect nwell 5.2 2.4 22.4 8.2

# replica: source down to its ring, drain down to the mirror, gate from the top pad on VCTRL
via1 [expr {$xr - 0.395}] [expr {$yr - 0.9}]
rect m2 [expr {$xr - 0.525}] [expr {$yr - 2.23}] [expr {$xr - 0.265}] [expr {$yr - 0.9}]
via1 [expr {$xr - 0.395}] [expr {$yr - 2.23}] pad
via1 [expr {$xr + 0.395}] [expr {$yr - 0.9}]
via1 $xr [expr {$yr + 1.72}] pad

# mirror: gate pads bridged on metal1, SENSE onto the left one, source up to the ring
set s0 [expr {$xn - 1.29}]
set s2 [expr {$xn + 1.29}]
rect m1 [expr {$xn - 0.645}] [expr {$yn + 2.16}] [expr {$xn + 0.645}] [expr {$yn + 2.39}]
via1 [expr {$xn - 0.645}] [expr {$yn + 2.275}] pad
via1 $s0 [expr {$yn + 1.2}]
rect m2 [expr {$s0 - 0.13}] [expr {$yn + 1.2}] [expr {$s0 + 0.13}] [expr {$yn + 2.455}]
rect m2 [expr {$s0 - 0.13}] [expr {$yn + 2.095}] [expr {$xn - 0.515}] [expr {$yn + 2.455}]
tag SENSE m2 [expr {$xr + 0.265}] [expr {$yn + 2.095}] [expr {$xr + 0.525}] [expr {$yr - 0.9}] net
via1 $xn [expr {$yn + 1.2}]
rect m2 [expr {$xn - 0.13}] [expr {$yn + 1.2}] [expr {$xn + 0.13}] [expr {$yn + 2.785}]
via1 $xn [expr {$yn + 2.785}] pad
via1 $s2 [expr {$yn + 1.2}]

# ILIM pfets: sources down to the ring, drains 1 to 11 on VCTRL, gates and drain 13 on ILIM
for {set k 0} {$k <= 13} {incr k} { set f($k) [expr {$xp + ($k - 6.5) * 0.79}] }
for {set k 0} {$k <= 12} {incr k 2} {
    via1 $f($k) [expr {$yr - 0.35}]
    rect m2 [expr {$f($k) - 0.13}] [expr {$yr - 1.33}] [expr {$f($k) + 0.13}] [expr {$yr - 0.35}]
    via1 $f($k) [expr {$yr - 1.33}] pad
}
for {set k 1} {$k <= 13} {incr k 2} { via1 $f($k) [expr {$yr + 0.12}] }
rect m2 [expr {$f(1) - 0.13}] [expr {$yr - 0.01}] [expr {$f(11) + 0.13}] [expr {$yr + 0.25}]
for {set k 0} {$k <= 12} {incr k} { via1 [expr {$f($k) + 0.395}] [expr {$yr + 0.82}] pad }
rect m2 [expr {$f(0) + 0.265}] [expr {$yr + 0.64}] [expr {$f(13) + 0.13}] [expr {$yr + 1.0}]
rect m2 [expr {$f(13) - 0.13}] [expr {$yr + 0.12}] [expr {$f(13) + 0.13}] [expr {$yr + 0.82}]

# ILIM from the mirror drain up to the gate row
rect m2 [expr {$s2 - 0.13}] [expr {$yn + 1.2}] [expr {$s2 + 0.13}] [expr {$yr + 1.0}]
tag ILIM m2 [expr {$s2 - 0.13}] [expr {$yr + 0.64}] [expr {$f(0) + 0.525}] [expr {$yr + 1.0}]

# VCTRL on metal3 from the centre column to the replica gate and the pull-up drains
rect m3 -0.2 1.4 [expr {$f(1) + 0.595}] 1.8
rect m3 [expr {$xr - 0.2}] 1.4 [expr {$xr + 0.2}] [expr {$yr + 1.72}]
via2 $xr [expr {$yr + 1.72}]
rect m3 [expr {$f(1) + 0.195}] 1.4 [expr {$f(1) + 0.595}] [expr {$yr + 0.12}]
via2 [expr {$f(1) + 0.395}] [expr {$yr + 0.12}]

# VDD from the pull-up ring down to the replica ring and across to the ILIM pfets' ring
rect m1 [expr {$xu - 0.1}] [expr {$yr + 2.23}] [expr {$xu + 0.1}] [expr {$ym - 1.33}]
rect m1 [expr {$xr + 0.8}] [expr {$yr + 2.115}] [expr {$f(0) - 0.3}] [expr {$yr + 2.345}]
rect m1 [expr {$f(0) - 0.5}] [expr {$yr + 1.33}] [expr {$f(0) - 0.3}] [expr {$yr + 2.345}]

# VSS along the bottom from the pair's ring to the mirror's
rect m1 4.0 -4.9 [expr {$xn + 0.5}] -4.67

gds write lvds_ota
quit -noprompt
