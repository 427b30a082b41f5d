lvds_tx output current while disabled, each output held at 0 V and at VDD
.include ../netlist/lvds_tx.spice
.param ctrace=2p
.include fixture.spice
vensrc ensrc 0 0
vdatasrc datasrc 0 {vdd}

* the held output sits on vhold through 1 mohm, the other one is left on 1 Tohm
vhold hold 0 0
rholdp hold outp 1e-3
rholdn hold outn 1e12

.tran 0.2n 60n 0 1n

.control
save i(vhold) v(vdd) v(xdut.xbridge.top)
foreach side 1 2
  foreach level 0 1
    if $side = 1
      alter rholdp = 1e-3
      alter rholdn = 1e12
    else
      alter rholdp = 1e12
      alter rholdn = 1e-3
    end
    alter vhold dc = 0
    if $level = 1
      alter vhold dc = $&supply
    end
    run
    let supply = v(vdd)[0]
    meas tran held_current avg i(vhold) from=40n to=60n
    let ioz_ua = 1e6*abs(held_current)
    print ioz_ua
    meas tran top_v avg v(xdut.xbridge.top) from=40n to=60n
  end
end
quit
.endc
