int1_ac: first integrator closed, the return ratio of its loop

.include int1_held.spice
xdut VDD 0 IB VCM VIN S1 OUT1 D0 D1 D2 D3 W0 W1 W2 W3 WB0 WB1 WB2 WB3 CH CHB int1

* BENCH ELEMENTS
rbig S1 OUT1 100k $ DC path across C1 for the operating point
iinj 0 OUT1 dc 0 ac 0

.control
save S1 OUT1 VCM vdd#branch
op
let supply = -i(vdd) * 1e6
echo "supply_ua = $&supply"

* FORWARD RATIO OF THE CLOSED INTEGRATOR
* VCM moves a little through its source, so S1 is taken against it. The ratio holds C1's own current
* from S1 into OUT1, so it is not the op-amp's gain (int1_open.sp has that), only the forward half
* of the return ratio below.
ac dec 40 1e3 1e10
let a_gain = -v(out1) / (v(s1) - v(vcm))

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
echo "pm_loop_deg = $&pm_t"
echo "ugb_loop_mhz = $&ugb_loop"
.endc
.end
