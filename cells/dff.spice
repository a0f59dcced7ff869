.subckt dff VDD VSS CK D Q QB

* LOCAL CLOCK
* CK drives only this inverter. Transmission gates on the shared clock load it by an amount
* that depends on their channel state, which moved the window edges by up to 1.2 ps from slot to slot.
xmpc ckb CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ fanout about 4 into ckd and the ckb gates
xmnc ckb CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmpd ckd ckb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmnd ckd ckb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* MASTER, OPEN WHILE CK LOW
xmnm m ckb D VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ D settles a slot early, minimum gate keeps the D pin light
xmpm m ckd D VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmpi1 mb m VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ writes s through the slave gate against the keeper
xmni1 mb m VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xmpi2 mf mb VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ equal to xmpi1 so s and sb switch together
xmni2 mf mb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xmnf m ckd mf VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmpf m ckb mf VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* SLAVE, OPEN WHILE CK HIGH
xmns1 s ckd mb VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xmps1 s ckb mb VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xmns2 sb ckd mf VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xmps2 sb ckb mf VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xmpk1 s sb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak keeper, both sides are overwritten at once
xmnk1 s sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmpk2 sb s VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmnk2 sb s VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* OUTPUTS
xmpq Q s VDD VDD sg13_lv_pmos w=14u l=0.13u ng=2 as=4.06p ad=2.03p ps=29.16u pd=14.58u $ drives a window line directly, about 150 fF on WB, worst 10-90 edge 143 ps at ss_cold
xmnq Q s VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xmpqb QB sb VDD VDD sg13_lv_pmos w=14u l=0.13u ng=2 as=4.06p ad=2.03p ps=29.16u pd=14.58u
xmnqb QB sb VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
.ends dff
