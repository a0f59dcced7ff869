* mod_dc: modulator on a DC input, supply ramped from zero

.include ../cells/dewkay.spice

.include modulator.spice

* INPUT THROUGH 50 OHM
vinsource vinsrc 0 pwl(0 0 50n {vdd/2 + dcin*vdd/4})
rinsource vinsrc VIN 50

* RFB1 REPLICA
* Two units of the feedback resistor across a fixed 0.3 V give its value at this corner.
vreplica rep 0 0.3
xreplica1 rep repmid 0 rppd w=2e-6 l=80.0e-6 b=0
xreplica2 repmid 0 0 rppd w=2e-6 l=80.0e-6 b=0

* CONSTANTS FOR THE CONTROL BLOCK
vvdd vddref 0 {vdd}
vdcin dcinref 0 {dcin}
rvdd vddref 0 1meg
rdcin dcinref 0 1meg

.control
set wr_singlescale
set wr_vecnames
save v(vddref) v(dcinref) i(vsupply) i(vrefp) i(vrefn) i(vreplica) VDD VREFP VREFN
+ xdut.ib1 xdut.s1 VCM xdut.out1 xdut.out2 xdut.ch
+ xdut.w0 xdut.w1 xdut.w2 xdut.w3 BIT0 BIT1 BIT2 BIT3 WORD0 WORD1 WORD2 WORD3 DCLK
+ xdut.d0 xdut.d1 xdut.d2 xdut.d3
+ xdut.xint1.f0 xdut.xint1.f1 xdut.xint1.f2 xdut.xint1.f3
+ xdut.xcmp0.op xdut.xcmp0.on xdut.xcmp1.op xdut.xcmp1.on
+ xdut.xcmp2.op xdut.xcmp2.on xdut.xcmp3.op xdut.xcmp3.on

* trtol 20 and 40 shift the bitstream means by up to 3 counts and can land a step where Newton gives NaN (the stops at "VCM");
* a 200 ps largest step only lengthens the steps between edges (modulator notes, steps at VCM traced). A record that
* still stops on such a step is run once more at 190 ps by dewkay/mod_dc.py, which prints largest_step_ps.
option trtol=10
tran 20p 2.65u 0.38u 200p
let vdd = v(vddref)[0]
let dcin = v(dcinref)[0]

* power over the counted record
let power = -(v(VDD)*i(vsupply) + v(VREFP)*i(vrefp) + v(VREFN)*i(vrefn))
meas tran power_w avg power from=0.72u to=2.64u
let power_mw = power_w*1e3
echo "power_mw = $&power_mw"

* values for the post script
meas tran ib_start find v(xdut.ib1) at=0.4u
meas tran ib_end find v(xdut.ib1) at=2.64u
let rfb1_ohm = -0.3/i(vreplica)[0]
echo "vdd = $&vdd" > mod_dc.values
echo "dcin = $&dcin" >> mod_dc.values
echo "rfb1_ohm = $&rfb1_ohm" >> mod_dc.values
echo "ib_start = $&ib_start" >> mod_dc.values
echo "ib_end = $&ib_end" >> mod_dc.values
echo "vrefn = 0" >> mod_dc.values
echo "vrefp = $&vdd" >> mod_dc.values

* waveforms for the post script
linearize
let s1 = v(xdut.s1)
let vcm = v(VCM)
let out1 = v(xdut.out1)
let out2 = v(xdut.out2)
let ch = v(xdut.ch)
let w0 = v(xdut.w0)
let w1 = v(xdut.w1)
let w2 = v(xdut.w2)
let w3 = v(xdut.w3)
let bit0 = v(BIT0)
let bit1 = v(BIT1)
let bit2 = v(BIT2)
let bit3 = v(BIT3)
let d0 = v(xdut.d0)
let d1 = v(xdut.d1)
let d2 = v(xdut.d2)
let d3 = v(xdut.d3)
let far0 = v(xdut.xint1.f0)
let far1 = v(xdut.xint1.f1)
let far2 = v(xdut.xint1.f2)
let far3 = v(xdut.xint1.f3)
let sap0 = v(xdut.xcmp0.op)
let san0 = v(xdut.xcmp0.on)
let sap1 = v(xdut.xcmp1.op)
let san1 = v(xdut.xcmp1.on)
let sap2 = v(xdut.xcmp2.op)
let san2 = v(xdut.xcmp2.on)
let sap3 = v(xdut.xcmp3.op)
let san3 = v(xdut.xcmp3.on)
let word0 = v(WORD0)
let word1 = v(WORD1)
let word2 = v(WORD2)
let word3 = v(WORD3)
let dclk = v(DCLK)
wrdata mod_dc.txt s1 vcm out1 out2 ch w0 w1 w2 w3 bit0 bit1 bit2 bit3 d0 d1 d2 d3 far0 far1 far2 far3 sap0 san0 sap1 san1 sap2 san2 sap3 san3 word0 word1 word2 word3 dclk
.endc
.end
