bias start-up from a supply ramp

* SUPPLY
vsup vsrc 0 pwl(0 0 50n {vdd})
rsup vsrc vdd 1

xdut vdd 0 ib1 ib2 bias

* OP-AMP INPUT DIODES
vm1 d1 ib1 0
vm2 d2 ib2 0
xmd1 d1 d1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=5.16u pd=0.58u
xmd2 d2 d2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=5.16u pd=0.58u

.control
save time vm1#branch vm2#branch
tran 0.2n 1.5u 0 0.5n
let last = length(time) - 1
let ib1 = vm1#branch
let ib2 = vm2#branch
let ib1_ua = ib1[last] * 1e6
let ib2_ua = ib2[last] * 1e6

* LAST EXCURSION OUTSIDE 5 PERCENT
let out1 = abs(ib1 - ib1[last]) gt 0.05 * abs(ib1[last])
let out2 = abs(ib2 - ib2[last]) gt 0.05 * abs(ib2[last])
let tout = vecmax(((out1 + out2) gt 0) * time)
let settle_ns = (tout - 50e-9) * 1e9

* A core that settles before the ramp ends is reported as 0 ns.
if settle_ns lt 0
  let settle_ns = 0
end

if ib1_ua lt 5 or ib2_ua lt 5
  echo "Error: bias stuck near zero current"
else
  if tout gt 1.3e-6
    echo "Error: bias current never settles"
  else
    echo "settle_ns = $&settle_ns"
    echo "ib1_ua = $&ib1_ua"
    echo "ib2_ua = $&ib2_ua"
  end
end
.endc

.end
