lvds_tx static levels and headroom in both data states
.include ../netlist/lvds_tx.spice
.param ctrace=2p
.include fixture.spice
vensrc ensrc 0 {vdd}
vdatasrc datasrc 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)

* replicas of one finger of each saturated device, biased by copies of the probed nets,
* because extracted devices are renumbered and cannot be asked for their vdsat
evdd rvdd 0 vdd 0 1
evctrl rvctrl 0 xdut.vctrl 0 1
etop rtop 0 xdut.xbridge.top 0 1
etail rtail 0 xdut.xbridge.tail 0 1
ebot rbot 0 xdut.xbridge.bot 0 1
evbn rvbn 0 xdut.vbn 0 1
evbnc rvbnc 0 xdut.vbnc 0 1
emirror rmirror 0 xdut.xota.mirror 0 1
eotatail rotatail 0 xdut.xota.tail 0 1
evref rvref 0 vref 0 1
esense rsense 0 xdut.xota.sense 0 1
epgate rpgate 0 xdut.xbias.pgate 0 1
xrmpt rtop rvctrl rvdd rvdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrmnt rtail rvbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrmnc rbot rvbnc rtail 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrm4 rvctrl rmirror rvdd rvdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrm2 rvctrl rvref rotatail 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the current limit's replica and reference at their drawn sizes, each read through a 0 V source.
* Both drains sit at the replica's drain level, which is also about where ILIM settles while the limit acts.
vrmr rsense rmrdrain 0
xrmr rmrdrain rvctrl rvdd rvdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
vrmpl rsense rmpldrain 0
xrmpl rmpldrain rpgate rvdd rvdd sky130_fd_pr__pfet_01v8 w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78

.tran 0.1n 600n 0 1n

.control
save i(vrmr) i(vrmpl) v(vdd) v(outp) v(outn) v(xdut.vctrl) v(xdut.xbridge.top) v(xdut.xbridge.bot) v(xdut.xbridge.tail) v(xdut.xota.tail)
save @m.xrmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xrmnt.msky130_fd_pr__nfet_01v8[vdsat] @m.xrmnc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xrm4.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xrm2.msky130_fd_pr__nfet_01v8[vdsat]
run

* headroom of each saturated device
let mpt_sat = v(vdd) - v(xdut.xbridge.top) - abs(@m.xrmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_sat = v(xdut.xbridge.tail) - @m.xrmnt.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_sat = v(xdut.xbridge.bot) - v(xdut.xbridge.tail) - @m.xrmnc.msky130_fd_pr__nfet_01v8[vdsat]
let vctrl_hi = v(vdd) - v(xdut.vctrl) - abs(@m.xrm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vctrl_lo = v(xdut.vctrl) - v(xdut.xota.tail) - @m.xrm2.msky130_fd_pr__nfet_01v8[vdsat]
let high_drop = v(xdut.xbridge.top) - max(v(outp), v(outn))
let limit_ratio = i(vrmr)/i(vrmpl)

* data high, then data low
foreach when 290n 590n
  meas tran outp_at find v(outp) at=$when
  meas tran outn_at find v(outn) at=$when
  meas tran vctrl_at find v(xdut.vctrl) at=$when
  meas tran bot_v find v(xdut.xbridge.bot) at=$when
  meas tran mpt_at find mpt_sat at=$when
  meas tran tail_at find tail_sat at=$when
  meas tran cascode_at find cascode_sat at=$when
  meas tran hi_at find vctrl_hi at=$when
  meas tran lo_at find vctrl_lo at=$when
  meas tran drop_at find high_drop at=$when
  meas tran ratio_at find limit_ratio at=$when
  let vdiff_mv = 1000*abs(outp_at - outn_at)
  let vcm_v = (outp_at + outn_at)/2
  let vctrl_v = vctrl_at
  let mpt_sat_margin_mv = 1000*mpt_at
  let tail_margin_mv = 1000*min(tail_at, cascode_at)
  let vctrl_hi_margin_mv = 1000*hi_at
  let vctrl_lo_margin_mv = 1000*lo_at
  let mp_drop_mv = 1000*drop_at
  let replica_ratio = ratio_at
  print vdiff_mv vcm_v vctrl_v mpt_sat_margin_mv tail_margin_mv vctrl_hi_margin_mv vctrl_lo_margin_mv mp_drop_mv replica_ratio
end
quit
.endc
