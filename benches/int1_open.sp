int1_open: ota1's open-loop gain with its integrator load, the loop broken at ota1's input

.include int1_held.spice
.include int1_open.spice
xdut VDD 0 IB VCM VIN S1 OUT1 D0 D1 D2 D3 W0 W1 W2 W3 WB0 WB1 WB2 WB3 CH CHB SG int1_open

* LOOP BROKEN AT OTA1'S INPUT
* int1_open is int1 with ota1's input pair gate and the nulling path's sense resistor moved from S1 to SG.
* At DC, lb1 and lb2 tie OUT1, S1 and SG as C1's feedback does, so the operating point is the integrator's.
* At AC they are open: SG takes the signal through cb, and S1 keeps C1, Rin and the four Rfb1 as OUT1's load.
* The nodeset starts the operating point near the tie: without it the solver fell back to a transient
* operating point that left SG away from S1 with the schematic ota1 at ss_cold.
lb1 OUT1 S1 1e6
.nodeset v(SG)={vdd/2} v(S1)={vdd/2} v(OUT1)={vdd/2}
lb2 S1 SG 1e6
cb SG SGAC 1
vsg SGAC 0 dc 0 ac 1

.control
save SG S1 OUT1 VCM
op
* The tie must hold: SG and OUT1 at one DC level.
let tie = abs(v(sg) - v(out1)) * 1e3
echo "tie_mv = $&tie"
alter @vin[acmag] = 0
ac dec 40 1e3 1e10
* VCM moves a little through its source, so SG is taken against it.
let a_gain = -v(out1) / (v(sg) - v(vcm))
let a_db = db(a_gain)
let a_ph = 180 / pi * cph(a_gain)
meas ac a_low find a_db at=1e3
meas ac a_ugb when a_db=0 cross=1
meas ac a_phase find a_ph at=a_ugb
let ugb = a_ugb / 1e6
let pm_a = 180 + a_phase
echo "dc_gain_db = $&a_low"
echo "ugb_mhz = $&ugb"
echo "pm_open_deg = $&pm_a"
wrdata int1_open_gain.txt a_db a_ph
.endc
.end
