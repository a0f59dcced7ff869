int1_noise: first integrator, input-referred noise with its real load

* SUPPLY, BIAS AND VCM
vdd VDD 0 {vdd}
xbias VDD 0 IB IB2 bias
vcm VCMS 0 {vdd/2}
rcm VCMS VCM 50

* INPUT
vin VINS 0 {vdd/2} ac 1
rin VINS VIN 50

* DRIVERS, WINDOWS AND CHOPPER HELD
* A .noise run is linear about one operating point, so the windows and the chopper stand still.
* Every window is closed, which returns all four Rfb1 to VCM as between windows.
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
vcm2 VCM2S 0 {vdd/2}
rcm2 VCM2S VCM2 50
xrl1 OUT1 L1 0 rppd w=1e-6 l=38.65e-6 b=0
xrl2 L1 VCM2 0 rppd w=1e-6 l=38.65e-6 b=0
rbig S1 OUT1 100k noisy=0 $ DC path across C1 for the operating point, silent so that only the IP's devices count

* RIN REPLICA AND TEMPERATURE
* One Rin unit across 0.3 V gives its value at this corner, so Rin's own share can be held against 4kTR.
vrep REP 0 0.3
xrep REP 0 0 rppd w=2e-6 l=77.1e-6 b=0
btemp TEMPC 0 v=temper
rtemp TEMPC 0 1meg

.control
op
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
