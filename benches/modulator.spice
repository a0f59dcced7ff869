* SUPPLIES
vsupply VDD 0 pwl(0 0 50n {vdd})
vrefp VREFP 0 pwl(0 0 50n {vdd})
vrefn VREFN 0 0

* VCM, 50 OHM BUT FOR THE VCM CROSSING
vcmsource vcmsrc 0 pwl(0 0 50n {vdd/2})
rcmsource vcmsrc VCM {rvcm}

* CLOCK, 400 MHZ, 50 PS EDGES
vclock clksrc 0 pulse(0 {vdd} 60n 50p 50p 1.2n 2.5n)
rclock clksrc CLK 50

xdut VDD 0 VREFP VREFN VCM VIN CLK BIT0 BIT1 BIT2 BIT3 WORD0 WORD1 WORD2 WORD3 DCLK dewkay

* OUTPUT LOADS
xwb0 BIT0 0 cparasitic c=5f
xwb1 BIT1 0 cparasitic c=5f
xwb2 BIT2 0 cparasitic c=5f
xwb3 BIT3 0 cparasitic c=5f
xwq0 WORD0 0 cparasitic c=10f
xwq1 WORD1 0 cparasitic c=10f
xwq2 WORD2 0 cparasitic c=10f
xwq3 WORD3 0 cparasitic c=10f
xwdclk DCLK 0 cparasitic c=10f
