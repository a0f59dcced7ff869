* SUPPLY, BIAS AND VCM
.include ../cells/bias.spice
vdd VDD 0 {vdd}
xbias VDD 0 IB IB2 bias
vcm VCMS 0 {vdd/2}
rcm VCMS VCM 50

* INPUT
vin VINS 0 {vdd/2} ac 1
rin VINS VIN 50

* DRIVERS, WINDOWS AND CHOPPER HELD
* An .ac or .noise run is linear about one operating point, so the windows and the chopper stand
* still. Every window is closed, which returns all four Rfb1 to VCM as between windows, and CH and
* CHB hold the nulling path in one phase.
vlo LO 0 0
vhi HI 0 {vdd}
rd0 LO D0 50
rd1 HI D1 50
rd2 LO D2 50
rd3 HI D3 50
rw0 LO W0 50
rw1 LO W1 50
rw2 LO W2 50
rw3 LO W3 50
rwb0 HI WB0 50
rwb1 HI WB1 50
rwb2 HI WB2 50
rwb3 HI WB3 50
rch HI CH 50
rchb LO CHB 50


* LOAD
* OUT1 is loaded by Rin2 into the int2 virtual ground, modelled as the same two rppd units
* to a VCM-level node of its own, and by the top level's 10 fF of wire. On the shared VCM the
* Rin2 current would move VCM through its source.
xwout1 OUT1 0 cparasitic c=10f
vcm2 VCM2S 0 {vdd/2}
rcm2 VCM2S VCM2 50
xrl1 OUT1 L1 0 rppd w=1e-6 l=38.65e-6 b=0
xrl2 L1 VCM2 0 rppd w=1e-6 l=38.65e-6 b=0
