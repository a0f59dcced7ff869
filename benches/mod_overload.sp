* mod_overload: modulator held at +1.5 FS and -1.5 FS for 1 us each, then returned to zero

.include ../cells/dewkay.spice

.include modulator.spice

* INPUT THROUGH 50 OHM
vinsource vinsrc 0 pwl(0 0 50n {vdd/2} 0.72u {vdd/2} 0.721u {vdd/2 + 1.5*vdd/4} 1.72u {vdd/2 + 1.5*vdd/4}
+ 1.721u {vdd/2 - 1.5*vdd/4} 2.72u {vdd/2 - 1.5*vdd/4} 2.721u {vdd/2})
rinsource vinsrc VIN 50

* CONSTANTS FOR THE CONTROL BLOCK
vvdd vddref 0 {vdd}
rvdd vddref 0 1meg

.control
set wr_singlescale
set wr_vecnames
save v(vddref) VCM xdut.out1 xdut.out2 xdut.w0 xdut.w1 xdut.w2 xdut.w3 BIT0 BIT1 BIT2 BIT3

* trtol raised from 7 to 20 cuts the time points by a third. Its check against reltol = 1e-4 is in the modulator notes.
option trtol=20
tran 20p 4.01u 0.7u 100p
let vdd = v(vddref)[0]
echo "vdd = $&vdd" > mod_overload.values

linearize
let vcm = v(VCM)
let out1 = v(xdut.out1)
let out2 = v(xdut.out2)
let w0 = v(xdut.w0)
let w1 = v(xdut.w1)
let w2 = v(xdut.w2)
let w3 = v(xdut.w3)
let bit0 = v(BIT0)
let bit1 = v(BIT1)
let bit2 = v(BIT2)
let bit3 = v(BIT3)
wrdata mod_overload.txt vcm out1 out2 w0 w1 w2 w3 bit0 bit1 bit2 bit3
.endc
.end
