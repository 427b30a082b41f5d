v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lvds_tx.sym} 0 0 0 0 {name=xdut}
C {iopin.sym} 0 -80 3 0 {name=p1 lab=tx_vdd}
C {iopin.sym} 0 80 1 0 {name=p2 lab=tx_vss}
C {ipin.sym} -100 -10 0 0 {name=p3 lab=tx_en}
C {ipin.sym} -100 -30 0 0 {name=p4 lab=tx_data}
C {ipin.sym} -100 10 0 0 {name=p5 lab=tx_vref}
C {ipin.sym} -100 30 0 0 {name=p6 lab=tx_ibias}
C {opin.sym} 100 -10 0 0 {name=p7 lab=tx_outp}
C {opin.sym} 100 10 0 0 {name=p8 lab=tx_outn}
