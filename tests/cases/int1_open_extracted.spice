* a made-up int1 in the extracted form: ota1 flattened onto xota_ nets, one line continued
.subckt int1 VDD VSS IB VCM VIN S1 OUT1
XM39 xota_tail S1 xota_d2 VSS sg13_lv_nmos w=0.000128 l=0.5u ng=16
+ pre_layout=0
XM40 xota_tail VCM xota_d1 VSS sg13_lv_nmos w=0.000128 l=0.5u ng=16 pre_layout=0
X8 S1 VIN VSS rppd l=77.1u w=2u
X53 S1 net_12_166_35 VSS rppd l=80u w=2u
X373 xota_sf S1 VSS rppd l=38.55u w=4u
X406 S1 OUT1 cap_cmim l=25.8u w=25.8u
Cw158 S1 xota_d2 2.9e-15
.ends int1
