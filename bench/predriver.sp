* lvds_predriver driving the bridge switch gates

.include ../netlist/lvds_predriver.spice

vsup vdd 0 {vdd}

* alternating data at 1 Gb/s through 50 ohm
vdata src 0 pulse(0 {vdd} 1n 100p 100p 900p 2n)
rdata src data 50

* enabled, ENBUF held high
venbuf enbuf 0 {vdd}

xdut vdd 0 data enbuf a b lvds_predriver

* switch gates of each bridge leg. Sources stand in for TOP (vdd - 0.25 V), BOT (0.8 V) and the outputs (1.2 V).
vtop top 0 {vdd-0.25}
vbot bot 0 0.8
vout out 0 1.2
xmpa out a top vdd sky130_fd_pr__pfet_01v8 w=250 l=0.15 nf=25 ad=72.5 as=72.5 pd=514.5 ps=514.5
xmna out a bot 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=58 as=58 pd=411.6 ps=411.6
xmpb out b top vdd sky130_fd_pr__pfet_01v8 w=250 l=0.15 nf=25 ad=72.5 as=72.5 pd=514.5 ps=514.5
xmnb out b bot 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=58 as=58 pd=411.6 ps=411.6

bdiff diff 0 v=v(a)-v(b)

.save v(a) v(b) v(diff) i(vsup) i(vdata)
.tran 1p 7n

* crossing, third rising and falling data edge
.meas tran v_cross_rise find v(a) when v(diff)=0 fall=3
.meas tran cross_rise_frac param='v_cross_rise/vdd'
.meas tran v_cross_fall find v(a) when v(diff)=0 rise=3
.meas tran cross_fall_frac param='v_cross_fall/vdd'

* mid-swing skew, A minus B
.meas tran ta_rise when v(a)='vdd/2' fall=3
.meas tran tb_rise when v(b)='vdd/2' rise=3
.meas tran mid_skew_rise_ps param='(ta_rise-tb_rise)*1e12'
.meas tran ta_fall when v(a)='vdd/2' rise=3
.meas tran tb_fall when v(b)='vdd/2' fall=3
.meas tran mid_skew_fall_ps param='(ta_fall-tb_fall)*1e12'

* path mismatch, the part of the skew common to both edges
.meas tran skew_path_ps param='(mid_skew_rise_ps+mid_skew_fall_ps)/2'

* edges, 20 to 80 %
.meas tran a_fall_s trig v(a) val='0.8*vdd' fall=3 targ v(a) val='0.2*vdd' fall=3
.meas tran a_rise_s trig v(a) val='0.2*vdd' rise=3 targ v(a) val='0.8*vdd' rise=3
.meas tran b_rise_s trig v(b) val='0.2*vdd' rise=3 targ v(b) val='0.8*vdd' rise=3
.meas tran b_fall_s trig v(b) val='0.8*vdd' fall=3 targ v(b) val='0.2*vdd' fall=3
.meas tran a_fall_ps param='a_fall_s*1e12'
.meas tran a_rise_ps param='a_rise_s*1e12'
.meas tran b_rise_ps param='b_rise_s*1e12'
.meas tran b_fall_ps param='b_fall_s*1e12'

* supply power over two data periods
.meas tran supply_avg avg i(vsup) from=3n to=7n
.meas tran power_mw param='-supply_avg*vdd*1e3'

* input capacitance from the charge of one rising data edge
.meas tran data_charge integ i(vdata) from=4.9n to=5.9n
.meas tran cin_ff param='abs(data_charge)/vdd*1e15'

.end
