* ----------------------------------------------------------------------------
* tia_pair.spice   PMOS input pair of the TIA, first cut
* ----------------------------------------------------------------------------
.subckt tia_pair inn vref out dm tail vdd
XM1 out inn  tail vdd sg13_hv_pmos w=400u l=1u ng=40 m=1
XM2 dm  vref tail vdd sg13_hv_pmos w=400u l=1u ng=40 m=1
.ends tia_pair
