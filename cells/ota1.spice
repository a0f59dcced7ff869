.subckt ota1 VDD VSS IB INP INN OUT CH CHB

* BIAS
xmb0 IB IB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u $ IB1 of the bias cell, 21.2 uA at tt, 12.2 at ss_cold, 36.4 at ff_hot
xmb1 NB IB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xmb2 NB NB VSS VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ 3.5 uA/um, gm/ID 15
xmb3 NT IB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xmb4 NT NT VSS VSS sg13_lv_nmos w=18u l=0.5u ng=3 as=3.48p ad=3.48p ps=25.16u pd=25.16u $ 1.2 uA/um keeps the tail VDsat near 100 mV at ss_cold

* CASCODE BIAS
* VC is one cascode VGS and one triode VDS above TR, a copy of TAIL made by a follower at INP.
* VC then follows the input common mode, and no bias current flows into TAIL.
xmb5 VC IB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u $ wide and short like xmb0, so that its VDsat leaves room above VC at ff_hot
xmb6 VC VC CQ VSS sg13_lv_nmos w=8u l=0.25u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ 2.6 uA/um like the cascodes
xmb7 CQ VC TR VSS sg13_lv_nmos w=3u l=1u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ in triode, its VDS sets the pair VDS
xmr1 VDD INP TR VSS sg13_lv_nmos w=19.2u l=0.5u ng=2 as=5.568p ad=2.784p ps=39.56u pd=19.78u $ source follower at the pair density copies TAIL
xmr2 TR NT VSS VSS sg13_lv_nmos w=36u l=0.5u ng=6 as=6.96p ad=5.22p ps=50.32u pd=37.74u

* INPUT PAIR
xmt TAIL NT VSS VSS sg13_lv_nmos w=360u l=0.5u ng=60 as=53.94p ad=52.2p ps=390u pd=377.4u $ 20 units of NT, 448 uA at tt
xm1 D1 INP TAIL VSS sg13_lv_nmos w=128u l=0.5u ng=16 as=20.88p ad=18.56p ps=149.2u pd=132.6u $ gm 4.1 mS at tt, sized for flicker noise as well
xm2 D2 INN TAIL VSS sg13_lv_nmos w=128u l=0.5u ng=16 as=20.88p ad=18.56p ps=149.2u pd=132.6u
xm1c X2 VC D1 VSS sg13_lv_nmos w=80u l=0.25u ng=16 as=13.05p ad=11.6p ps=95.22u pd=84.64u
xm2c X1 VC D2 VSS sg13_lv_nmos w=80u l=0.25u ng=16 as=13.05p ad=11.6p ps=95.22u pd=84.64u

* MIRROR LOAD
xm3 X1 X1 VDD VDD sg13_lv_pmos w=84u l=0.18u ng=14 as=13.92p ad=12.18p ps=100.6u pd=88.06u $ at L = 0.18, wide for flicker noise
xm4 X2 X1 VDD VDD sg13_lv_pmos w=84u l=0.18u ng=14 as=13.92p ad=12.18p ps=100.6u pd=88.06u

* OUTPUT STAGE
* The output current keeps the second pole, gm5 over OUT's load (C1 on to S1's network, Rin2 and wire),
* far enough above the unity gain at ff_hot, about 2.4 times that at ss, 1.08 V, -40 C.
xm5 OUT X2 VDD VDD sg13_lv_pmos w=260u l=0.13u ng=52 as=39.15p ad=37.7p ps=285.7u pd=275.1u $ gm 15.4 mS at tt, sized so that X2 sits at X1 with no input
xm6 OUT NB VSS VSS sg13_lv_nmos w=246u l=0.5u ng=41 as=36.54p ad=36.54p ps=264.2u pd=264.2u $ 41 units of NB, 1.1 mA at tt

* COMPENSATION
xrc X2 CM VSS rppd w=4e-6 l=3.2e-6 b=0 $ its zero takes back the phase that the drawn wiring at X2, OUT and the cascode sources costs
xcc CM OUT cap_cmim w=23e-6 l=23e-6 $ 0.80 pF: gm1/Cc, the unity gain with the loop broken at the input, is 334 MHz at ss, 1.08 V, -40 C

* OFFSET NULLING
* An auxiliary pair, chopped at its input and output by CH and CHB, integrates the filtered S1 - VCM
* onto NUL, and NUL steers a small pair on the first-stage drains. The filter keeps the window pulses
* off the choppers, and its capacitor returns to INP so that SF follows VCM during the supply ramp.
xrlp INN SF VSS rppd w=4e-6 l=38.55e-6 b=0 $ 2.5 kohm, its thermal noise reaches S1 inside the loop bandwidth
xclp SF INP cap_cmim w=73e-6 l=73e-6 $ 8 pF, 8 MHz

* INPUT CHOPPER
xsian SF CH GA VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=4.64p ad=3.48p ps=34.32u pd=25.74u $ at VCM both halves are near threshold at ss_cold, and their thermal noise reaches S1 inside the loop bandwidth
xsiap SF CHB GA VDD sg13_lv_pmos w=48u l=0.13u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u
xsibn INP CH GB VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=4.64p ad=3.48p ps=34.32u pd=25.74u
xsibp INP CHB GB VDD sg13_lv_pmos w=48u l=0.13u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u
xsjan SF CHB GB VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=4.64p ad=3.48p ps=34.32u pd=25.74u
xsjap SF CH GB VDD sg13_lv_pmos w=48u l=0.13u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u
xsjbn INP CHB GA VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=4.64p ad=3.48p ps=34.32u pd=25.74u
xsjbp INP CH GA VDD sg13_lv_pmos w=48u l=0.13u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u

* AUXILIARY PAIR
xmat TA NT VSS VSS sg13_lv_nmos w=72u l=0.5u ng=12 as=12.18p ad=10.44p ps=88.06u pd=75.48u $ 88 uA at tt
xma1 PA GA TA VSS sg13_lv_nmos w=32u l=1u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u $ gm sets the loop bandwidth with CN, and the injected noise goes as 1/gm
xma2 PB GB TA VSS sg13_lv_nmos w=32u l=1u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
xma1c QA VC PA VSS sg13_lv_nmos w=16u l=0.25u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u $ cascodes raise the DC gain, whose error NUL cannot chop away
xma2c QB VC PB VSS sg13_lv_nmos w=16u l=0.25u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
xmaa QA G VDD VDD sg13_lv_pmos w=32u l=2u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
xmab QB G VDD VDD sg13_lv_pmos w=32u l=2u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u

* OUTPUT CHOPPER
* The two mirror halves swap roles each phase, which chops the output and averages out their mismatch.
xsoan QA CH G VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xsoap QA CHB G VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
xsobn QB CH NUL VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xsobp QB CHB NUL VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
xsqbn QB CHB G VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xsqbp QB CH G VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
xsqan QA CHB NUL VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xsqap QA CH NUL VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u

* INTEGRATOR
xcn NUL VSS cap_cmim w=73e-6 l=73e-6 $ 8 pF, with the auxiliary gm it sets the loop bandwidth, and the noise let into S1 goes as 1/C

* NULLING PAIR
xmnt TN NT VSS VSS sg13_lv_nmos w=72u l=0.5u ng=12 as=12.18p ad=10.44p ps=88.06u pd=75.48u $ 92 uA at tt, a range of about +/-20 mV at the input
xmn1 D2 NUL TN VSS sg13_lv_nmos w=32u l=1u ng=2 as=9.28p ad=4.64p ps=65.16u pd=32.58u $ gm 0.73 mS against 4.1 mS of the main pair
xmn2 D1 G TN VSS sg13_lv_nmos w=32u l=1u ng=2 as=9.28p ad=4.64p ps=65.16u pd=32.58u

* POWER-ON HOLD
* NUL is shorted to G until TMR crosses the inverter threshold, about 80 ns after the bias starts at tt.
* Without it the integrator's start-up transient drives NUL to one side and the loop needs microseconds.
xmtc TMR IB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ 2.6 uA at tt
xct TMR VSS cap_cmim w=12.9e-6 l=12.9e-6 $ 0.25 pF
xmhn1 RST TMR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmhp1 RST TMR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmhn2 RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmhp2 RSTB RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xshn NUL RST G VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u $ wide, it carries the auxiliary current while held
xshp NUL RSTB G VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u

.ends ota1
