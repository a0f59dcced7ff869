model_comp_delay: decision time of four comparators at 5 mV and 0.05 mV about their offsets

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
* Each comparator sees its own offset plus and then minus 5 mV.
.param offset0=0 offset1=0 offset2=0 offset3=0 od=5m
vinp0 inps0 0 pwl(0 {vdd/2+offset0-od} 9.5n {vdd/2+offset0-od} 9.55n {vdd/2+offset0+od} 19.5n {vdd/2+offset0+od} 19.55n {vdd/2+offset0-od})
rinp0 inps0 inp0 50
vinn0 inns0 0 {vdd/2}
rinn0 inns0 inn0 50
vinp1 inps1 0 pwl(0 {vdd/2+offset1-od} 9.5n {vdd/2+offset1-od} 9.55n {vdd/2+offset1+od} 19.5n {vdd/2+offset1+od} 19.55n {vdd/2+offset1-od})
rinp1 inps1 inp1 50
vinn1 inns1 0 {vdd/2}
rinn1 inns1 inn1 50
vinp2 inps2 0 pwl(0 {vdd/2+offset2-od} 9.5n {vdd/2+offset2-od} 9.55n {vdd/2+offset2+od} 19.5n {vdd/2+offset2+od} 19.55n {vdd/2+offset2-od})
rinp2 inps2 inp2 50
vinn2 inns2 0 {vdd/2}
rinn2 inns2 inn2 50
vinp3 inps3 0 pwl(0 {vdd/2+offset3-od} 9.5n {vdd/2+offset3-od} 9.55n {vdd/2+offset3+od} 19.5n {vdd/2+offset3+od} 19.55n {vdd/2+offset3-od})
rinp3 inps3 inp3 50
vinn3 inns3 0 {vdd/2}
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

.control
save vdd ck0 q0 qb0 xdut0.op xdut0.on ck1 q1 qb1 xdut1.op xdut1.on ck2 q2 qb2 xdut2.op xdut2.on ck3 q3 qb3 xdut3.op xdut3.on
tran 5p 24n 0 20p
let half = v(vdd)[0] / 2
let small = v(vdd)[0] / 20
let large = v(vdd)[0] / 4
let missed = 0
let delays = vector(4) * 0
let taus = vector(4) * 0

* DECISION TIME AND REGENERATION
* The time constant is taken from the growth of the StrongARM's own differential output between
* a twentieth and a quarter of the supply, so an offset left from the ramp does not enter it.
foreach k 0 1 2 3
  let delay = 0
  let tau = 0
  let split = abs(v(xdut{$k}.op) - v(xdut{$k}.on))
  foreach td 10n 20n
    let edge = -1
    let q_edge = -1
    let qb_edge = -1
    let t_small = -1
    let t_large = -1
    meas tran edge when v(ck$k)=$&half rise=1 td=$td
    meas tran q_edge when v(q$k)=$&half cross=1 td=$&edge
    meas tran qb_edge when v(qb$k)=$&half cross=1 td=$&edge
    meas tran t_small when split=$&small rise=1 td=$&edge
    meas tran t_large when split=$&large rise=1 td=$&t_small
    if edge lt 0 or q_edge lt 0 or qb_edge lt 0 or t_small lt 0 or t_large lt 0
      let missed = missed + 1
    end
    let got = max(q_edge, qb_edge) - edge
    if got gt delay
      let delay = got
    end
    let growth = (t_large - t_small) / ln(5)
    if growth gt tau
      let tau = growth
    end
  end
  let delays[$k] = delay * 1e12
  let taus[$k] = tau * 1e12
end
if missed eq 0
  let delay0_ps = delays[0]
  let tau0_ps = taus[0]
  echo "delay0_ps = $&delay0_ps"
  echo "tau0_ps = $&tau0_ps"
  let delay1_ps = delays[1]
  let tau1_ps = taus[1]
  echo "delay1_ps = $&delay1_ps"
  echo "tau1_ps = $&tau1_ps"
  let delay2_ps = delays[2]
  let tau2_ps = taus[2]
  echo "delay2_ps = $&delay2_ps"
  echo "tau2_ps = $&tau2_ps"
  let delay3_ps = delays[3]
  let tau3_ps = taus[3]
  echo "delay3_ps = $&delay3_ps"
  echo "tau3_ps = $&tau3_ps"
else
  echo "Error: $&missed comparator decisions without their events"
end
.endc
.end
