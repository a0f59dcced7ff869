.subckt bias VDD VSS IB1 IB2

* BETA MULTIPLIER
xmp1 nb pb VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ 10 uA at gm/ID 10 (1.36 uA/um), VSG 0.61 V at ss_cold
xmp2 pb pb VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ equal to xmp1
xmn1 nb nb VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 9.9 uA, gm 132 uS at tt
xmn2a pb nb nr VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ K = 4 unit copies of xmn1
xmn2b pb nb nr VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmn2c pb nb nr VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmn2d pb nb nr VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xr1 nr VSS VSS rppd w=1e-6 l=33e-6 b=0 $ 8.4 kohm (253 ohm/sq at tt) sets gm of xmn1 near 1/R

* START-UP
xms1 su nb VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ quarter of xmn1, sinks 2.5 uA against the 1 uA pull-up
xms2 su VSS VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ about 1 uA, the only current left after start
xms3 pb su nb VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ off once nb is above su

* OUTPUT MIRRORS
xmib1a IB1 nb VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ two copies of xmn1 give 20 uA, VDsat 0.15 V
xmib1b IB1 nb VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmib2a IB2 nb VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmib2b IB2 nb VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

.ends bias
