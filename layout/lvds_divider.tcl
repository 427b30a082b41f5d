proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

load lvds_divider
snap internal

# strips: dummy, OUTP, OUTN, dummy, one guard ring on VSS
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set p l 20
dict set p nx 4
# metal1 on two ring sides only, because vias on all four collide at the corners (mcon.2)
foreach side {viagl viagr} { dict set p $side 100 }
set strips [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 {*}$p]
box values 0 0 0 0
getcell $strips child 0 0 parent 0 0
identify xstrips
select clear

# strip centres and terminal rows as the generator draws them
set dummy_left -1.245
set outp_x -0.415
set outn_x 0.415
set dummy_right 1.245
set top 11.0
set bottom -11.0

# dummies shorted to the guard ring at both ends
foreach y [list $top $bottom] {
    rect m1 -1.90 [expr {$y - 0.4}] [expr {$dummy_left + 0.125}] [expr {$y + 0.4}]
    rect m1 [expr {$dummy_right - 0.125}] [expr {$y - 0.4}] 1.90 [expr {$y + 0.4}]
}

# common end
tag VCMS m1 [expr {$outp_x - 0.125}] [expr {$bottom - 0.4}] [expr {$outn_x + 0.125}] [expr {$bottom + 0.4}]

# outputs leave upwards on equal metal2
foreach name {OUTP OUTN} x [list $outp_x $outn_x] {
    via1 $x $top
    rect m2 [expr {$x - 0.13}] $top [expr {$x + 0.13}] 13.6
    tag $name m2 [expr {$x - 0.13}] 13.2 [expr {$x + 0.13}] 13.6
}

tag VSS m1 -2.10 -6.0 -1.87 -5.0

gds write lvds_divider
quit -noprompt
