* mod_tone: modulator on a 1.5625 MHz tone at half of full scale

.include ../cells/dewkay.spice

* SUPPLIES
vsupply VDD 0 pwl(0 0 50n {vdd})
vrefp VREFP 0 pwl(0 0 50n {vdd})
vrefn VREFN 0 0

* VCM AND INPUT THROUGH 50 OHM
vcmsource vcmsrc 0 pwl(0 0 50n {vdd/2})
rcmsource vcmsrc VCM 50
vinsource vinsrc 0 sin({vdd/2} {vdd/8} 1.5625meg 0.4u)
rinsource vinsrc VIN 50

* CLOCK, 400 MHZ, 50 PS EDGES
vclock clksrc 0 pulse(0 {vdd} 60n 50p 50p 1.2n 2.5n)
rclock clksrc CLK 50

xdut VDD 0 VREFP VREFN VCM VIN CLK BIT0 BIT1 BIT2 BIT3 DCLK dewkay

* OUTPUT LOADS
xwb0 BIT0 0 cparasitic c=5f
xwb1 BIT1 0 cparasitic c=5f
xwb2 BIT2 0 cparasitic c=5f
xwb3 BIT3 0 cparasitic c=5f
xwdclk DCLK 0 cparasitic c=10f

.control
set wr_singlescale
set wr_vecnames
save VIN VCM xdut.out1 xdut.out2 xdut.w0 xdut.w1 xdut.w2 xdut.w3 BIT0 BIT1 BIT2 BIT3
tran 20p 1.68u 0.38u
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
