int1_ac: first integrator, loaded op-amp gain and return ratio at S1

* SUPPLY, BIAS AND VCM
vdd VDD 0 {vdd}
vcm VCMS 0 {vdd/2}
rcm VCMS VCM 50
xbias VDD 0 IB IB2 bias

* INPUT
vin VINS 0 {vdd/2} ac 1
rin VINS VIN 50

* DRIVERS, WINDOWS AND CHOPPER HELD
* An .ac run is linear about one operating point, so the windows and the chopper cannot run. Every
* window is held closed from the rails, which returns all four Rfb1 to VCM as between windows, and
* CH and CHB hold the nulling path in one phase.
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

* LOAD AND BENCH ELEMENTS
* OUT1 is loaded by Rin2 into the int2 virtual ground, modelled as the same two rppd units
* to a VCM-level node of its own. On the shared VCM their current would move it through 50 ohm.
vcm2 VCM2S 0 {vdd/2}
rcm2 VCM2S VCM2 50
xrl1 OUT1 L1 0 rppd w=1e-6 l=38.65e-6 b=0
xrl2 L1 VCM2 0 rppd w=1e-6 l=38.65e-6 b=0
rbig S1 OUT1 100k $ DC path across C1 for the operating point
iinj 0 OUT1 dc 0 ac 0

.control
save S1 OUT1 VCM vdd#branch
op
let supply = -i(vdd) * 1e6
echo "supply_ua = $&supply"

* SATURATION MARGINS
* VDS - VDsat in mV of the pair, cascodes, tail, load, output stage and bias devices, and the least of them.
let least_margin = 1e3
let pair_margin = (@n.xdut.xota.xm1.nsg13_lv_nmos[vds] - @n.xdut.xota.xm1.nsg13_lv_nmos[vdss]) * 1000
echo "pair_margin_mv = $&pair_margin"
let least_margin = least_margin + (pair_margin - least_margin) * (pair_margin lt least_margin)
let pair2_margin = (@n.xdut.xota.xm2.nsg13_lv_nmos[vds] - @n.xdut.xota.xm2.nsg13_lv_nmos[vdss]) * 1000
echo "pair2_margin_mv = $&pair2_margin"
let least_margin = least_margin + (pair2_margin - least_margin) * (pair2_margin lt least_margin)
let cascode_margin = (@n.xdut.xota.xm1c.nsg13_lv_nmos[vds] - @n.xdut.xota.xm1c.nsg13_lv_nmos[vdss]) * 1000
echo "cascode_margin_mv = $&cascode_margin"
let least_margin = least_margin + (cascode_margin - least_margin) * (cascode_margin lt least_margin)
let cascode2_margin = (@n.xdut.xota.xm2c.nsg13_lv_nmos[vds] - @n.xdut.xota.xm2c.nsg13_lv_nmos[vdss]) * 1000
echo "cascode2_margin_mv = $&cascode2_margin"
let least_margin = least_margin + (cascode2_margin - least_margin) * (cascode2_margin lt least_margin)
let tail_margin = (@n.xdut.xota.xmt.nsg13_lv_nmos[vds] - @n.xdut.xota.xmt.nsg13_lv_nmos[vdss]) * 1000
echo "tail_margin_mv = $&tail_margin"
let least_margin = least_margin + (tail_margin - least_margin) * (tail_margin lt least_margin)
let load_margin = (@n.xdut.xota.xm4.nsg13_lv_pmos[vds] - @n.xdut.xota.xm4.nsg13_lv_pmos[vdss]) * 1000
echo "load_margin_mv = $&load_margin"
let least_margin = least_margin + (load_margin - least_margin) * (load_margin lt least_margin)
let out_source_margin = (@n.xdut.xota.xm5.nsg13_lv_pmos[vds] - @n.xdut.xota.xm5.nsg13_lv_pmos[vdss]) * 1000
echo "out_source_margin_mv = $&out_source_margin"
let least_margin = least_margin + (out_source_margin - least_margin) * (out_source_margin lt least_margin)
let out_sink_margin = (@n.xdut.xota.xm6.nsg13_lv_nmos[vds] - @n.xdut.xota.xm6.nsg13_lv_nmos[vdss]) * 1000
echo "out_sink_margin_mv = $&out_sink_margin"
let least_margin = least_margin + (out_sink_margin - least_margin) * (out_sink_margin lt least_margin)
let bias_ib_margin = (@n.xdut.xota.xmb0.nsg13_lv_pmos[vds] - @n.xdut.xota.xmb0.nsg13_lv_pmos[vdss]) * 1000
echo "bias_ib_margin_mv = $&bias_ib_margin"
let least_margin = least_margin + (bias_ib_margin - least_margin) * (bias_ib_margin lt least_margin)
let bias_nb_margin = (@n.xdut.xota.xmb1.nsg13_lv_pmos[vds] - @n.xdut.xota.xmb1.nsg13_lv_pmos[vdss]) * 1000
echo "bias_nb_margin_mv = $&bias_nb_margin"
let least_margin = least_margin + (bias_nb_margin - least_margin) * (bias_nb_margin lt least_margin)
let bias_nt_margin = (@n.xdut.xota.xmb3.nsg13_lv_pmos[vds] - @n.xdut.xota.xmb3.nsg13_lv_pmos[vdss]) * 1000
echo "bias_nt_margin_mv = $&bias_nt_margin"
let least_margin = least_margin + (bias_nt_margin - least_margin) * (bias_nt_margin lt least_margin)
let bias_vc_margin = (@n.xdut.xota.xmb5.nsg13_lv_pmos[vds] - @n.xdut.xota.xmb5.nsg13_lv_pmos[vdss]) * 1000
echo "bias_vc_margin_mv = $&bias_vc_margin"
let least_margin = least_margin + (bias_vc_margin - least_margin) * (bias_vc_margin lt least_margin)
let bias_replica_margin = (@n.xdut.xota.xmr1.nsg13_lv_nmos[vds] - @n.xdut.xota.xmr1.nsg13_lv_nmos[vdss]) * 1000
echo "bias_replica_margin_mv = $&bias_replica_margin"
let least_margin = least_margin + (bias_replica_margin - least_margin) * (bias_replica_margin lt least_margin)
let bias_replica_sink_margin = (@n.xdut.xota.xmr2.nsg13_lv_nmos[vds] - @n.xdut.xota.xmr2.nsg13_lv_nmos[vdss]) * 1000
echo "bias_replica_sink_margin_mv = $&bias_replica_sink_margin"
let least_margin = least_margin + (bias_replica_sink_margin - least_margin) * (bias_replica_sink_margin lt least_margin)
echo "least_margin_mv = $&least_margin"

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
