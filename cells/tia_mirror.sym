v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tia_mirror.sym   Symbol of the cascoded NMOS mirror load
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=Xmirror"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 40 -80 40 -60 {}
L 4 -40 -80 -40 -60 {}
L 4 -100 0 -80 0 {}
L 4 0 60 0 80 {}
B 5 37.5 -82.5 42.5 -77.5 {name=out dir=inout sim_pinnumber=1}
B 5 -42.5 -82.5 -37.5 -77.5 {name=dm dir=inout sim_pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcas dir=in sim_pinnumber=3}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=4}
T {out} 40 -56 0 0 0.2 0.2 {hcenter=true}
T {dm} -40 -56 0 0 0.2 0.2 {hcenter=true}
T {vcas} -75 -6 0 0 0.2 0.2 {}
T {vss} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -80 0 0 0.2 0.2 {}
