int1_ac: first integrator, loaded op-amp gain and return ratio at S1

.include int1_held.spice

* BENCH ELEMENTS
rbig S1 OUT1 100k $ DC path across C1 for the operating point
iinj 0 OUT1 dc 0 ac 0

.control
save S1 OUT1 VCM vdd#branch
op
let supply = -i(vdd) * 1e6
echo "supply_ua = $&supply"

* OP-AMP GAIN WITH ITS LOAD
* VCM moves a little through its 50 ohm source, so S is taken against it.
ac dec 40 1e3 1e10
let a_gain = -v(out1) / (v(s1) - v(vcm))
let a_db = db(a_gain)
let a_ph = 180 / pi * cph(a_gain)
meas ac a_low find a_db at=1e3
meas ac a_ugb when a_db=0 cross=1
meas ac a_phase find a_ph at=a_ugb
let dc_gain = a_low
let ugb = a_ugb / 1e6
let pm_a = 180 + a_phase
echo "dc_gain_db = $&dc_gain"
echo "ugb_mhz = $&ugb"
echo "pm_a_deg = $&pm_a"
wrdata int1_ac_gain.txt a_db a_ph

* RETURN RATIO FROM CURRENT AT OUT1
alter @vin[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1e3 1e10
let t_gain = ac1.a_gain * (v(s1) - v(vcm)) / v(out1)
let t_db = db(t_gain)
let t_ph = 180 / pi * cph(t_gain)
meas ac t_ugb when t_db=0 cross=last
meas ac t_phase find t_ph at=t_ugb
let ugb_loop = t_ugb / 1e6
let pm_t = 180 + t_phase
let pm = ac1.pm_a + (pm_t - ac1.pm_a) * (pm_t lt ac1.pm_a)
echo "pm_loop_deg = $&pm_t"
echo "ugb_loop_mhz = $&ugb_loop"
echo "pm_deg = $&pm"
.endc
.end
