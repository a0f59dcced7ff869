.subckt int2 VDD VSS IB VCM IN S2 OUT2 E0 E1 E2 E3 W0 W1 W2 W3 WB0 WB1 WB2 WB3

* LOOP VALUES
.param rfb2_len=216.5e-6 $ Rfb2 = 110.1 kohm, make loop
.param rz_len=7.010e-6 $ Rz = 3.70 kohm, make loop

xota VDD VSS IB VCM S2 OUT2 ota2

* INPUT AND INTEGRATING NETWORK
xrin2a IN N1 VSS rppd w=1e-6 l=38.65e-6 b=0 $ two 10 kohm units make Rin2
xrin2b N1 S2 VSS rppd w=1e-6 l=38.65e-6 b=0
xc2 S2 Z cap_cmim w=18.24e-6 l=18.24e-6 $ 0.5 pF, keeps OUT2 within 0.3 V of VCM at RC 0.82
xrz Z OUT2 VSS rppd w=0.5e-6 l={rz_len} b=0
xcz Z OUT2 cap_cmim w=7.74e-6 l=7.74e-6 $ 0.09 pF lead across Rz against the pole of Rz with the S2 capacitance, in the make loop fit

* FEEDBACK RESISTORS
* Rfb2 and Rz are kept 0.5 um wide to hold down the poly capacitance on S2, which forms a pole with Rz.
xrf0 S2 F0 VSS rppd w=0.5e-6 l={rfb2_len} b=0
xrf1 S2 F1 VSS rppd w=0.5e-6 l={rfb2_len} b=0
xrf2 S2 F2 VSS rppd w=0.5e-6 l={rfb2_len} b=0
xrf3 S2 F3 VSS rppd w=0.5e-6 l={rfb2_len} b=0

* WINDOW GATES
xgn0 F0 W0 E0 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 183 ohm at 0 V and 313 ohm at vdd, ss_cold
xgp0 F0 WB0 E0 VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xrn0 F0 WB0 VCM VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ 13 kohm at VCM at ss_cold
xrp0 F0 W0 VCM VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

xgn1 F1 W1 E1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xgp1 F1 WB1 E1 VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xrn1 F1 WB1 VCM VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrp1 F1 W1 VCM VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

xgn2 F2 W2 E2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xgp2 F2 WB2 E2 VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xrn2 F2 WB2 VCM VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrp2 F2 W2 VCM VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

xgn3 F3 W3 E3 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xgp3 F3 WB3 E3 VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xrn3 F3 WB3 VCM VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrp3 F3 W3 VCM VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* WIRING
xw1 S2 VSS cparasitic c=20f
xw2 OUT2 VSS cparasitic c=40f $ route to the four comparators

.ends int2
