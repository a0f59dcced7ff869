* mod_tone: modulator on a tone, amplitude in full-scale units

.include ../cells/dewkay.spice

.include modulator.spice

* INPUT THROUGH 50 OHM
vinsource vinsrc 0 sin({vdd/2} {amplitude*vdd/4} {ftone} 0.4u)
rinsource vinsrc VIN 50

.csparam tstop={tstop}

.control
set wr_singlescale
set wr_vecnames
save VIN VCM xdut.out1 xdut.out2 xdut.w0 xdut.w1 xdut.w2 xdut.w3 BIT0 BIT1 BIT2 BIT3

* trtol raised from 7 to 20 cuts the time points by a third. Its check against reltol = 1e-4 is in the modulator notes.
* With a 100 ps largest step the tt record stopped at VCM, and with 20 ps it ran through (modulator notes).
option trtol=20
tran 20p $&tstop 0.38u 20p
linearize
let vin = v(VIN)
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
wrdata mod_tone.txt vin vcm out1 out2 w0 w1 w2 w3 bit0 bit1 bit2 bit3
.endc
.end
