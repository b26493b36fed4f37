v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tia.sch   Resistive TIA block, first cut
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N -400 -40 -240 -40 {lab=in}
N -240 -40 -100 -40 {lab=in}
N -240 -240 -240 -40 {lab=in}
N -240 -240 -100 -240 {lab=in}
N -400 40 -100 40 {lab=vref}
N 100 0 240 0 {lab=out}
N 240 0 400 0 {lab=out}
N 240 -240 240 0 {lab=out}
N 100 -240 240 -240 {lab=out}
N 0 -140 0 -100 {lab=vdd}
N 0 -140 140 -140 {lab=vdd}
N 0 100 0 160 {lab=vss}
N 0 -340 0 -300 {lab=vss}
C {tia_ota.sym} 0 0 0 0 {name=Xota}
C {tia_feedback.sym} 0 -240 2 1 {name=Xfb}
C {ipin.sym} -400 -40 0 0 {name=p1 lab=in sim_pinnumber=1}
C {opin.sym} 400 0 0 0 {name=p2 lab=out sim_pinnumber=2}
C {ipin.sym} -400 40 0 0 {name=p3 lab=vref sim_pinnumber=3}
C {iopin.sym} 140 -140 0 0 {name=p4 lab=vdd sim_pinnumber=4}
C {iopin.sym} 0 160 1 0 {name=p5 lab=vss sim_pinnumber=5}
C {lab_pin.sym} 0 -340 0 0 {name=l1 lab=vss}
