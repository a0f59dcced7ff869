int2_ac: second integrator, loaded op-amp gain and return ratio at S2

* SUPPLY, BIAS AND VCM
vdd VDD 0 {vdd}
ib IB 0 20u $ stands in for the bias cell's IB2 sink
vcm VCMS 0 {vdd/2}
rcm VCMS VCM 50

* INPUT
vin VINS 0 {vdd/2} ac 1
rin VINS IN 50

* DRIVERS AND WINDOWS, ALL CLOSED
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

xdut VDD 0 IB VCM IN S2 OUT2 E0 E1 E2 E3 W0 W1 W2 W3 WB0 WB1 WB2 WB3 int2

* COMPARATOR LOAD, CLOCKS HELD LOW
* The comparators take their own supply so that supply_ua is the integrator alone.
vddc VDDC 0 {vdd}
rck LO CK 50
xc0 VDDC 0 CK OUT2 VCM Q0 QB0 comparator
xc1 VDDC 0 CK OUT2 VCM Q1 QB1 comparator
xc2 VDDC 0 CK OUT2 VCM Q2 QB2 comparator
xc3 VDDC 0 CK OUT2 VCM Q3 QB3 comparator

* BENCH ELEMENTS
rbig S2 OUT2 100k $ DC path across C2 for the operating point
iinj 0 OUT2 dc 0 ac 0

.control
save S2 OUT2 VCM xdut.xota.tail vdd#branch
op
let supply = -i(vdd) * 1e6
echo "supply_ua = $&supply"
let tail_vds = v(xdut.xota.tail)
let tail_vdsat = @n.xdut.xota.xmt.nsg13_lv_nmos[vdss]
let tail_margin = (tail_vds - tail_vdsat) * 1000
echo "tail_margin_mv = $&tail_margin"

* OP-AMP GAIN WITH ITS LOAD
* VCM moves a little through its 50 ohm source, so S is taken against it.
ac dec 40 1e3 1e10
let a_gain = -v(out2) / (v(s2) - v(vcm))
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

* RETURN RATIO FROM CURRENT AT OUT2
alter @vin[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1e3 1e10
let t_gain = ac1.a_gain * (v(s2) - v(vcm)) / v(out2)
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
