Comparator input offset from a slow up and down ramp

.param span=25m ramp=1u

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vlcm lcm 0 {vdd/2}

* CLOCK THROUGH THE CLOCK GENERATOR'S DRIVER
* The last two stages of clkgen's C_k path, at its sizes, give CK the edge it has in the modulator.
vck cks 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rck cks cka 50
xmpl ckl cka vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmnl ckl cka 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmpc ck ckl vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xmnc ck ckl 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xwck ck 0 cparasitic c=10f

* DIFFERENTIAL RAMP
* The ramp moves 0.5 mV per clock cycle, which sets the resolution of each flip point.
vinp inps 0 pwl(0 {vdd/2-span/2} 5n {vdd/2-span/2} {5n+ramp} {vdd/2+span/2} {5n+2*ramp} {vdd/2-span/2})
rinp inps inp 50
vinn inns 0 pwl(0 {vdd/2+span/2} 5n {vdd/2+span/2} {5n+ramp} {vdd/2-span/2} {5n+2*ramp} {vdd/2+span/2})
rinn inns inn 50

* DEVICE UNDER TEST
xdut vdd 0 ck inp inn q qb comparator

* LOAD ON Q
xwq q 0 cparasitic c=5f
xffn ffo q 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=2.9e-13 ad=2.9e-13 ps=2.58e-06 pd=2.58e-06
xffp ffo q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=5.8e-13 ad=5.8e-13 ps=4.58e-06 pd=4.58e-06
xdrvd vdd 0 0 q d refdrv
xjd d 0 cparasitic c=8f
xrd d lcm 0 rppd w=1e-6 l=76e-6 b=0

* LOAD ON QB
xwqb qb 0 cparasitic c=5f
xdrve vdd 0 0 qb e refdrv
xje e 0 cparasitic c=8f
xre e lcm 0 rppd w=1e-6 l=450e-6 b=0

.save v(q) v(inp) v(inn)

* A tmax of 100 ps cuts the run fourfold. In three draws at tt the offset moved by less than one 0.5 mV step of the ramp.
.tran 10p {2*ramp+15n} 0 100p

* FLIP POINTS
.meas tran up_p find v(inp) when v(q)='vdd/2' rise=1 td=5n
.meas tran up_n find v(inn) when v(q)='vdd/2' rise=1 td=5n
.meas tran down_p find v(inp) when v(q)='vdd/2' fall=1 td={5n+ramp}
.meas tran down_n find v(inn) when v(q)='vdd/2' fall=1 td={5n+ramp}
.meas tran flip_up_mv param='(up_p-up_n)*1e3'
.meas tran flip_down_mv param='(down_p-down_n)*1e3'
.meas tran offset_mv param='(flip_up_mv+flip_down_mv)/2'

.end
