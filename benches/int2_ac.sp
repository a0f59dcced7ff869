int2_ac: second integrator, loaded op-amp gain and return ratio at S2

* SUPPLY AND VCM
vsup VDDS 0 {vdd}
rsup VDDS VDD 1
vcm VCMS 0 {vdd/2}
rcm VCMS VCM 50

* BIAS CELL
* IB1 feeds a copy of the op-amp input diode so that the cell runs as in the modulator.
xbias VDD 0 IB1 IB2S bias
vib2 IB2 IB2S 0
xmd1 IB1 IB1 VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u

* INPUT
vin VINS 0 {vdd/2} ac 1
rin VINS IN 50

* DRIVERS AND WINDOWS
* An .ac run cannot clock the windows, so every gate is held closed from the rails and each
* Rfb2 returns to VCM through its return gate, as between windows.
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
* The comparators take their own supply so that supply_ua is the integrator and bias alone.
vddc VDDC 0 {vdd}
rck LO CK 50
xc0 VDDC 0 CK OUT2 VCM Q0 QB0 comparator
xc1 VDDC 0 CK OUT2 VCM Q1 QB1 comparator
xc2 VDDC 0 CK OUT2 VCM Q2 QB2 comparator
xc3 VDDC 0 CK OUT2 VCM Q3 QB3 comparator
xwout2 OUT2 0 cparasitic c=15f $ top-level OUT2 wire, as in dewkay

* BENCH ELEMENTS
rbig S2 OUT2 100k $ DC path across C2 for the operating point
iinj 0 OUT2 dc 0 ac 0

.control
save S2 OUT2 VCM vsup#branch vib2#branch
op
let supply = -i(vsup) * 1e6
let ib2 = i(vib2) * 1e6
echo "supply_ua = $&supply"
echo "ib2_ua = $&ib2"
let offset = (v(s2) - v(vcm)) * 1000
echo "offset_mv = $&offset"

* SATURATION MARGINS
* Each margin is |VDS| - VDsat in mV. The diodes are left out because they cannot leave saturation.
let m_pair1 = (abs(@n.xdut.xota.xm1.nsg13_lv_nmos[vds]) - @n.xdut.xota.xm1.nsg13_lv_nmos[vdss]) * 1000
let m_pair2 = (abs(@n.xdut.xota.xm2.nsg13_lv_nmos[vds]) - @n.xdut.xota.xm2.nsg13_lv_nmos[vdss]) * 1000
let m_tail = (abs(@n.xdut.xota.xmt.nsg13_lv_nmos[vds]) - @n.xdut.xota.xmt.nsg13_lv_nmos[vdss]) * 1000
let m_nbias = (abs(@n.xdut.xota.xmb1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xmb1.nsg13_lv_pmos[vdss])) * 1000
let m_tbias = (abs(@n.xdut.xota.xmb3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xmb3.nsg13_lv_pmos[vdss])) * 1000
let m_cell = (abs(@n.xbias.xmib2a.nsg13_lv_nmos[vds]) - @n.xbias.xmib2a.nsg13_lv_nmos[vdss]) * 1000
let m_load = (abs(@n.xdut.xota.xm4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xm4.nsg13_lv_pmos[vdss])) * 1000
let m_out_p = (abs(@n.xdut.xota.xm5.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xm5.nsg13_lv_pmos[vdss])) * 1000
let m_out_n = (abs(@n.xdut.xota.xm6.nsg13_lv_nmos[vds]) - @n.xdut.xota.xm6.nsg13_lv_nmos[vdss]) * 1000
echo "pair_margin_mv = $&m_pair1"
echo "pair2_margin_mv = $&m_pair2"
echo "tail_margin_mv = $&m_tail"
echo "nbias_margin_mv = $&m_nbias"
echo "tbias_margin_mv = $&m_tbias"
echo "ib2_margin_mv = $&m_cell"
echo "load_margin_mv = $&m_load"
echo "out_p_margin_mv = $&m_out_p"
echo "out_n_margin_mv = $&m_out_n"
let margins = vector(9)
let margins[0] = m_pair1
let margins[1] = m_pair2
let margins[2] = m_tail
let margins[3] = m_nbias
let margins[4] = m_tbias
let margins[5] = m_cell
let margins[6] = m_load
let margins[7] = m_out_p
let margins[8] = m_out_n
let least = vecmin(margins)
echo "least_margin_mv = $&least"

* OP-AMP GAIN WITH ITS LOAD
* VCM moves a little through its 50 ohm source, so S2 is taken against it.
ac dec 40 1e3 1e10
let a_gain = -v(out2) / (v(s2) - v(vcm))
let a_db = db(a_gain)
let a_ph = 180 / pi * cph(a_gain)
let a_ugb = -1
meas ac a_low find a_db at=1e3
meas ac a_ugb when a_db=0 cross=1
let found_a = a_ugb gt 0
if found_a
  meas ac a_phase find a_ph at=a_ugb
  let dc_gain = a_low
  let ugb = a_ugb / 1e6
  let pm_a = 180 + a_phase
else
  let pm_a = 0
end

* RETURN RATIO FROM CURRENT AT OUT2
alter @vin[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1e3 1e10
let t_gain = ac1.a_gain * (v(s2) - v(vcm)) / v(out2)
let t_db = db(t_gain)
let t_ph = 180 / pi * cph(t_gain)
let t_ugb = -1
meas ac t_ugb when t_db=0 cross=last
let found_t = t_ugb gt 0
if found_t
  meas ac t_phase find t_ph at=t_ugb
  let ugb_loop = t_ugb / 1e6
  let pm_t = 180 + t_phase
end

* FIGURES
* A gain that never crosses 0 dB leaves no figure, so the rows fail instead of reading a stale value.
if ac1.found_a and found_t
  let pm = ac1.pm_a + (pm_t - ac1.pm_a) * (pm_t lt ac1.pm_a)
  echo "dc_gain_db = $&ac1.dc_gain"
  echo "ugb_mhz = $&ac1.ugb"
  echo "pm_a_deg = $&ac1.pm_a"
  echo "pm_loop_deg = $&pm_t"
  echo "ugb_loop_mhz = $&ugb_loop"
  echo "pm_deg = $&pm"
else
  echo "Error: the op-amp gain or the return ratio found no 0 dB crossing"
end
.endc
.end
