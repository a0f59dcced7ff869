.subckt ota1 VDD VSS IB INP INN OUT CH CHB

* BIAS
xmb0 IB IB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u $ diode for the bias cell sink, 21.2 uA at tt
xmb1 NB IB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u $ output sink reference
xmb2 NB NB VSS VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ 3.5 uA/um, gm/ID 15
xmb3 NT IB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u $ tail reference
xmb4 NT NT VSS VSS sg13_lv_nmos w=18u l=0.5u ng=3 as=3.48p ad=3.48p ps=25.16u pd=25.16u $ 1.2 uA/um keeps the tail VDsat near 100 mV at ss_cold

* CASCODE BIAS
xmb5 VC IB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xmb6 VC VC CQ VSS sg13_lv_nmos w=8u l=0.25u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ density of the cascodes
xmb7 CQ VC TR VSS sg13_lv_nmos w=3u l=1u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ triode, its VDS tracks the pair VDsat
xmr1 VDD INP TR VSS sg13_lv_nmos w=19.2u l=0.5u ng=2 as=5.568p ad=2.784p ps=39.56u pd=19.78u $ replica of one pair device
xmr2 TR NT VSS VSS sg13_lv_nmos w=36u l=0.5u ng=6 as=6.96p ad=5.22p ps=50.32u pd=37.74u $ two tail units

* INPUT PAIR
xmt TAIL NT VSS VSS sg13_lv_nmos w=360u l=0.5u ng=60 as=53.94p ad=52.2p ps=390u pd=377.4u
xm1 D1 INP TAIL VSS sg13_lv_nmos w=128u l=0.5u ng=16 as=20.88p ad=18.56p ps=149.2u pd=132.6u
xm2 D2 INN TAIL VSS sg13_lv_nmos w=128u l=0.5u ng=16 as=20.88p ad=18.56p ps=149.2u pd=132.6u
xm1c X2 VC D1 VSS sg13_lv_nmos w=80u l=0.25u ng=16 as=13.05p ad=11.6p ps=95.22u pd=84.64u
xm2c X1 VC D2 VSS sg13_lv_nmos w=80u l=0.25u ng=16 as=13.05p ad=11.6p ps=95.22u pd=84.64u

* MIRROR LOAD
xm3 X1 X1 VDD VDD sg13_lv_pmos w=60u l=0.18u ng=12 as=10.15p ad=8.7p ps=74.06u pd=63.48u
xm4 X2 X1 VDD VDD sg13_lv_pmos w=60u l=0.18u ng=12 as=10.15p ad=8.7p ps=74.06u pd=63.48u

* OUTPUT STAGE
xm5 OUT X2 VDD VDD sg13_lv_pmos w=320u l=0.13u ng=64 as=47.85p ad=46.4p ps=349.1u pd=338.6u
xm6 OUT NB VSS VSS sg13_lv_nmos w=246u l=0.5u ng=41 as=36.54p ad=36.54p ps=264.2u pd=264.2u

* COMPENSATION
xrc X2 CM VSS rppd w=4e-6 l=2e-6 b=0
xcc CM OUT cap_cmim w=24e-6 l=24e-6


* OFFSET NULLING
xrlp INN SF VSS rppd w=2e-6 l=77.1e-6 b=0
xclp SF VSS cap_cmim w=36.5e-6 l=36.5e-6
xsian SF CH GA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsiap SF CHB GA VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsibn INP CH GB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsibp INP CHB GB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsjan SF CHB GB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsjap SF CH GB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsjbn INP CHB GA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsjbp INP CH GA VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmat TA NT VSS VSS sg13_lv_nmos w=18u l=0.5u ng=3 as=3.48p ad=3.48p ps=25.16u pd=25.16u
xma1 PA GA TA VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xma2 PB GB TA VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xma1c QA VC PA VSS sg13_lv_nmos w=4u l=0.25u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xma2c QB VC PB VSS sg13_lv_nmos w=4u l=0.25u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmaa QA G VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xmab QB G VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xsoan QA CH G VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsoap QA CHB G VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsobn QB CH NUL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsobp QB CHB NUL VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsqbn QB CHB G VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsqbp QB CH G VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsqan QA CHB NUL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsqap QA CH NUL VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcn NUL G cap_cmim w=25.8e-6 l=25.8e-6
xmnt TN NT VSS VSS sg13_lv_nmos w=36u l=0.5u ng=6 as=6.96p ad=5.22p ps=50.32u pd=37.74u

* POWER-ON HOLD
xmtc TMR IB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xct TMR VSS cap_cmim w=12.9e-6 l=12.9e-6
xmhn1 RST TMR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmhp1 RST TMR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmhn2 RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmhp2 RSTB RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xshn NUL RST G VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xshp NUL RSTB G VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmn1 D2 NUL TN VSS sg13_lv_nmos w=16u l=1u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u
xmn2 D1 G TN VSS sg13_lv_nmos w=16u l=1u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u
* WIRING
xw1 X2 VSS cparasitic c=10f
xw2 OUT VSS cparasitic c=20f

.ends ota1
