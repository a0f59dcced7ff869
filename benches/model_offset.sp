model_offset: first integrator DC error with the nulling loop running, for the model's DC transfer

* SUPPLY AND BIAS, RAMPED FROM ZERO
vdd VDD 0 pwl(0 0 50n {vdd})
xbias VDD 0 IB IB2 bias

* VCM AND INPUT THROUGH 50 OHM
vcm VCMS 0 pwl(0 0 50n {vdd/2})
rcm VCMS VCM 50
vin VINS 0 pwl(0 0 50n {vdd/2})
rin VINS VIN 50

* CLOCK, 400 MHZ, 50 PS EDGES
vclock CLKS 0 pulse(0 {vdd} 5n 50p 50p 1.2n 2.5n)
rclock CLKS CLK 50
xclock VDD 0 CLK W0 W1 W2 W3 WB0 WB1 WB2 WB3 C0 C1 C2 C3 DCLK CH CHB clkgen

* COMPARATOR CLOCK AND DCLK LOADS
xwc0 C0 0 cparasitic c=60f
xwc1 C1 0 cparasitic c=60f
xwc2 C2 0 cparasitic c=60f
xwc3 C3 0 cparasitic c=60f
xwdclk DCLK 0 cparasitic c=20f

* REFERENCE DRIVERS, IDLE PATTERN 1 0 1 0
xdrive0 VDD 0 0 VDD D0 refdrv
xdrive1 VDD 0 0 0 D1 refdrv
xdrive2 VDD 0 0 VDD D2 refdrv
xdrive3 VDD 0 0 0 D3 refdrv
xwd0 D0 0 cparasitic c=8f
xwd1 D1 0 cparasitic c=8f
xwd2 D2 0 cparasitic c=8f
xwd3 D3 0 cparasitic c=8f

xdut VDD 0 IB VCM VIN S1 OUT1 D0 D1 D2 D3 W0 W1 W2 W3 WB0 WB1 WB2 WB3 CH CHB int1

* DC PATH ACROSS C1
* Ten Rin units make Rf, so Rin/Rf holds at every corner.
xrf1 S1 RF1 0 rppd w=2e-6 l=77.1e-6 b=0
xrf2 RF1 RF2 0 rppd w=2e-6 l=77.1e-6 b=0
xrf3 RF2 RF3 0 rppd w=2e-6 l=77.1e-6 b=0
xrf4 RF3 RF4 0 rppd w=2e-6 l=77.1e-6 b=0
xrf5 RF4 RF5 0 rppd w=2e-6 l=77.1e-6 b=0
xrf6 RF5 RF6 0 rppd w=2e-6 l=77.1e-6 b=0
xrf7 RF6 RF7 0 rppd w=2e-6 l=77.1e-6 b=0
xrf8 RF7 RF8 0 rppd w=2e-6 l=77.1e-6 b=0
xrf9 RF8 RF9 0 rppd w=2e-6 l=77.1e-6 b=0
xrf10 RF9 OUT1 0 rppd w=2e-6 l=77.1e-6 b=0

* INT2 INPUT LOAD
vcm2 VCM2S 0 pwl(0 0 50n {vdd/2})
rcm2 VCM2S VCM2 50
xrl1 OUT1 L1 0 rppd w=1e-6 l=38.65e-6 b=0
xrl2 L1 VCM2 0 rppd w=1e-6 l=38.65e-6 b=0

* RIN, RF AND C1 REPLICAS
vrepin REPIN 0 0.3
xrepin REPIN 0 0 rppd w=2e-6 l=77.1e-6 b=0
vrepf REPF 0 0.3
xrepf1 REPF RP1 0 rppd w=2e-6 l=77.1e-6 b=0
xrepf2 RP1 RP2 0 rppd w=2e-6 l=77.1e-6 b=0
xrepf3 RP2 RP3 0 rppd w=2e-6 l=77.1e-6 b=0
xrepf4 RP3 RP4 0 rppd w=2e-6 l=77.1e-6 b=0
xrepf5 RP4 RP5 0 rppd w=2e-6 l=77.1e-6 b=0
xrepf6 RP5 RP6 0 rppd w=2e-6 l=77.1e-6 b=0
xrepf7 RP6 RP7 0 rppd w=2e-6 l=77.1e-6 b=0
xrepf8 RP7 RP8 0 rppd w=2e-6 l=77.1e-6 b=0
xrepf9 RP8 RP9 0 rppd w=2e-6 l=77.1e-6 b=0
xrepf10 RP9 0 0 rppd w=2e-6 l=77.1e-6 b=0
vcrep CREP 0 pwl(0 0 1u 1)
xcrep CREP 0 cap_cmim w=25.8e-6 l=25.8e-6

* SUPPLY VALUE FOR THE CONTROL BLOCK
vvdd VDDREF 0 {vdd}
rvdd VDDREF 0 1meg

.control
set wr_singlescale
set wr_vecnames
save v(VDDREF) i(vrepin) i(vrepf) i(vcrep) S1 OUT1 VCM CH xdut.xota.nul
* trtol as in mod_dc cuts the time points; the figure is an average over whole chopper periods.
option trtol=10
tran 10p 0.565u 0 300p
let vdd = v(VDDREF)[0]
let rin_ohm = -0.3 / i(vrepin)[0]
let rf_ohm = -0.3 / i(vrepf)[0]
let c1_farad = -i(vcrep)[length(i(vcrep)) - 1] / 1e6
echo "vdd = $&vdd" > model_offset.values
echo "rin_ohm = $&rin_ohm" >> model_offset.values
echo "rf_ohm = $&rf_ohm" >> model_offset.values
echo "c1_farad = $&c1_farad" >> model_offset.values

linearize
let s1 = v(S1)
let out1 = v(OUT1)
let vcm = v(VCM)
let ch = v(CH)
let nul = v(xdut.xota.nul)
wrdata model_offset.txt s1 out1 vcm ch nul
.endc
.end
