.subckt ota2 VDD VSS IB INP INN OUT

* BIAS
xmb0 IB IB VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u $ 20 uA from the bias cell sink
xmb1 NB IB VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u $ 20 uA copy
xmb2 NB NB VSS VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ 20 uA, 3.3 uA/um, gm/ID 15 (nmos.md tt L=0.5)
xmb3 NT IB VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u $ 20 uA copy
xmb4 NT NT VSS VSS sg13_lv_nmos w=18u l=0.5u ng=3 as=3.48p ad=3.48p ps=25.16u pd=25.16u $ 20 uA at 1.1 uA/um keeps the tail VDsat near 100 mV at ss_cold

* INPUT PAIR
xmt TAIL NT VSS VSS sg13_lv_nmos w=54u l=0.5u ng=9 as=8.7p ad=8.7p ps=62.9u pd=62.9u $ 60 uA at tt (3 times NT), VDS - VDsat 44 mV at ss_cold
xm1 X2 INP TAIL VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u $ 30 uA, 1.9 uA/um, gm/ID 18 at tt, 32 fF gate to keep S2 light
xm2 X1 INN TAIL VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u

* MIRROR LOAD
xm3 X1 X1 VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u $ 30 uA, 3 uA/um
xm4 X2 X1 VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u

* OUTPUT STAGE
xm5 OUT X2 VDD VDD sg13_lv_pmos w=120u l=0.13u ng=24 as=18.85p ad=17.4p ps=137.5u pd=127u $ 360 uA at the load density, gm 6.3 mS
xm6 OUT NB VSS VSS sg13_lv_nmos w=102u l=0.5u ng=17 as=15.66p ad=15.66p ps=113.2u pd=113.2u $ 17 units of NB, trimmed for offset under 0.2 mV at tt

* COMPENSATION
xrc X2 CM VSS rppd w=2e-6 l=4e-6 b=0 $ about 530 ohm, puts the Miller zero in the left half plane
xcc CM OUT cap_cmim w=10.0e-6 l=10.0e-6 $ 0.15 pF, holds the return ratio at S2 near 60 degrees with C2 = 0.5 pF

* WIRING
xw1 X2 VSS cparasitic c=5f
xw2 OUT VSS cparasitic c=10f

.ends ota2
