* lvds_bias and lvds_bridge with a bench common-mode servo

.include ../netlist/lvds_bias.spice
.include ../netlist/lvds_bridge.spice

.param vdd=1.8
.param edge=60p
.param lead={0.2*edge}
.param t_on=100n
.param t_swap=1.2u
.param t_off=2.1u

* supplies, the ip's own current is read in vip
vsupply VDD 0 {vdd}
vip VDD VDDIP 0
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

xbias VDDIP VSS IBIAS EN ENBUF VBN VBNC VBO lvds_bias
xbridge VDDIP VSS VCTRL A B OUTP OUTN VBN VBNC lvds_bridge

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

.tran 20p 4u

.control
save v(VDD) v(OUTP) v(OUTN) v(VCTRL) v(xbridge.TOP) v(xbridge.BOT) v(xbridge.TAIL) i(vip)
save @m.xbridge.xmnt.msky130_fd_pr__nfet_01v8[id] @m.xbridge.xmnt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xbridge.xmnc.msky130_fd_pr__nfet_01v8[vdsat] @m.xbridge.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xbias.xmbo.msky130_fd_pr__nfet_01v8[id]
run

let vsup = v(VDD)
let vcm = (v(OUTP) + v(OUTN))/2
let vdiff = abs(v(OUTP) - v(OUTN))
let tail = @m.xbridge.xmnt.msky130_fd_pr__nfet_01v8[id]
let mptsat = v(VDD) - v(xbridge.TOP) - abs(@m.xbridge.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tsat = v(xbridge.TAIL) - @m.xbridge.xmnt.msky130_fd_pr__nfet_01v8[vdsat]
let csat = v(xbridge.BOT) - v(xbridge.TAIL) - @m.xbridge.xmnc.msky130_fd_pr__nfet_01v8[vdsat]
let dropp = v(xbridge.TOP) - v(OUTP)
let dropn = v(xbridge.TOP) - v(OUTN)
let vbo_density = @m.xbias.xmbo.msky130_fd_pr__nfet_01v8[id]/2

* data high, then data low
foreach state 1 2
  if $state = 1
    set when = 1.15u
  else
    set when = 2.05u
  end
  meas tran s_vdd find vsup at=$when
  meas tran s_vdiff find vdiff at=$when
  meas tran s_vcm find vcm at=$when
  meas tran s_vctrl find v(VCTRL) at=$when
  meas tran s_tail find tail at=$when
  meas tran s_mptsat find mptsat at=$when
  meas tran s_bot find v(xbridge.BOT) at=$when
  meas tran s_tsat find tsat at=$when
  meas tran s_csat find csat at=$when
  meas tran s_dropp find dropp at=$when
  meas tran s_dropn find dropn at=$when
  meas tran s_vbo find vbo_density at=$when
  let vdiff_mv = s_vdiff*1000
  let tail_ma = s_tail*1000
  let mpt_sat_margin_mv = s_mptsat*1000
  let tail_margin_mv = 500*(s_tsat + s_csat - abs(s_tsat - s_csat))
  let mp_drop_mv = 500*(s_dropp + s_dropn - abs(s_dropp - s_dropn))
  let vctrl_low_margin_mv = (s_vctrl - 0.45)*1000
  let vctrl_high_margin_mv = (s_vdd - 0.2 - s_vctrl)*1000
  let vbo_ua_per_um = s_vbo*1e6
  echo "vdiff_mv = $&vdiff_mv"
  echo "vcm_v = $&s_vcm"
  echo "vctrl_v = $&s_vctrl"
  echo "tail_ma = $&tail_ma"
  echo "mpt_sat_margin_mv = $&mpt_sat_margin_mv"
  echo "bot_v = $&s_bot"
  echo "tail_margin_mv = $&tail_margin_mv"
  echo "mp_drop_mv = $&mp_drop_mv"
  echo "vctrl_low_margin_mv = $&vctrl_low_margin_mv"
  echo "vctrl_high_margin_mv = $&vctrl_high_margin_mv"
  echo "vbo_ua_per_um = $&vbo_ua_per_um"
end

* disabled, once leakage has lifted the floating outputs to vdd
meas tran s_idle avg i(vip) from=3.8u to=4u
let idle_ua = s_idle*1e6
echo "idle_ua = $&idle_ua"
quit
.endc
.end
