* ----------------------------------------------------------------------------
* tia_mirror.spice   Cascoded NMOS mirror load, first cut
* ----------------------------------------------------------------------------
.subckt tia_mirror out dm vcas vss
XMC1 out vcas x1  vss sg13_hv_nmos w=20u l=1u ng=2 m=1
XMC2 dm  vcas x2  vss sg13_hv_nmos w=20u l=1u ng=2 m=1
XML1 x1  dm   vss vss sg13_hv_nmos w=40u l=4u ng=4 m=1
XML2 x2  dm   vss vss sg13_hv_nmos w=40u l=4u ng=4 m=1
.ends tia_mirror
