v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@VDD @@VSS @@EN @@DATA @@VREF @@IBIAS @@OUTP @@OUTN lvds_tx"
template="name=x1"
spice_sym_def="* lvds_tx: include netlist/lvds_tx.spice or the extracted macro"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=DATA dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=EN dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=VREF dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=IBIAS dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=OUTP dir=out}
B 5 97.5 7.5 102.5 12.5 {name=OUTN dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {DATA} -75 -34 0 0 0.2 0.2 {}
T {EN} -75 -14 0 0 0.2 0.2 {}
T {VREF} -75 6 0 0 0.2 0.2 {}
T {IBIAS} -75 26 0 0 0.2 0.2 {}
T {OUTP} 75 -14 0 1 0.2 0.2 {}
T {OUTN} 75 6 0 1 0.2 0.2 {}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -76 0 0 0.2 0.2 {}
