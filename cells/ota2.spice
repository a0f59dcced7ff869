.subckt ota2 VDD VSS IB INP INN OUT

* BIAS
* Every current below is a fixed multiple of the bias cell's IB2 (21.2 uA at tt, 12.2 uA at ss_cold, 36.4 uA at ff_hot).
xmb0 IB IB VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u $ takes the bias cell sink
xmb1 NB IB VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u $ 1 x IB
xmb2 NB NB VSS VSS sg13_lv_nmos w=3u l=0.25u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ sink unit, short L to keep the OUT2 drain light
xmb3 NT IB VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u $ 1 x IB
xmb4 NT NT VSS VSS sg13_lv_nmos w=18u l=0.5u ng=3 as=3.48p ad=3.48p ps=25.16u pd=25.16u $ low density keeps the tail VDsat near 100 mV at ss_cold

* INPUT PAIR
xmt TAIL NT VSS VSS sg13_lv_nmos w=180u l=0.5u ng=30 as=27.84p ad=26.1p ps=201.3u pd=188.7u $ 10 x IB, 122 uA at ss_cold
xm1 X2 INP TAIL VSS sg13_lv_nmos w=28u l=0.5u ng=4 as=6.09p ad=4.06p ps=43.74u pd=29.16u $ 2.2 uA/um at ss_cold, wide enough to leave the tail 39 mV
xm2 X1 INN TAIL VSS sg13_lv_nmos w=28u l=0.5u ng=4 as=6.09p ad=4.06p ps=43.74u pd=29.16u

* MIRROR LOAD
xm3 X1 X1 VDD VDD sg13_lv_pmos w=14u l=0.13u ng=3 as=2.707p ad=2.707p ps=19.83u pd=19.83u $ 7.6 uA/um at tt
xm4 X2 X1 VDD VDD sg13_lv_pmos w=14u l=0.13u ng=3 as=2.707p ad=2.707p ps=19.83u pd=19.83u

* OUTPUT STAGE
xm5 OUT X2 VDD VDD sg13_lv_pmos w=96u l=0.13u ng=20 as=15.31p ad=13.92p ps=112u pd=101.8u $ 7% over the density of xm4, centres the offset over the corners
xm6 OUT NB VSS VSS sg13_lv_nmos w=96u l=0.25u ng=32 as=14.79p ad=13.92p ps=111.9u pd=105.3u $ 32 x IB, 390 uA at ss_cold for the output pole with four comparators

* COMPENSATION
xrc X2 CM VSS rppd w=2e-6 l=4.17e-6 b=0 $ about 570 ohm, zero on the output pole, gm1 x Rc near 0.4 leaves the floor of |A| at -7 dB
xcc CM OUT cap_cmim w=8.75e-6 l=8.75e-6 $ 0.115 pF, unity gain near 600 MHz at ss_cold

* WIRING
xw1 X2 VSS cparasitic c=5f
xw2 OUT VSS cparasitic c=10f

.ends ota2
