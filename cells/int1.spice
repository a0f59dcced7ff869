.subckt int1 VDD VSS IB VCM VIN S1 OUT1 D0 D1 D2 D3 W0 W1 W2 W3 WB0 WB1 WB2 WB3 CH CHB

xota VDD VSS IB VCM S1 OUT1 CH CHB ota1

* INPUT AND INTEGRATING CAP
xrin VIN S1 VSS rppd w=2e-6 l=77.1e-6 b=0 $ 10 kohm unit, 2 um wide for matching
xc1 S1 OUT1 cap_cmim w=25.8e-6 l=25.8e-6 $ 1 pF

* FEEDBACK RESISTORS
xrf0a S1 M0 VSS rppd w=2e-6 l=80.0e-6 b=0 $ two 10.37 kohm units for a charge width of 2593 ps, the middle of the three corners
xrf0b M0 F0 VSS rppd w=2e-6 l=80.0e-6 b=0
xrf1a S1 M1 VSS rppd w=2e-6 l=80.0e-6 b=0
xrf1b M1 F1 VSS rppd w=2e-6 l=80.0e-6 b=0
xrf2a S1 M2 VSS rppd w=2e-6 l=80.0e-6 b=0
xrf2b M2 F2 VSS rppd w=2e-6 l=80.0e-6 b=0
xrf3a S1 M3 VSS rppd w=2e-6 l=80.0e-6 b=0
xrf3b M3 F3 VSS rppd w=2e-6 l=80.0e-6 b=0

* WINDOW GATES
* The driver gate is balanced (16u against 30u) so that its turn-off charge into F nearly cancels, and the
* VCM return is wide, with its PMOS four times the NMOS, so that F settles back to VCM fast and alike from
* either rail. Both keep the charge that leaks into S1 after a window small.
xgn0 F0 W0 D0 VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.64p ad=4.64p ps=34.32u pd=34.32u $ passes VREFN
xgp0 F0 WB0 D0 VDD sg13_lv_pmos w=30u l=0.13u ng=6 as=8.7p ad=8.7p ps=63.48u pd=63.48u $ passes VREFP
xrn0 F0 WB0 VCM VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ L=0.5 has the lower vth at VCM
xrp0 F0 W0 VCM VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=4.64p ad=4.64p ps=33.16u pd=33.16u $ four times the NMOS for an even return

xgn1 F1 W1 D1 VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.64p ad=4.64p ps=34.32u pd=34.32u
xgp1 F1 WB1 D1 VDD sg13_lv_pmos w=30u l=0.13u ng=6 as=8.7p ad=8.7p ps=63.48u pd=63.48u
xrn1 F1 WB1 VCM VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xrp1 F1 W1 VCM VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=4.64p ad=4.64p ps=33.16u pd=33.16u

xgn2 F2 W2 D2 VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.64p ad=4.64p ps=34.32u pd=34.32u
xgp2 F2 WB2 D2 VDD sg13_lv_pmos w=30u l=0.13u ng=6 as=8.7p ad=8.7p ps=63.48u pd=63.48u
xrn2 F2 WB2 VCM VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xrp2 F2 W2 VCM VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=4.64p ad=4.64p ps=33.16u pd=33.16u

xgn3 F3 W3 D3 VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.64p ad=4.64p ps=34.32u pd=34.32u
xgp3 F3 WB3 D3 VDD sg13_lv_pmos w=30u l=0.13u ng=6 as=8.7p ad=8.7p ps=63.48u pd=63.48u
xrn3 F3 WB3 VCM VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xrp3 F3 W3 VCM VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=4.64p ad=4.64p ps=33.16u pd=33.16u

* VCM DECOUPLING
xcd VCM VSS cap_cmim w=39e-6 l=39e-6 $ 2.3 pF, 2.05 pF at wcs

.ends int1
