v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tia_feedback.sym   Symbol of the feedback network R_F and C_F
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=Xfb"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 0 40 0 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=a dir=inout sim_pinnumber=1}
B 5 97.5 -2.5 102.5 2.5 {name=b dir=inout sim_pinnumber=2}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout sim_pinnumber=3}
T {a} -75 -6 0 0 0.2 0.2 {}
T {b} 75 -6 0 1 0.2 0.2 {}
T {vss} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -60 0 0 0.2 0.2 {}
