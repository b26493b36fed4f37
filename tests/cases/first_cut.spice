* ----------------------------------------------------------------------------
* first_cut.spice   Subcircuits that the first cut's schematics netlist to
* ----------------------------------------------------------------------------

.subckt tia_pair inn vref out dm tail vdd
XM1 out inn  tail vdd sg13_hv_pmos w=400u l=1u ng=40 m=1
XM2 dm  vref tail vdd sg13_hv_pmos w=400u l=1u ng=40 m=1
.ends tia_pair

.subckt tia_mirror out dm vcas vss
XMC1 out vcas x1  vss sg13_hv_nmos w=20u l=1u ng=2 m=1
XMC2 dm  vcas x2  vss sg13_hv_nmos w=20u l=1u ng=2 m=1
XML1 x1  dm   vss vss sg13_hv_nmos w=40u l=4u ng=4 m=1
XML2 x2  dm   vss vss sg13_hv_nmos w=40u l=4u ng=4 m=1
.ends tia_mirror

.subckt tia_ota inn out vref vdd vss
Xpair   inn vref out dm tail vdd tia_pair
Xmirror out dm vcas vss tia_mirror

* Tail
XMT   tail  pbias vdd vdd sg13_hv_pmos w=70u l=2u ng=10 m=1

* Bias: rppd reference into the vcas diode, mirrored to the tail
XRB1  vdd   r1    vss rppd w=1u l=43.6u m=1 b=0
XRB2  r1    r2    vss rppd w=1u l=43.6u m=1 b=0
XRB3  r2    r3    vss rppd w=1u l=43.6u m=1 b=0
XRB4  r3    r4    vss rppd w=1u l=43.6u m=1 b=0
XRB5  r4    r5    vss rppd w=1u l=43.6u m=1 b=0
XRB6  r5    r6    vss rppd w=1u l=43.6u m=1 b=0
XRB7  r6    r7    vss rppd w=1u l=43.6u m=1 b=0
XRB8  r7    vcas  vss rppd w=1u l=43.6u m=1 b=0
XMREF vcas  vcas  vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
XMBN  pbias vcas  vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
XMBP  pbias pbias vdd vdd sg13_hv_pmos w=14u l=2u ng=2 m=1
.ends tia_ota

.subckt tia_feedback a b vss
XRF1 b  f1 vss rppd w=1u l=43.6u m=1 b=0
XRF2 f1 f2 vss rppd w=1u l=43.6u m=1 b=0
XRF3 f2 f3 vss rppd w=1u l=43.6u m=1 b=0
XRF4 f3 f4 vss rppd w=1u l=43.6u m=1 b=0
XRF5 f4 f5 vss rppd w=1u l=43.6u m=1 b=0
XRF6 f5 f6 vss rppd w=1u l=43.6u m=1 b=0
XRF7 f6 f7 vss rppd w=1u l=43.6u m=1 b=0
XRF8 f7 f8 vss rppd w=1u l=43.6u m=1 b=0
XRF9 f8 a  vss rppd w=1u l=43.6u m=1 b=0
XCF  a  b  cap_cmim w=31.6u l=31.6u m=1
.ends tia_feedback

.subckt tia in out vref vdd vss
Xota in out vref vdd vss tia_ota
Xfb  in out vss tia_feedback
.ends tia
