int1_sources: first integrator, saturation margins and noise by source (schematic)

.include int1_held.spice
xdut VDD 0 IB VCM VIN S1 OUT1 D0 D1 D2 D3 W0 W1 W2 W3 WB0 WB1 WB2 WB3 CH CHB int1

* BENCH ELEMENTS
rbig S1 OUT1 100k noisy=0 $ DC path across C1 for the operating point, silent so that only the IP's devices count

* RIN REPLICA AND TEMPERATURE
* One Rin unit across 0.3 V gives its value at this corner, so Rin's own share can be held against 4kTR.
vrep REP 0 0.3
xrep REP 0 0 rppd w=2e-6 l=77.1e-6 b=0
btemp TEMPC 0 v=temper
rtemp TEMPC 0 1meg

.control
op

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

let rin_ohm = -0.3 / i(vrep)
let kelvin = v(TEMPC) + 273.15
noise v(OUT1) vin dec 50 1e3 1e9 1
setplot noise1

* DENSITIES AT VIN
let in_nv = inoise_spectrum * 1e9
* Fifty points a decade from 1 kHz put 100 kHz and 1 MHz at points 100 and 150.
let in_100k = in_nv[100]
let in_1m = in_nv[150]
echo "in_100k_nv = $&in_100k"
echo "in_1m_nv = $&in_1m"

* RIN AGAINST 4KTR
* Rin is in series with the input, so its share referred to VIN is its own density.
let gain = onoise_spectrum / inoise_spectrum
let rin_share = onoise_n.xdut.xrin.nr1 / gain
let rin_1m = rin_share[150]
let rin_ratio = rin_1m / sqrt(4 * 1.380649e-23 * op1.kelvin * op1.rin_ohm)
echo "rin_noise_ratio = $&rin_ratio"

* OP-AMP SHARE
* Every device of ota1, referred to VIN and then to the op-amp input through the noise gain 1 + 4 Rin/Rfb1.
let ota_power = 0 * frequency
let ota_power = ota_power + (onoise_n.xdut.xota.xmb0.nsg13_lv_pmos / gain)^2
let ota_power = ota_power + (onoise_n.xdut.xota.xmb1.nsg13_lv_pmos / gain)^2
let ota_power = ota_power + (onoise_n.xdut.xota.xmb2.nsg13_lv_nmos / gain)^2
let ota_power = ota_power + (onoise_n.xdut.xota.xmb3.nsg13_lv_pmos / gain)^2
let ota_power = ota_power + (onoise_n.xdut.xota.xmb4.nsg13_lv_nmos / gain)^2
let ota_power = ota_power + (onoise_n.xdut.xota.xmb5.nsg13_lv_pmos / gain)^2
let ota_power = ota_power + (onoise_n.xdut.xota.xmb6.nsg13_lv_nmos / gain)^2
let ota_power = ota_power + (onoise_n.xdut.xota.xmb7.nsg13_lv_nmos / gain)^2
let ota_power = ota_power + (onoise_n.xdut.xota.xmr1.nsg13_lv_nmos / gain)^2
let ota_power = ota_power + (onoise_n.xdut.xota.xmr2.nsg13_lv_nmos / gain)^2
let ota_power = ota_power + (onoise_n.xdut.xota.xmt.nsg13_lv_nmos / gain)^2
let ota_power = ota_power + (onoise_n.xdut.xota.xm1.nsg13_lv_nmos / gain)^2
let ota_power = ota_power + (onoise_n.xdut.xota.xm2.nsg13_lv_nmos / gain)^2
let ota_power = ota_power + (onoise_n.xdut.xota.xm1c.nsg13_lv_nmos / gain)^2
let ota_power = ota_power + (onoise_n.xdut.xota.xm2c.nsg13_lv_nmos / gain)^2
let ota_power = ota_power + (onoise_n.xdut.xota.xm3.nsg13_lv_pmos / gain)^2
let ota_power = ota_power + (onoise_n.xdut.xota.xm4.nsg13_lv_pmos / gain)^2
let ota_power = ota_power + (onoise_n.xdut.xota.xm5.nsg13_lv_pmos / gain)^2
let ota_power = ota_power + (onoise_n.xdut.xota.xm6.nsg13_lv_nmos / gain)^2
let ota_power = ota_power + (onoise_n.xdut.xota.xrc.nr1 / gain)^2
let ota_nv = sqrt(ota_power) * 1e9 / 2.938
let ota_100k = ota_nv[100]
let ota_1m = ota_nv[150]
echo "ota1_100k_nv = $&ota_100k"
echo "ota1_1m_nv = $&ota_1m"

* NULLING PATH SHARE
* Referred to VIN. Inside the loop bandwidth S1 follows the auxiliary input, so this path adds to the input directly.
let null_power = 0 * frequency
let null_power = null_power + (onoise_n.xdut.xota.xrlp.nr1 / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xsian.nsg13_lv_nmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xsiap.nsg13_lv_pmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xsibn.nsg13_lv_nmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xsibp.nsg13_lv_pmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xsjan.nsg13_lv_nmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xsjap.nsg13_lv_pmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xsjbn.nsg13_lv_nmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xsjbp.nsg13_lv_pmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xmat.nsg13_lv_nmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xma1.nsg13_lv_nmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xma2.nsg13_lv_nmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xma1c.nsg13_lv_nmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xma2c.nsg13_lv_nmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xmaa.nsg13_lv_pmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xmab.nsg13_lv_pmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xsoan.nsg13_lv_nmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xsoap.nsg13_lv_pmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xsobn.nsg13_lv_nmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xsobp.nsg13_lv_pmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xsqbn.nsg13_lv_nmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xsqbp.nsg13_lv_pmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xsqan.nsg13_lv_nmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xsqap.nsg13_lv_pmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xmnt.nsg13_lv_nmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xmn1.nsg13_lv_nmos / gain)^2
let null_power = null_power + (onoise_n.xdut.xota.xmn2.nsg13_lv_nmos / gain)^2
let null_nv = sqrt(null_power) * 1e9
let null_100k = null_nv[100]
let null_1m = null_nv[150]
echo "nulling_100k_nv = $&null_100k"
echo "nulling_1m_nv = $&null_1m"

* The chopper moves the auxiliary flicker noise up to 25 MHz in operation, so the thermal part is the better estimate.
let null_flicker = 0 * frequency
let null_flicker = null_flicker + (onoise_n.xdut.xota.xsian.nsg13_lv_nmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xsiap.nsg13_lv_pmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xsibn.nsg13_lv_nmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xsibp.nsg13_lv_pmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xsjan.nsg13_lv_nmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xsjap.nsg13_lv_pmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xsjbn.nsg13_lv_nmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xsjbp.nsg13_lv_pmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xmat.nsg13_lv_nmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xma1.nsg13_lv_nmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xma2.nsg13_lv_nmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xma1c.nsg13_lv_nmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xma2c.nsg13_lv_nmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xmaa.nsg13_lv_pmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xmab.nsg13_lv_pmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xsoan.nsg13_lv_nmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xsoap.nsg13_lv_pmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xsobn.nsg13_lv_nmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xsobp.nsg13_lv_pmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xsqbn.nsg13_lv_nmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xsqbp.nsg13_lv_pmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xsqan.nsg13_lv_nmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xsqap.nsg13_lv_pmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xmnt.nsg13_lv_nmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xmn1.nsg13_lv_nmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xmn2.nsg13_lv_nmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xmtc.nsg13_lv_pmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xmhn1.nsg13_lv_nmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xmhp1.nsg13_lv_pmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xmhn2.nsg13_lv_nmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xmhp2.nsg13_lv_pmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xshn.nsg13_lv_nmos_flicker / gain)^2
let null_flicker = null_flicker + (onoise_n.xdut.xota.xshp.nsg13_lv_pmos_flicker / gain)^2
let null_thermal_nv = sqrt(null_power - null_flicker) * 1e9
let null_thermal_1m = null_thermal_nv[150]
echo "nulling_thermal_1m_nv = $&null_thermal_1m"

* INTEGRATED OVER THE BAND
noise v(OUT1) vin dec 50 1e4 3.125e6
setplot noise4
let band_uv = inoise_total * 1e6
echo "band_uv = $&band_uv"
echo "Note: a .noise estimate about one operating point; ngspice has no periodic noise analysis."
.endc
.end
