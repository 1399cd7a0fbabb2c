v {xschem version=3.4.7 file_version=1.2
* alpf stage symbol, kept as source and never regenerated
* pin order matches .subckt alpf inp inn outp outn ibias vdd vss
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 -100 40 -80 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in sim_pinnumber=1}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in sim_pinnumber=2}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=out sim_pinnumber=3}
B 5 97.5 -22.5 102.5 -17.5 {name=outn dir=out sim_pinnumber=4}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=in sim_pinnumber=5}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=6}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=7}
T {inp} -75 -46 0 0 0.2 0.2 {}
T {inn} -75 -26 0 0 0.2 0.2 {}
T {outp} 75 -46 0 1 0.2 0.2 {}
T {outn} 75 -26 0 1 0.2 0.2 {}
T {ibias} -75 34 0 0 0.2 0.2 {}
T {vdd} -10 -56 0 0 0.2 0.2 {}
T {vss} -10 44 0 0 0.2 0.2 {}
T {@symname} -20 0 0 0 0.3 0.3 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
