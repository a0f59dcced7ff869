model_int2: second integrator op-amp response and input noise for the model

* SUPPLY AND VCM
vsup VDDS 0 {vdd}
rsup VDDS VDD 1
vcm VCMS 0 {vdd/2}
rcm VCMS VCM 50

* BIAS CELL
* IB1 feeds a copy of the ota1 input diode, so the cell runs as in the modulator.
xbias VDD 0 IB1 IB2S bias
vib2 IB2 IB2S 0
xmd1 IB1 IB1 VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u

* INPUT
vin VINS 0 {vdd/2} ac 1
rin VINS IN 50

* DRIVERS AND WINDOWS HELD
vlo LO 0 0
vhi HI 0 {vdd}
re0 LO E0 50
re1 HI E1 50
re2 LO E2 50
re3 HI E3 50
rw0 LO W0 50
rw1 LO W1 50
rw2 LO W2 50
rw3 LO W3 50
rwb0 HI WB0 50
rwb1 HI WB1 50
rwb2 HI WB2 50
rwb3 HI WB3 50

xdut VDD 0 IB2 VCM IN S2 OUT2 E0 E1 E2 E3 W0 W1 W2 W3 WB0 WB1 WB2 WB3 int2

* COMPARATOR LOAD
* The clocks are held low, so every StrongARM sits in reset with its input pair on OUT2.
vddc VDDC 0 {vdd}
rck LO CK 50
xc0 VDDC 0 CK OUT2 VCM Q0 QB0 comparator
xc1 VDDC 0 CK OUT2 VCM Q1 QB1 comparator
xc2 VDDC 0 CK OUT2 VCM Q2 QB2 comparator
xc3 VDDC 0 CK OUT2 VCM Q3 QB3 comparator
xwout2 OUT2 0 cparasitic c=15f

* DC PATH ACROSS C2
rbig S2 OUT2 100k noisy=0
iinj 0 OUT2 dc 0 ac 0

.control

* OP-AMP GAIN WITH ITS LOAD
ac dec 40 1e3 1e10
let a_gain = -v(out2) / (v(s2) - v(vcm))
let a_db = db(a_gain)
let a_ph = 180 / pi * cph(a_gain)
let a_ugb = -1
meas ac a_low find a_db at=1e3
meas ac a_ugb when a_db=0 cross=1
if a_ugb gt 0
  meas ac a_phase find a_ph at=a_ugb
  let ugb = a_ugb / 1e6
  let pm = 180 + a_phase
  echo "gain2_db = $&a_low"
  echo "ugb2_mhz = $&ugb"
  echo "pm2_deg = $&pm"
else
  echo "Error: the ota2 gain found no 0 dB crossing"
end

* INPUT NOISE OVER THE BAND
noise v(OUT2) vin dec 50 1e4 3.125e6
setplot
let band = inoise_total * 1e6
echo "noise2_uv = $&band"
.endc
.end
