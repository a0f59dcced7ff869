.subckt comparator VDD VSS CK INP INN Q QB

* STRONGARM
xtail tail CK VSS VSS sg13_lv_nmos w=28u l=0.13u ng=4 as=6.09e-12 ad=4.06e-12 ps=1.574e-05 pd=1.16e-06 ; tail node peaks at 35 mV in evaluation, ss_cold
xinp fn INP tail VSS sg13_lv_nmos w=20u l=0.2u ng=4 as=4.35e-12 ad=2.9e-12 ps=1.174e-05 pd=1.16e-06 ; VGS near 0.5 V at ss_cold puts gm/ID near 16, pair sigma 2.8 mV
xinn fp INN tail VSS sg13_lv_nmos w=20u l=0.2u ng=4 as=4.35e-12 ad=2.9e-12 ps=1.174e-05 pd=1.16e-06 ; 16u gave 0.60 ns, 24u 0.53 ns, 20u keeps input cap near 40 fF
xln1 on op fn VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16e-12 ad=5.8e-13 ps=5.16e-06 pd=5.8e-07 ; 6u was slower, extra self-load
xln2 op on fp VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16e-12 ad=5.8e-13 ps=5.16e-06 pd=5.8e-07
xlp1 on op VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06 ; near cut-off at ss_cold, 4u added load and 35 ps
xlp2 op on VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06

* PRECHARGE
xpre1 on CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06 ; fn within 2 mV of VDD 1 ns into reset, ss_cold
xpre2 op CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06
xpre3 fn CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06
xpre4 fp CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06

* LATCH BUFFERS
* The latch is driven only through these inverters. Tying its pull-ups to on and op directly
* gave a state-dependent load and about 2 mV of anti-hysteresis at tt.
xbn1 sn on VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06 ; high trip point, still below the 0.6 V common-mode dip
xbp1 sn on VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=5.8e-13 ad=5.8e-13 ps=4.58e-06 pd=4.58e-06
xbn2 sp op VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06
xbp2 sp op VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=5.8e-13 ad=5.8e-13 ps=4.58e-06 pd=4.58e-06

* SR LATCH
xsd1 qi sp VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16e-12 ad=5.8e-13 ps=5.16e-06 pd=5.8e-07 ; overrides the 3u keeper PMOS by about 4 to 1
xsd2 qbi sn VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16e-12 ad=5.8e-13 ps=5.16e-06 pd=5.8e-07
xkn1 qi qbi VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06 ; hold only
xkp1 qi qbi VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=8.7e-13 ad=8.7e-13 ps=6.58e-06 pd=6.58e-06 ; pulls the far side up, sets QB edge
xkn2 qbi qi VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.45e-13 ad=1.45e-13 ps=1.58e-06 pd=1.58e-06
xkp2 qbi qi VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=8.7e-13 ad=8.7e-13 ps=6.58e-06 pd=6.58e-06

* OUTPUT INVERTERS
xqn Q qbi VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16e-12 ad=5.8e-13 ps=5.16e-06 pd=5.8e-07 ; fanout about 8 into refdrv, 110 ps at ss_cold (FO4 70 ps)
xqp Q qbi VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32e-12 ad=1.16e-12 ps=9.16e-06 pd=5.8e-07
xqbn QB qi VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16e-12 ad=5.8e-13 ps=5.16e-06 pd=5.8e-07
xqbp QB qi VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32e-12 ad=1.16e-12 ps=9.16e-06 pd=5.8e-07

.ends comparator
