lvds_bridge static levels with lvds_bias and a bench common-mode servo

.include ../netlist/lvds_bias.spice
.include ../netlist/lvds_bridge.spice

.param vdd=1.8
.param edge=60p
.param lead={0.2*edge}
.param t_on=100n
.param t_swap=1.2u
.param t_off=2.1u

* supplies, the bridge's own current is read in vbridge
vsupply VDD 0 {vdd}
vbridge VDD VDDBR 0
vss VSS 0 0
ibias VDD IBIAS 50u

* enable through 50 ohm
ven ENSRC VSS pwl(0 0 {t_on} 0 {t_on+100p} {vdd} {t_off} {vdd} {t_off+100p} 0)
ren ENSRC EN 50

* switch gates, the rising side leads by a fifth of an edge so that they cross at 0.6 vdd
va ASRC VSS pwl(0 0 {t_swap-lead} 0 {t_swap-lead+edge} {vdd})
vb BSRC VSS pwl(0 {vdd} {t_swap} {vdd} {t_swap+edge} 0)
ra ASRC A 50
rb BSRC B 50

xbias VDD VSS IBIAS EN ENBUF VBN VBNC VBO VDD lvds_bias
xbridge VDDBR VSS VCTRL A B OUTP OUTN VBN VBNC ENBUF lvds_bridge

* load at each pad
rload OUTP OUTN 100
cpadp OUTP VSS 1p
ctracep OUTP VSS 2p
cpadn OUTN VSS 1p
ctracen OUTN VSS 2p

* ideal common-mode servo in place of lvds_ota, an integrator of about 10 MHz
* loop bandwidth. It holds VCTRL at vdd while ENBUF is low, as the ota's pull-up does.
vref REF VSS 1.2
rhold INT VDDREF 1g
vddref VDDREF VSS {vdd}
cint INT VSS 10p
gservo VSS INT cur='v(ENBUF) > 0.5*vdd ? 80u*((v(OUTP)+v(OUTN))/2 - v(REF)) : 0'
bctrl VCTRL VSS v='v(ENBUF) > 0.5*vdd ? min(max(v(INT), 0), vdd) : vdd'

* replicas of one finger of each saturated device, biased by copies of the bridge nets,
* because extracted devices are renumbered and cannot be asked for their vdsat
evdd rvdd 0 VDDBR 0 1
evctrl rvctrl 0 VCTRL 0 1
etop rtop 0 xbridge.top 0 1
etail rtail 0 xbridge.tail 0 1
ebot rbot 0 xbridge.bot 0 1
evbn rvbn 0 VBN 0 1
evbnc rvbnc 0 VBNC 0 1
xrmpt rtop rvctrl rvdd rvdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrmnt rtail rvbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrmnc rbot rvbnc rtail 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

.tran 1n 4u

.control
save v(VDDBR) v(OUTP) v(OUTN) v(VCTRL) v(xbridge.top) v(xbridge.bot) v(xbridge.tail) i(vbridge)
save @m.xrmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xrmnt.msky130_fd_pr__nfet_01v8[vdsat] @m.xrmnc.msky130_fd_pr__nfet_01v8[vdsat]
run

let vcm = (v(OUTP) + v(OUTN))/2
let vdiff = abs(v(OUTP) - v(OUTN))
let mptsat = v(VDDBR) - v(xbridge.top) - abs(@m.xrmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tsat = v(xbridge.tail) - @m.xrmnt.msky130_fd_pr__nfet_01v8[vdsat]
let csat = v(xbridge.bot) - v(xbridge.tail) - @m.xrmnc.msky130_fd_pr__nfet_01v8[vdsat]
let dropp = v(xbridge.top) - v(OUTP)
let dropn = v(xbridge.top) - v(OUTN)
let lowp = v(OUTP) - v(xbridge.bot)
let lown = v(OUTN) - v(xbridge.bot)

* data high, then data low
foreach state 1 2
  if $state = 1
    set when = 1.15u
    let start = 1.1u
  else
    set when = 2.05u
    let start = 2.0u
  end
  meas tran s_vdiff find vdiff at=$when
  meas tran s_vcm find vcm at=$when
  meas tran s_vctrl find v(VCTRL) at=$when
  meas tran s_current avg i(vbridge) from=$&start to=$when
  meas tran s_mptsat find mptsat at=$when
  meas tran s_bot find v(xbridge.BOT) at=$when
  meas tran s_tsat find tsat at=$when
  meas tran s_csat find csat at=$when
  meas tran s_dropp find dropp at=$when
  meas tran s_dropn find dropn at=$when
  meas tran s_lowp find lowp at=$when
  meas tran s_lown find lown at=$when
  let vdiff_mv = s_vdiff*1000
  let bridge_ma = s_current*1000
  let mpt_sat_margin_mv = s_mptsat*1000
  let tail_margin_mv = 500*(s_tsat + s_csat - abs(s_tsat - s_csat))
  let mp_drop_mv = 500*(s_dropp + s_dropn - abs(s_dropp - s_dropn))
  let mn_drop_mv = 500*(s_lowp + s_lown - abs(s_lowp - s_lown))
  echo "vdiff_mv = $&vdiff_mv"
  echo "vcm_v = $&s_vcm"
  echo "vctrl_v = $&s_vctrl"
  echo "bridge_ma = $&bridge_ma"
  echo "mpt_sat_margin_mv = $&mpt_sat_margin_mv"
  echo "bot_v = $&s_bot"
  echo "tail_margin_mv = $&tail_margin_mv"
  echo "mp_drop_mv = $&mp_drop_mv"
  echo "mn_drop_mv = $&mn_drop_mv"
end

* disabled, once leakage has lifted the floating outputs to vdd
meas tran s_idle avg i(vbridge) from=3.8u to=4u
let idle_ua = s_idle*1e6
echo "idle_ua = $&idle_ua"
quit
.endc
.end
