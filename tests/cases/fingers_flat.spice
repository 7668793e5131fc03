* three fingers of one device, drawn with alternating drain and source, and one device alone
.subckt block_flat OUT A VSS
X0 OUT G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u
X1 S G OUT VSS sg13_lv_nmos ad=2p pd=8u as=3p ps=12u w=2u l=0.5u
X2 OUT G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u
X3 S A VSS VSS sg13_lv_nmos ad=5p pd=6u as=5p ps=6u w=4u l=1u
C0 OUT VSS 1.5f $ **FLOATING
.ends
