.subckt clkgen VDD VSS CLK W0 W1 W2 W3 WB0 WB1 WB2 WB3 C0 C1 C2 C3 DCLK CH CHB

* CLOCK BUFFER
xmpck1 ckn CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ light load on the 50 ohm source
xmnck1 ckn CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmpck2 cki ckn VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u $ six clock pins, four latch gates and 30 fF of wire
xmnck2 cki ckn VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xwck cki VSS cparasitic c=30f

* JOHNSON COUNTER
xcta VDD VSS cki p3 p0 p2 dff
xctb VDD VSS cki p0 p1 p3 dff
xwp0 p0 VSS cparasitic c=10f
xwp1 p1 VSS cparasitic c=10f
xwp2 p2 VSS cparasitic c=10f
xwp3 p3 VSS cparasitic c=10f

* DATA PIN DUMMIES
* P1 and P2 carry no D pin. A closed input gate is matched by one off transistor of each type,
* since the phase lines only move while the master gates are shut.
xmnx1 p1 VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmpx1 p1 VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmnx2 p2 VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmpx2 p2 VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* SLOT DECODE
xmpdec0a dec0m p1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ series pair at twice the inverter width
xmpdec0b d0 p0 dec0m VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmndec0a d0 p1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmndec0b d0 p0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmpdec1a dec1m p2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmpdec1b d1 p1 dec1m VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmndec1a d1 p2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmndec1b d1 p1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmpdec2a dec2m p3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmpdec2b d2 p2 dec2m VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmndec2a d2 p3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmndec2b d2 p2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmpdec3a dec3m p0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmpdec3b d3 p3 dec3m VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmndec3a d3 p0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmndec3b d3 p3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* WINDOW FLIP-FLOPS
xwin0 VDD VSS cki d0 W0 WB0 dff
xwin1 VDD VSS cki d1 W1 WB1 dff
xwin2 VDD VSS cki d2 W2 WB2 dff
xwin3 VDD VSS cki d3 W3 WB3 dff

* WINDOW ROUTES
* Estimated wire from the clock generator to int1 and on to int2, the same on every line.
xww0 W0 VSS cparasitic c=20f
xww1 W1 VSS cparasitic c=20f
xww2 W2 VSS cparasitic c=20f
xww3 W3 VSS cparasitic c=20f
xwwb0 WB0 VSS cparasitic c=20f
xwwb1 WB1 VSS cparasitic c=20f
xwwb2 WB2 VSS cparasitic c=20f
xwwb3 WB3 VSS cparasitic c=20f

* DCLK AND PHASE DUMMIES
xmpdk0a dki0 p0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmndk0a dki0 p0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmpdk0b DCLK dki0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 20 fF of digital load
xmndk0b DCLK dki0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmpdk1 dki1 p1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmndk1 dki1 p1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmpdk2 dki2 p2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmndk2 dki2 p2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmpdk3 dki3 p3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmndk3 dki3 p3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* CHOPPER DIVIDER, 25 MHZ
* A two-stage Johnson counter on DCLK has all four of its states in one cycle, so it corrects itself
* from any power-up state. Clocking it from DCLK keeps the phase lines equally loaded.
xchopa VDD VSS DCLK chb2 cha chab dff_light
xchopb VDD VSS DCLK cha chq2 chb2 dff_light

* CHOPPER DRIVERS
* CH and CHB each switch about 190 fF of ota1 chopper gates and wiring in the extracted int1, more than
* a window line. The divider stages stay light, and these inverters of the window flip-flop's output size drive the lines.
xmpch CH chab VDD VDD sg13_lv_pmos w=14u l=0.13u ng=2 as=4.06p ad=2.03p ps=29.16u pd=14.58u
xmnch CH chab VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xmpchb CHB cha VDD VDD sg13_lv_pmos w=14u l=0.13u ng=2 as=4.06p ad=2.03p ps=29.16u pd=14.58u
xmnchb CHB cha VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u

* HALF-SLOT LATCHES, OPEN WHILE CLK LOW
* These gates sit on ckn and cki directly. Each latch holds a complementary pair, so its clock load does not change with state.
xmnla la ckn p0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ CLK fall to C_k 250 ps at ss_cold
xmpla la cki p0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmnlax lax ckn p2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmplax lax cki p2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmpka1 la lax VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak keeper
xmnka1 la lax VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmpka2 lax la VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmnka2 lax la VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmnlb lb ckn p1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmplb lb cki p1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmnlbx lbx ckn p3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmplbx lbx cki p3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmpkb1 lb lbx VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmnkb1 lb lbx VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmpkb2 lbx lb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmnkb2 lbx lb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* COMPARATOR CLOCK DRIVERS
xmpc0 C0 lb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u $ 60 fF comparator clock pin (28u tail, 4u precharge)
xmnc0 C0 lb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmpc1 C1 lax VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xmnc1 C1 lax VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmpc2 C2 lbx VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xmnc2 C2 lbx VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmpc3 C3 la VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xmnc3 C3 la VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
.ends clkgen
