.subckt dff_light VDD VSS CK D Q QB

* LOCAL CLOCK
* Both transmission gates sit on CK and ckb. CK here is a comparator clock or DCLK, never a window clock,
* so a clock load that changes with the stored state moves no window edge.
xmpc ckb CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ two gate loads
xmnc ckb CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* MASTER, OPEN WHILE CK LOW
xmnm m ckb D VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ equal halves, so their clock kicks on D cancel
xmpm m CK D VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmpi mb m VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ writes s through the slave gate against its keeper
xmni mb m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmpkm m mb VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ long, so a rising D wins through the PMOS half at ss_cold
xmnkm m mb VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* SLAVE, OPEN WHILE CK HIGH
xmns s CK mb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmps s ckb mb VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ passes a one from mb, which the NMOS half does poorly
xmpt sb s VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ drives the QB gate, so QB trails Q by one light stage
xmnt sb s VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmpks s sb VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xmnks s sb VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* OUTPUTS
xmpq Q s VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ 10 fF word line or one chopper buffer gate
xmnq Q s VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmpqb QB sb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmnqb QB sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends dff_light
