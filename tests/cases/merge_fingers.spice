* three fingers of one device, the middle one drawn drain and source swapped, and one other device
.subckt pair D G S VSS
X0 D G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0
X1 S G D VSS sg13_lv_nmos ad=3p pd=6u as=5p ps=10u w=2u l=0.5u pre_layout=0
X2 D G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0
X3 D S G VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 D G S VSS rppd l=3u w=4u
C0 D VSS 1e-15
.ends pair
