.subckt ota1 VDD VSS IB INP INN OUT

* BIAS
xmb0 IB IB VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u $ 20 uA from the bias cell sink
xmb1 NB IB VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u $ 20 uA copy
xmb2 NB NB VSS VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ 20 uA, 3.3 uA/um, gm/ID 15 (nmos.md tt L=0.5)
xmb3 NT IB VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u $ 20 uA copy
xmb4 NT NT VSS VSS sg13_lv_nmos w=18u l=0.5u ng=3 as=3.48p ad=3.48p ps=25.16u pd=25.16u $ 20 uA at 1.1 uA/um keeps the tail VDsat near 100 mV at ss_cold

* CASCODE BIAS
xmb5 VC IB VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u $ 20 uA copy
xmb6 VC VC CR VSS sg13_lv_nmos w=4u l=0.25u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 20 uA at 5 uA/um, one VGS above the pair drains
xrcb CR TAIL VSS rppd w=1e-6 l=40e-6 b=0 $ 10 kohm at 20 uA holds the pair VDS near 0.17 V at every corner

* INPUT PAIR
xmt TAIL NT VSS VSS sg13_lv_nmos w=252u l=0.5u ng=42 as=38.28p ad=36.54p ps=276.8u pd=264.2u $ 275 uA at tt (14 times NT), 20 uA of it from the cascode bias, VDS - VDsat 49 mV at ss_cold
xm1 D1 INP TAIL VSS sg13_lv_nmos w=96u l=0.5u ng=12 as=16.24p ad=13.92p ps=116.1u pd=99.48u $ 128 uA, 1.35 uA/um, gm/ID 20 and gm 2.53 mS at tt, table VGS 411 mV at ss_cold (nmos.md L=0.5)
xm2 D2 INN TAIL VSS sg13_lv_nmos w=96u l=0.5u ng=12 as=16.24p ad=13.92p ps=116.1u pd=99.48u
xm1c X2 VC D1 VSS sg13_lv_nmos w=24u l=0.25u ng=6 as=4.64p ad=3.48p ps=34.32u pd=25.74u $ 128 uA at the density of xmb6
xm2c X1 VC D2 VSS sg13_lv_nmos w=24u l=0.25u ng=6 as=4.64p ad=3.48p ps=34.32u pd=25.74u

* MIRROR LOAD
xm3 X1 X1 VDD VDD sg13_lv_pmos w=30u l=0.18u ng=6 as=5.8p ad=4.35p ps=42.32u pd=31.74u $ 128 uA, 4.3 uA/um, VSG 0.52 V at tt
xm4 X2 X1 VDD VDD sg13_lv_pmos w=30u l=0.18u ng=6 as=5.8p ad=4.35p ps=42.32u pd=31.74u

* OUTPUT STAGE
xm5 OUT X2 VDD VDD sg13_lv_pmos w=110u l=0.18u ng=22 as=17.4p ad=15.95p ps=127u pd=116.4u $ 490 uA, gm 5.8 mS at tt
xm6 OUT NB VSS VSS sg13_lv_nmos w=126u l=0.5u ng=21 as=19.14p ad=19.14p ps=138.4u pd=138.4u $ 21 units of NB, trimmed for offset under 0.1 mV at tt

* COMPENSATION
xrc X2 CM VSS rppd w=2e-6 l=2e-6 b=0 $ about 270 ohm, kept under 1/gm1 so that |A| falls through 0 dB
xcc CM OUT cap_cmim w=27e-6 l=27e-6 $ 1.1 pF, gm1/Cc near 370 MHz

* WIRING
xw1 X2 VSS cparasitic c=10f
xw2 OUT VSS cparasitic c=20f

.ends ota1
