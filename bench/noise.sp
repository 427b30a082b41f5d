lvds_tx differential output noise, data high, from the clock-recovery corner (rate/1667) to the bit rate
.include ../netlist/lvds_tx.spice
.param ctrace=2p
.include fixture.spice
vensrc ensrc 0 {vdd}
vdatasrc datasrc 0 dc {vdd} ac 1

.control
op
noise v(outp,outn) vdatasrc dec 20 600k 1g
setplot noise2
let output_noise_uv = 1e6*onoise_total
print output_noise_uv
quit
.endc
