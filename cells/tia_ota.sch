v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tia_ota.sch   Cascoded-mirror OTA with tail and bias, first cut
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {R_B, rppd bodies on vss} -520 -480 0 0 0.3 0.3 {}
N -120 500 0 500 {lab=vss}
N 0 500 320 500 {lab=vss}
N 320 500 440 500 {lab=vss}
N 440 500 500 500 {lab=vss}
N 500 500 700 500 {lab=vss}
N 500 500 500 560 {lab=vss}
N 0 -500 320 -500 {lab=vdd}
N 320 -500 440 -500 {lab=vdd}
N 440 -500 500 -500 {lab=vdd}
N 500 -500 700 -500 {lab=vdd}
N 700 -500 840 -500 {lab=vdd}
N 500 -560 500 -500 {lab=vdd}
N 0 -500 0 -450 {lab=vdd}
N 0 -390 0 -350 {lab=r1}
N 0 -290 0 -250 {lab=r2}
N 0 -190 0 -150 {lab=r3}
N 0 -90 0 -50 {lab=r4}
N 0 10 0 50 {lab=r5}
N 0 110 0 150 {lab=r6}
N 0 210 0 250 {lab=r7}
N 0 310 0 340 {lab=vcas}
N 0 340 0 370 {lab=vcas}
N 0 340 40 340 {lab=vcas}
N 40 340 40 400 {lab=vcas}
N 40 400 280 400 {lab=vcas}
N 0 430 0 500 {lab=vss}
N -120 400 0 400 {lab=vss}
N -120 400 -120 500 {lab=vss}
N 320 430 320 500 {lab=vss}
N 320 400 440 400 {lab=vss}
N 440 400 440 500 {lab=vss}
N 320 -500 320 -450 {lab=vdd}
N 320 -420 440 -420 {lab=vdd}
N 440 -500 440 -420 {lab=vdd}
N 280 -420 280 -360 {lab=pbias}
N 280 -360 320 -360 {lab=pbias}
N 320 -390 320 -360 {lab=pbias}
N 320 -360 320 -340 {lab=pbias}
N 320 -340 320 370 {lab=pbias}
N 320 -340 660 -340 {lab=pbias}
N 660 -420 660 -340 {lab=pbias}
N 700 -500 700 -450 {lab=vdd}
N 700 -420 840 -420 {lab=vdd}
N 840 -500 840 -420 {lab=vdd}
N 840 -420 840 -180 {lab=vdd}
N 800 -180 840 -180 {lab=vdd}
N 700 -390 700 -260 {lab=tail}
N 480 -200 600 -200 {lab=inn}
N 480 -160 600 -160 {lab=vref}
N 660 -100 660 120 {lab=dm}
N 740 -100 740 0 {lab=out}
N 740 0 740 120 {lab=out}
N 740 0 900 0 {lab=out}
N 520 200 600 200 {lab=vcas}
N 700 280 700 500 {lab=vss}
C {tia_pair.sym} 700 -180 0 0 {name=Xpair}
C {tia_mirror.sym} 700 200 0 0 {name=Xmirror}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -420 0 0 {name=MT
l=2u
w=70u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 -420 0 1 {name=RB1
w=1u
l=43.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 -320 0 1 {name=RB2
w=1u
l=43.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 -220 0 1 {name=RB3
w=1u
l=43.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 -120 0 1 {name=RB4
w=1u
l=43.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 -20 0 1 {name=RB5
w=1u
l=43.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 80 0 1 {name=RB6
w=1u
l=43.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 180 0 1 {name=RB7
w=1u
l=43.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 280 0 1 {name=RB8
w=1u
l=43.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_wire.sym} 0 -370 0 1 {name=l1 lab=r1}
C {lab_wire.sym} 0 -270 0 1 {name=l2 lab=r2}
C {lab_wire.sym} 0 -170 0 1 {name=l3 lab=r3}
C {lab_wire.sym} 0 -70 0 1 {name=l4 lab=r4}
C {lab_wire.sym} 0 30 0 1 {name=l5 lab=r5}
C {lab_wire.sym} 0 130 0 1 {name=l6 lab=r6}
C {lab_wire.sym} 0 230 0 1 {name=l7 lab=r7}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 400 0 1 {name=MREF
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MBN
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -420 0 0 {name=MBP
l=2u
w=14u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {ipin.sym} 480 -200 0 0 {name=p1 lab=inn sim_pinnumber=1}
C {opin.sym} 900 0 0 0 {name=p2 lab=out sim_pinnumber=2}
C {ipin.sym} 480 -160 0 0 {name=p3 lab=vref sim_pinnumber=3}
C {iopin.sym} 500 -560 3 0 {name=p4 lab=vdd sim_pinnumber=4}
C {iopin.sym} 500 560 1 0 {name=p5 lab=vss sim_pinnumber=5}
C {lab_pin.sym} 520 200 0 0 {name=l8 lab=vcas}
C {lab_wire.sym} 660 20 0 0 {name=l9 lab=dm}
C {lab_wire.sym} 700 -300 0 1 {name=l10 lab=tail}
C {lab_wire.sym} 500 -340 0 0 {name=l11 lab=pbias}
C {lab_wire.sym} 160 400 0 0 {name=l12 lab=vcas}
