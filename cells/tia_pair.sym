v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tia_pair.sym   Symbol of the PMOS input pair
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=Xpair"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 40 60 40 80 {}
L 4 -40 60 -40 80 {}
L 4 0 -80 0 -60 {}
L 4 80 0 100 0 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in sim_pinnumber=1}
B 5 -102.5 17.5 -97.5 22.5 {name=vref dir=in sim_pinnumber=2}
B 5 37.5 77.5 42.5 82.5 {name=out dir=out sim_pinnumber=3}
B 5 -42.5 77.5 -37.5 82.5 {name=dm dir=out sim_pinnumber=4}
B 5 -2.5 -82.5 2.5 -77.5 {name=tail dir=inout sim_pinnumber=5}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout sim_pinnumber=6}
T {inn} -75 -26 0 0 0.2 0.2 {}
T {vref} -75 14 0 0 0.2 0.2 {}
T {out} 40 44 0 0 0.2 0.2 {hcenter=true}
T {dm} -40 44 0 0 0.2 0.2 {hcenter=true}
T {tail} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {vdd} 75 -6 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -80 0 0 0.2 0.2 {}
