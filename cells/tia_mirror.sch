v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tia_mirror.sch   Cascoded NMOS mirror load, first cut
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N -20 -100 -20 -30 {lab=out}
N 300 -100 300 -30 {lab=dm}
N 20 0 140 0 {lab=vcas}
N 140 0 260 0 {lab=vcas}
N 140 -100 140 0 {lab=vcas}
N -20 30 -20 110 {lab=x1}
N 300 30 300 110 {lab=x2}
N 20 140 140 140 {lab=dm}
N 140 140 260 140 {lab=dm}
N 140 100 140 140 {lab=dm}
N -20 170 -20 220 {lab=vss}
N -20 220 140 220 {lab=vss}
N 140 220 300 220 {lab=vss}
N 300 170 300 220 {lab=vss}
N 140 220 140 260 {lab=vss}
N -100 0 -20 0 {lab=vss}
N 300 0 380 0 {lab=vss}
N -100 140 -20 140 {lab=vss}
N 300 140 380 140 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 1 {name=MC1
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 0 0 0 {name=MC2
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 1 {name=ML1
l=4u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 140 0 0 {name=ML2
l=4u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {iopin.sym} -20 -100 3 0 {name=p1 lab=out sim_pinnumber=1}
C {iopin.sym} 300 -100 3 0 {name=p2 lab=dm sim_pinnumber=2}
C {ipin.sym} 140 -100 1 0 {name=p3 lab=vcas sim_pinnumber=3}
C {iopin.sym} 140 260 1 0 {name=p4 lab=vss sim_pinnumber=4}
C {lab_wire.sym} -20 70 0 1 {name=p5 lab=x1}
C {lab_wire.sym} 300 70 0 0 {name=p6 lab=x2}
C {lab_pin.sym} 140 100 0 0 {name=p7 lab=dm}
C {lab_pin.sym} -100 0 0 0 {name=p8 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=p9 lab=vss}
C {lab_pin.sym} -100 140 0 0 {name=p10 lab=vss}
C {lab_pin.sym} 380 140 0 1 {name=p11 lab=vss}
