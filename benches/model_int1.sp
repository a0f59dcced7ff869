model_int1: first integrator op-amp response and input noise for the model

* SUPPLY, BIAS AND VCM
vdd VDD 0 {vdd}
xbias VDD 0 IB IB2 bias
vcm VCMS 0 {vdd/2}
rcm VCMS VCM 50

* INPUT
vin VINS 0 {vdd/2} ac 1
rin VINS VIN 50

* DRIVERS, WINDOWS AND CHOPPER HELD
* A linear analysis stands still, so every window is closed and all four Rfb1 return to VCM,
* as between windows. CH and CHB hold the nulling path in one phase.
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

xdut VDD 0 IB VCM VIN S1 OUT1 D0 D1 D2 D3 W0 W1 W2 W3 WB0 WB1 WB2 WB3 CH CHB int1

* INT2 INPUT LOAD
vcm2 VCM2S 0 {vdd/2}
rcm2 VCM2S VCM2 50
xrl1 OUT1 L1 0 rppd w=1e-6 l=38.65e-6 b=0
xrl2 L1 VCM2 0 rppd w=1e-6 l=38.65e-6 b=0

* DC PATH ACROSS C1
rbig S1 OUT1 100k noisy=0
iinj 0 OUT1 dc 0 ac 0

.control

* OP-AMP GAIN WITH ITS LOAD
ac dec 40 1e3 1e10
let a_gain = -v(out1) / (v(s1) - v(vcm))
let a_db = db(a_gain)
let a_ph = 180 / pi * cph(a_gain)
let a_ugb = -1
meas ac a_low find a_db at=1e3
meas ac a_ugb when a_db=0 cross=1
if a_ugb gt 0
  meas ac a_phase find a_ph at=a_ugb
  let ugb = a_ugb / 1e6
  let pm = 180 + a_phase
  echo "gain1_db = $&a_low"
  echo "ugb1_mhz = $&ugb"
  echo "pm1_deg = $&pm"
else
  echo "Error: the ota1 gain found no 0 dB crossing"
end

* INPUT NOISE OVER THE BAND
noise v(OUT1) vin dec 50 1e4 3.125e6
setplot
let band = inoise_total * 1e6
echo "noise1_uv = $&band"
.endc
.end
