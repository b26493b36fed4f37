v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tia_pair.sch   PMOS input pair of the TIA, first cut
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 20 -80 20 -30 {lab=tail}
N 20 -80 180 -80 {lab=tail}
N 180 -80 340 -80 {lab=tail}
N 340 -80 340 -30 {lab=tail}
N 180 -140 180 -80 {lab=tail}
N -100 0 -20 0 {lab=inn}
N 380 0 460 0 {lab=vref}
N 20 0 180 0 {lab=vdd}
N 180 0 340 0 {lab=vdd}
N 180 0 180 120 {lab=vdd}
N 20 30 20 120 {lab=out}
N 340 30 340 120 {lab=dm}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=1u
w=400u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 1 {name=M2
l=1u
w=400u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {ipin.sym} -100 0 0 0 {name=p1 lab=inn sim_pinnumber=1}
C {ipin.sym} 460 0 0 1 {name=p2 lab=vref sim_pinnumber=2}
C {opin.sym} 20 120 1 0 {name=p3 lab=out sim_pinnumber=3}
C {opin.sym} 340 120 1 0 {name=p4 lab=dm sim_pinnumber=4}
C {iopin.sym} 180 -140 3 0 {name=p5 lab=tail sim_pinnumber=5}
C {iopin.sym} 180 120 1 0 {name=p6 lab=vdd sim_pinnumber=6}
