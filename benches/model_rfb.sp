model_rfb: feedback resistor Rfb1 of each path as int1 draws it

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
xbias VDD 0 IB IB2 bias

* EVERY WINDOW OPEN, S1 AT VCM
* Each D pin sits 0.3 V above S1, and the drop from F to S1 over the path current gives its
* two-unit Rfb1. VIN and VCM sit on S1, so no other current reaches F.
vs1 S1 0 {vdd/2}
vdr DR 0 {vdd/2 + 0.3}
vp0 DR D0 0
vp1 DR D1 0
vp2 DR D2 0
vp3 DR D3 0
vopen WOPEN 0 {vdd}
vshut WSHUT 0 0
vch CH 0 {vdd}
vchb CHB 0 0
xdut VDD 0 IB S1 S1 S1 OUT1 D0 D1 D2 D3 WOPEN WOPEN WOPEN WOPEN WSHUT WSHUT WSHUT WSHUT CH CHB int1
xrl1 OUT1 L1 0 rppd w=1e-6 l=38.65e-6 b=0
xrl2 L1 S1 0 rppd w=1e-6 l=38.65e-6 b=0

* RIN AND C1 REPLICAS
* One Rin unit across a fixed 0.3 V gives Rin, and the current of one C1 at 1 MHz gives C1.
vrepin REPIN 0 0.3
xrepin REPIN 0 0 rppd w=2e-6 l=77.1e-6 b=0
vcrep CREP 0 0 ac 1
xcrep CREP 0 cap_cmim w=25.8e-6 l=25.8e-6

.control
op
let rin = -0.3 / i(vrepin)
echo "rin_ohm = $&rin"
let r0 = (v(xdut.f0) - v(s1)) / i(vp0)
let r1 = (v(xdut.f1) - v(s1)) / i(vp1)
let r2 = (v(xdut.f2) - v(s1)) / i(vp2)
let r3 = (v(xdut.f3) - v(s1)) / i(vp3)
echo "rfb1_0_ohm = $&r0"
echo "rfb1_1_ohm = $&r1"
echo "rfb1_2_ohm = $&r2"
echo "rfb1_3_ohm = $&r3"
ac lin 1 1e6 1e6
let c1 = abs(imag(i(vcrep))) / (2 * pi * 1e6)
echo "c1_farad = $&c1"
.endc
.end
