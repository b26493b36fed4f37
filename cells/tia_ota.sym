v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tia_ota.sym   Symbol of the cascoded-mirror OTA
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=Xota"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 -100 -40 -80 -40 {}
L 4 80 0 100 0 {}
L 4 -100 40 -80 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in sim_pinnumber=1}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out sim_pinnumber=2}
B 5 -102.5 37.5 -97.5 42.5 {name=vref dir=in sim_pinnumber=3}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout sim_pinnumber=4}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout sim_pinnumber=5}
T {inn} -75 -46 0 0 0.2 0.2 {}
T {out} 75 -6 0 1 0.2 0.2 {}
T {vref} -75 34 0 0 0.2 0.2 {}
T {vdd} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -100 0 0 0.2 0.2 {}
