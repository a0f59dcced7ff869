model_comp_offset: input offset of four comparators from a short ramp

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vlcm lcm 0 {vdd/2}

* CLOCK THROUGH THE CLOCK GENERATOR'S DRIVER
* Each comparator gets its own copy of the last two stages of clkgen's C_k path.
vck cks 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rck cks cka 50
xmpl0 ckl0 cka vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmnl0 ckl0 cka 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmpc0 ck0 ckl0 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xmnc0 ck0 ckl0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xwck0 ck0 0 cparasitic c=10f
xmpl1 ckl1 cka vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmnl1 ckl1 cka 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmpc1 ck1 ckl1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xmnc1 ck1 ckl1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xwck1 ck1 0 cparasitic c=10f
xmpl2 ckl2 cka vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmnl2 ckl2 cka 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmpc2 ck2 ckl2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xmnc2 ck2 ckl2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xwck2 ck2 0 cparasitic c=10f
xmpl3 ckl3 cka vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmnl3 ckl3 cka 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmpc3 ck3 ckl3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xmnc3 ck3 ckl3 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xwck3 ck3 0 cparasitic c=10f

* INPUTS
* A differential ramp of 0.3 mV/ns up and back moves 3 mV per clock cycle, which is the resolution of each flip point.
.param span=42m ramp=140n
vinp0 inps0 0 pwl(0 {vdd/2-span/4} 5n {vdd/2-span/4} {5n+ramp} {vdd/2+span/4} {5n+2*ramp} {vdd/2-span/4})
rinp0 inps0 inp0 50
vinn0 inns0 0 pwl(0 {vdd/2+span/4} 5n {vdd/2+span/4} {5n+ramp} {vdd/2-span/4} {5n+2*ramp} {vdd/2+span/4})
rinn0 inns0 inn0 50
vinp1 inps1 0 pwl(0 {vdd/2-span/4} 5n {vdd/2-span/4} {5n+ramp} {vdd/2+span/4} {5n+2*ramp} {vdd/2-span/4})
rinp1 inps1 inp1 50
vinn1 inns1 0 pwl(0 {vdd/2+span/4} 5n {vdd/2+span/4} {5n+ramp} {vdd/2-span/4} {5n+2*ramp} {vdd/2+span/4})
rinn1 inns1 inn1 50
vinp2 inps2 0 pwl(0 {vdd/2-span/4} 5n {vdd/2-span/4} {5n+ramp} {vdd/2+span/4} {5n+2*ramp} {vdd/2-span/4})
rinp2 inps2 inp2 50
vinn2 inns2 0 pwl(0 {vdd/2+span/4} 5n {vdd/2+span/4} {5n+ramp} {vdd/2-span/4} {5n+2*ramp} {vdd/2+span/4})
rinn2 inns2 inn2 50
vinp3 inps3 0 pwl(0 {vdd/2-span/4} 5n {vdd/2-span/4} {5n+ramp} {vdd/2+span/4} {5n+2*ramp} {vdd/2-span/4})
rinp3 inps3 inp3 50
vinn3 inns3 0 pwl(0 {vdd/2+span/4} 5n {vdd/2+span/4} {5n+ramp} {vdd/2-span/4} {5n+2*ramp} {vdd/2+span/4})
rinn3 inns3 inn3 50

* COMPARATORS AND THEIR LOADS
xdut0 vdd 0 ck0 inp0 inn0 q0 qb0 comparator
xwq0 q0 0 cparasitic c=5f
xffn0 ffo0 q0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06
xffp0 ffo0 q0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=5.8e-13 ad=5.8e-13 ps=4.58e-06 pd=4.58e-06
xdrvd0 vdd 0 0 q0 d0 refdrv
xjd0 d0 0 cparasitic c=8f
xrd0 d0 lcm 0 rppd w=1e-6 l=76e-6 b=0
xwqb0 qb0 0 cparasitic c=5f
xdrve0 vdd 0 0 qb0 e0 refdrv
xje0 e0 0 cparasitic c=8f
xre0 e0 lcm 0 rppd w=1e-6 l=450e-6 b=0
xdut1 vdd 0 ck1 inp1 inn1 q1 qb1 comparator
xwq1 q1 0 cparasitic c=5f
xffn1 ffo1 q1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06
xffp1 ffo1 q1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=5.8e-13 ad=5.8e-13 ps=4.58e-06 pd=4.58e-06
xdrvd1 vdd 0 0 q1 d1 refdrv
xjd1 d1 0 cparasitic c=8f
xrd1 d1 lcm 0 rppd w=1e-6 l=76e-6 b=0
xwqb1 qb1 0 cparasitic c=5f
xdrve1 vdd 0 0 qb1 e1 refdrv
xje1 e1 0 cparasitic c=8f
xre1 e1 lcm 0 rppd w=1e-6 l=450e-6 b=0
xdut2 vdd 0 ck2 inp2 inn2 q2 qb2 comparator
xwq2 q2 0 cparasitic c=5f
xffn2 ffo2 q2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06
xffp2 ffo2 q2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=5.8e-13 ad=5.8e-13 ps=4.58e-06 pd=4.58e-06
xdrvd2 vdd 0 0 q2 d2 refdrv
xjd2 d2 0 cparasitic c=8f
xrd2 d2 lcm 0 rppd w=1e-6 l=76e-6 b=0
xwqb2 qb2 0 cparasitic c=5f
xdrve2 vdd 0 0 qb2 e2 refdrv
xje2 e2 0 cparasitic c=8f
xre2 e2 lcm 0 rppd w=1e-6 l=450e-6 b=0
xdut3 vdd 0 ck3 inp3 inn3 q3 qb3 comparator
xwq3 q3 0 cparasitic c=5f
xffn3 ffo3 q3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06
xffp3 ffo3 q3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=5.8e-13 ad=5.8e-13 ps=4.58e-06 pd=4.58e-06
xdrvd3 vdd 0 0 q3 d3 refdrv
xjd3 d3 0 cparasitic c=8f
xrd3 d3 lcm 0 rppd w=1e-6 l=76e-6 b=0
xwqb3 qb3 0 cparasitic c=5f
xdrve3 vdd 0 0 qb3 e3 refdrv
xje3 e3 0 cparasitic c=8f
xre3 e3 lcm 0 rppd w=1e-6 l=450e-6 b=0

.save v(q0) v(inp0) v(inn0) v(q1) v(inp1) v(inn1) v(q2) v(inp2) v(inn2) v(q3) v(inp3) v(inn3)
.tran 10p {2*ramp+15n} 0 100p

* FLIP POINTS
.meas tran up_p0 find v(inp0) when v(q0)='vdd/2' rise=1 td=5n
.meas tran up_n0 find v(inn0) when v(q0)='vdd/2' rise=1 td=5n
.meas tran down_p0 find v(inp0) when v(q0)='vdd/2' fall=1 td={5n+ramp}
.meas tran down_n0 find v(inn0) when v(q0)='vdd/2' fall=1 td={5n+ramp}
.meas tran offset0_mv param='(up_p0-up_n0+down_p0-down_n0)/2*1e3'
.meas tran up_p1 find v(inp1) when v(q1)='vdd/2' rise=1 td=5n
.meas tran up_n1 find v(inn1) when v(q1)='vdd/2' rise=1 td=5n
.meas tran down_p1 find v(inp1) when v(q1)='vdd/2' fall=1 td={5n+ramp}
.meas tran down_n1 find v(inn1) when v(q1)='vdd/2' fall=1 td={5n+ramp}
.meas tran offset1_mv param='(up_p1-up_n1+down_p1-down_n1)/2*1e3'
.meas tran up_p2 find v(inp2) when v(q2)='vdd/2' rise=1 td=5n
.meas tran up_n2 find v(inn2) when v(q2)='vdd/2' rise=1 td=5n
.meas tran down_p2 find v(inp2) when v(q2)='vdd/2' fall=1 td={5n+ramp}
.meas tran down_n2 find v(inn2) when v(q2)='vdd/2' fall=1 td={5n+ramp}
.meas tran offset2_mv param='(up_p2-up_n2+down_p2-down_n2)/2*1e3'
.meas tran up_p3 find v(inp3) when v(q3)='vdd/2' rise=1 td=5n
.meas tran up_n3 find v(inn3) when v(q3)='vdd/2' rise=1 td=5n
.meas tran down_p3 find v(inp3) when v(q3)='vdd/2' fall=1 td={5n+ramp}
.meas tran down_n3 find v(inn3) when v(q3)='vdd/2' fall=1 td={5n+ramp}
.meas tran offset3_mv param='(up_p3-up_n3+down_p3-down_n3)/2*1e3'
.end
