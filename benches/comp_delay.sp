Comparator decision delay at 5 mV overdrive

.param od=5m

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

* INPUTS
vinn inns 0 {vdd/2}
rinn inns inn 50
vinp inps 0 pwl(0 {vdd/2-od} 9.5n {vdd/2-od} 9.55n {vdd/2+od} 19.5n {vdd/2+od} 19.55n {vdd/2-od})
rinp inps inp 50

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

.save v(ck) v(q) v(qb)
.tran 5p 30n

* RISING DECISION (+OD AFTER -OD)
.meas tran tq_rise trig v(ck) val='vdd/2' td=10n rise=1 targ v(q) val='vdd/2' td=10n rise=1
.meas tran tqb_fall trig v(ck) val='vdd/2' td=10n rise=1 targ v(qb) val='vdd/2' td=10n fall=1
.meas tran delay_rise_ns param='max(tq_rise, tqb_fall)*1e9'

* FALLING DECISION (-OD AFTER +OD)
.meas tran tq_fall trig v(ck) val='vdd/2' td=20n rise=1 targ v(q) val='vdd/2' td=20n fall=1
.meas tran tqb_rise trig v(ck) val='vdd/2' td=20n rise=1 targ v(qb) val='vdd/2' td=20n rise=1
.meas tran delay_fall_ns param='max(tq_fall, tqb_rise)*1e9'

.meas tran delay_ns param='max(delay_rise_ns, delay_fall_ns)'

.end
