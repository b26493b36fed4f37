v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tia_feedback.sch   Feedback network R_F and C_F, first cut
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {rppd bodies on vss} 40 1110 0 0 0.3 0.3 {}
N -480 -80 -240 -80 {lab=b}
N -240 -80 0 -80 {lab=b}
N 0 -80 0 -30 {lab=b}
N -240 -140 -240 -80 {lab=b}
N -480 -80 -480 450 {lab=b}
N -480 510 -480 1040 {lab=a}
N -480 1040 -240 1040 {lab=a}
N -240 1040 0 1040 {lab=a}
N 0 990 0 1040 {lab=a}
N -240 1040 -240 1100 {lab=a}
N 0 30 0 90 {lab=f1}
N 0 150 0 210 {lab=f2}
N 0 270 0 330 {lab=f3}
N 0 390 0 450 {lab=f4}
N 0 510 0 570 {lab=f5}
N 0 630 0 690 {lab=f6}
N 0 750 0 810 {lab=f7}
N 0 870 0 930 {lab=f8}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RF1
w=1u
l=43.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=RF2
w=1u
l=43.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=RF3
w=1u
l=43.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=RF4
w=1u
l=43.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RF5
w=1u
l=43.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RF6
w=1u
l=43.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=RF7
w=1u
l=43.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 840 0 0 {name=RF8
w=1u
l=43.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RF9
w=1u
l=43.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_wire.sym} 0 60 0 0 {name=l1 lab=f1}
C {lab_wire.sym} 0 180 0 0 {name=l2 lab=f2}
C {lab_wire.sym} 0 300 0 0 {name=l3 lab=f3}
C {lab_wire.sym} 0 420 0 0 {name=l4 lab=f4}
C {lab_wire.sym} 0 540 0 0 {name=l5 lab=f5}
C {lab_wire.sym} 0 660 0 0 {name=l6 lab=f6}
C {lab_wire.sym} 0 780 0 0 {name=l7 lab=f7}
C {lab_wire.sym} 0 900 0 0 {name=l8 lab=f8}
C {sg13g2_pr/cap_cmim.sym} -480 480 2 0 {name=CF
model=cap_cmim
w=31.6u
l=31.6u
m=1
spiceprefix=X
}
C {iopin.sym} -240 1100 1 0 {name=p1 lab=a sim_pinnumber=1}
C {iopin.sym} -240 -140 3 0 {name=p2 lab=b sim_pinnumber=2}
C {iopin.sym} 0 1100 1 0 {name=p3 lab=vss sim_pinnumber=3}
