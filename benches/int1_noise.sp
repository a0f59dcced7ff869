int1_noise: first integrator, input-referred noise with its real load

.include int1_held.spice
xdut VDD 0 IB VCM VIN S1 OUT1 D0 D1 D2 D3 W0 W1 W2 W3 WB0 WB1 WB2 WB3 CH CHB int1

* BENCH ELEMENTS
rbig S1 OUT1 100k noisy=0 $ DC path across C1 for the operating point, silent so that only the IP's devices count

.control
noise v(OUT1) vin dec 50 1e3 1e9 1
setplot noise1

* DENSITIES AT VIN
let in_nv = inoise_spectrum * 1e9
* Fifty points a decade from 1 kHz put 100 kHz and 1 MHz at points 100 and 150.
let in_100k = in_nv[100]
let in_1m = in_nv[150]
echo "in_100k_nv = $&in_100k"
echo "in_1m_nv = $&in_1m"

* INTEGRATED OVER THE BAND
noise v(OUT1) vin dec 50 1e4 3.125e6
setplot noise4
let band_uv = inoise_total * 1e6
echo "band_uv = $&band_uv"
echo "Note: a .noise estimate about one operating point; ngspice has no periodic noise analysis."
.endc
.end
