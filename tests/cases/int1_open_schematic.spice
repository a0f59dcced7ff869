* a made-up int1 in the schematic's form: ota1 an instance, its INN on S1
.subckt ota1 VDD VSS IB INP INN OUT CH CHB
xm2 D2 INN TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=1
xrlp INN SF VSS rppd w=4e-6 l=38.55e-6 b=0 $ sense resistor
.ends ota1
.subckt int1 VDD VSS IB VCM VIN S1 OUT1 CH CHB
xota VDD VSS IB VCM S1 OUT1 CH CHB ota1
xrin VIN S1 VSS rppd w=2e-6 l=77.1e-6 b=0 $ Rin stays on S1
xc1 S1 OUT1 cap_cmim w=25.8e-6 l=25.8e-6
xgn0 F0 S1 D0 VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ a gate on S1 outside ota1 stays
.ends int1
