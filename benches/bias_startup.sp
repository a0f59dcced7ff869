bias start-up from a supply ramp and from the held zero state

* RAMPED COPY
vsup vsrc 0 pwl(0 0 50n {vdd})
rsup vsrc vdd 1
xdut vdd 0 ib1 ib2 bias

* HELD COPY
* This copy starts at full supply with its core held off (nb at VSS, pb at VDD). The .ic holds the
* two nodes through the operating point and lets go at time zero. With uic the kit's OSDI devices
* ignored the node values at time zero and the core started by itself.
vsuph vsrch 0 {vdd}
rsuph vsrch vddh 1
xheld vddh 0 ib1h ib2h bias
.ic v(xheld.nb)=0 v(xheld.pb)={vdd}

* OP-AMP INPUT BRANCHES
vm1 d1 ib1 0
vm2 d2 ib2 0
xmd1 d1 d1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xmd2 d2 d2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
vm1h d1h ib1h 0
vm2h d2h ib2h 0
xmd1h d1h d1h vddh vddh sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xmd2h d2h d2h vddh vddh sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u

.control
save time vm1#branch vm2#branch vm1h#branch vm2h#branch
tran 0.2n 1.5u 0 0.5n
let last = length(time) - 1
let ib1 = vm1#branch
let ib2 = vm2#branch
let ib1h = vm1h#branch
let ib2h = vm2h#branch
let ib1_ua = ib1[last] * 1e6
let ib2_ua = ib2[last] * 1e6
let ib1_held_ua = ib1h[last] * 1e6
let ib2_held_ua = ib2h[last] * 1e6

* LAST EXCURSION OUTSIDE 5 PERCENT
let out1 = abs(ib1 - ib1[last]) gt 0.05 * abs(ib1[last])
let out2 = abs(ib2 - ib2[last]) gt 0.05 * abs(ib2[last])
let tout = vecmax(((out1 + out2) gt 0) * time)
let settle_ramp_ns = (tout - 50e-9) * 1e9
let out1h = abs(ib1h - ib1h[last]) gt 0.05 * abs(ib1h[last])
let out2h = abs(ib2h - ib2h[last]) gt 0.05 * abs(ib2h[last])
let touth = vecmax(((out1h + out2h) gt 0) * time)
let settle_held_ns = touth * 1e9

* A ramped core that settles before the ramp ends is reported as 0 ns.
if settle_ramp_ns lt 0
  let settle_ramp_ns = 0
end

* A copy stuck near zero current reads as the whole record, so the row fails on a figure.
let record_ns = time[last] * 1e9
if ib1_ua lt 5 or ib2_ua lt 5
  echo "ramped bias stuck near zero current"
  let settle_ramp_ns = record_ns - 50
end
if ib1_held_ua lt 5 or ib2_held_ua lt 5
  echo "bias released from the zero state stays near zero current"
  let settle_held_ns = record_ns
end
let settle_ns = settle_ramp_ns
if settle_held_ns gt settle_ns
  let settle_ns = settle_held_ns
end

* Both running copies must reach the same state.
let mismatch = abs(ib1_held_ua - ib1_ua) / ib1_ua
if settle_ns lt record_ns - 50 and mismatch gt 0.02
  echo "Error: ramped and released copies settle to different currents"
else
  echo "settle_ns = $&settle_ns"
  echo "settle_ramp_ns = $&settle_ramp_ns"
  echo "settle_held_ns = $&settle_held_ns"
  echo "ib1_ua = $&ib1_ua"
  echo "ib2_ua = $&ib2_ua"
end
.endc

.end
