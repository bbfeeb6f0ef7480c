* header, written here in the form of Magic's extraction
.subckt header vdd vdda vss gate other
X0 vdda gate vdd vdd sg13_hv_pmos ad=4.75p pd=25.38u as=1p ps=5u w=25u l=0.4u pre_layout=0
X1 vdd gate vdda vdd sg13_hv_pmos ad=4.75p pd=25.38u as=2p ps=6u w=25u l=0.4u pre_layout=0
X2 vdda other vdd vdd sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=25u l=0.4u pre_layout=0
X3 vdda gate vdd vdd sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=25u l=1u pre_layout=0
X4 gate pull vss rppd l=3.5u w=1u b=0
XN0 vss gate vdda vss sg13_hv_nmos w=2u l=0.45u ng=2
C0 gate vss 1.5e-15
.ends header
