.subckt dewkay VDD VSS VREFP VREFN VCM VIN CLK BIT0 BIT1 BIT2 BIT3 WORD0 WORD1 WORD2 WORD3 DCLK

* BIAS AND CLOCKS
xbias VDD VSS IB1 IB2 bias
xclock VDD VSS CLK W0 W1 W2 W3 WB0 WB1 WB2 WB3 C0 C1 C2 C3 DCLK CH CHB clkgen

* LOOP FILTER
xint1 VDD VSS IB1 VCM VIN S1 OUT1 D0 D1 D2 D3 W0 W1 W2 W3 WB0 WB1 WB2 WB3 CH CHB int1
xint2 VDD VSS IB2 VCM OUT1 S2 OUT2 E0 E1 E2 E3 W0 W1 W2 W3 WB0 WB1 WB2 WB3 int2
xwout1 OUT1 VSS cparasitic c=10f
xwout2 OUT2 VSS cparasitic c=15f

* COMPARATORS
* Each comparator's VCM input sees about the source impedance that OUT2 shows at 0.5 to 2 GHz (160 to
* 195 ohm with some 200 fF), so the kickback of its clock edge reaches both inputs alike. With VCM stiff,
* the kick landed on OUT2 alone, and one decision on 3.6 mV took 1.44 ns at ss_cold.
xcmp0 VDD VSS C0 OUT2 VN0 BIT0 QB0 comparator
xrvn0 VCM VN0 VSS rppd w=2e-6 l=1.2e-6 b=0 $ about 190 ohm
xcvn0 VN0 VSS cap_cmim w=10.8e-6 l=10.8e-6 $ 175 fF, the OUT2 load less one comparator input
xcmp1 VDD VSS C1 OUT2 VN1 BIT1 QB1 comparator
xrvn1 VCM VN1 VSS rppd w=2e-6 l=1.2e-6 b=0
xcvn1 VN1 VSS cap_cmim w=10.8e-6 l=10.8e-6
xcmp2 VDD VSS C2 OUT2 VN2 BIT2 QB2 comparator
xrvn2 VCM VN2 VSS rppd w=2e-6 l=1.2e-6 b=0
xcvn2 VN2 VSS cap_cmim w=10.8e-6 l=10.8e-6
xcmp3 VDD VSS C3 OUT2 VN3 BIT3 QB3 comparator
xrvn3 VCM VN3 VSS rppd w=2e-6 l=1.2e-6 b=0
xcvn3 VN3 VSS cap_cmim w=10.8e-6 l=10.8e-6

* CAPTURE FLIP-FLOPS
* Flip-flop k takes BIT_k on N_k, the middle of window k, which is the next comparator's clock
* C_(k+1). The word then holds one frame and changes half a slot either side of the DCLK edge.
xcap0 VDD VSS C1 BIT0 WORD0 WORDB0 dff_light
xcap1 VDD VSS C2 BIT1 WORD1 WORDB1 dff_light
xcap2 VDD VSS C3 BIT2 WORD2 WORDB2 dff_light
xcap3 VDD VSS C0 BIT3 WORD3 WORDB3 dff_light

* REFERENCE DRIVERS
xdrive0 VREFP VREFN VSS BIT0 D0 refdrv
xdrive1 VREFP VREFN VSS BIT1 D1 refdrv
xdrive2 VREFP VREFN VSS BIT2 D2 refdrv
xdrive3 VREFP VREFN VSS BIT3 D3 refdrv
xinner0 VREFP VREFN VSS QB0 E0 refdrv
xinner1 VREFP VREFN VSS QB1 E1 refdrv
xinner2 VREFP VREFN VSS QB2 E2 refdrv
xinner3 VREFP VREFN VSS QB3 E3 refdrv

* FEEDBACK WIRES
xwd0 D0 VSS cparasitic c=8f
xwd1 D1 VSS cparasitic c=8f
xwd2 D2 VSS cparasitic c=8f
xwd3 D3 VSS cparasitic c=8f
xwe0 E0 VSS cparasitic c=8f
xwe1 E1 VSS cparasitic c=8f
xwe2 E2 VSS cparasitic c=8f
xwe3 E3 VSS cparasitic c=8f
.ends dewkay
