lvds_rx input thresholds and hysteresis over the common-mode range
.include ../netlist/lvds_rx.spice
.param cmfirst=0.3 cmstep=0.1 steps=13
* tcm also covers the start-up after EN, which takes about 110 ns at ss_cold
.param tmove=10n tcm=300n tramp=800n vidtop=50m vidbottom=-150m
.param tstep={tcm+2*tramp}

vsup vdd 0 {vdd}
ibias vdd ibias 50u
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
xdut vdd 0 en inp inn ibias dout lvds_rx
cdout dout 0 50f

* common mode, one step at the start of every tstep while VID sits at vidtop
vcmsrc cm 0 pwl(
+ 0 {cmfirst}
+ {1*tstep} {cmfirst+0*cmstep} {1*tstep+tmove} {cmfirst+1*cmstep}
+ {2*tstep} {cmfirst+1*cmstep} {2*tstep+tmove} {cmfirst+2*cmstep}
+ {3*tstep} {cmfirst+2*cmstep} {3*tstep+tmove} {cmfirst+3*cmstep}
+ {4*tstep} {cmfirst+3*cmstep} {4*tstep+tmove} {cmfirst+4*cmstep}
+ {5*tstep} {cmfirst+4*cmstep} {5*tstep+tmove} {cmfirst+5*cmstep}
+ {6*tstep} {cmfirst+5*cmstep} {6*tstep+tmove} {cmfirst+6*cmstep}
+ {7*tstep} {cmfirst+6*cmstep} {7*tstep+tmove} {cmfirst+7*cmstep}
+ {8*tstep} {cmfirst+7*cmstep} {8*tstep+tmove} {cmfirst+8*cmstep}
+ {9*tstep} {cmfirst+8*cmstep} {9*tstep+tmove} {cmfirst+9*cmstep}
+ {10*tstep} {cmfirst+9*cmstep} {10*tstep+tmove} {cmfirst+10*cmstep}
+ {11*tstep} {cmfirst+10*cmstep} {11*tstep+tmove} {cmfirst+11*cmstep}
+ {12*tstep} {cmfirst+11*cmstep} {12*tstep+tmove} {cmfirst+12*cmstep}
+ )

* VID ramps from vidtop down to vidbottom and back once a step. At 0.25 mV/ns a
* delay of 4 ns near the threshold moves the reading by 1 mV.
vidsrc id 0 pwl(0 {vidtop} {tcm} {vidtop} {tcm+tramp} {vidbottom} {tstep} {vidtop}) r=0
einp inp cm id 0 0.5
einn inn cm id 0 -0.5

* the windows that lvds_rx.post reads
.meas tran step_period param='tstep'
.meas tran ramp_start param='tcm'
.meas tran cm_first param='cmfirst'
.meas tran cm_step param='cmstep'
.meas tran cm_steps param='steps'

.tran 0.1n {steps*tstep} 0 0.5n

.control
set filetype=binary
save v(inp) v(inn) v(dout) v(vdd)
run
write rx_threshold.raw v(inp) v(inn) v(dout) v(vdd)
quit
.endc
