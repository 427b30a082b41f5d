lvds_tx macro static levels in both data states
.include ../netlist/lvds_tx.spice
.param ctrace=2p
.include fixture.spice
vensrc ensrc 0 {vdd}
vdatasrc datasrc 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)

.tran 0.1n 600n 0 1n

.control
save v(outp) v(outn)
run

* data high, then data low
foreach when 290n 590n
  meas tran outp_at find v(outp) at=$when
  meas tran outn_at find v(outn) at=$when
  let vdiff_mv = 1000*abs(outp_at - outn_at)
  let vcm_v = (outp_at + outn_at)/2
  print vdiff_mv vcm_v
end
quit
.endc
