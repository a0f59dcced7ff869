model_windows: window widths, charge widths and comparator clock edges of every path in a short record

* SUPPLIES
* The clock generator has a supply of its own so that power_mw is its power alone.
vsup vsrc 0 pwl(0 0 5n {vdd})
rsup vsrc vdd 0.5
vana vasrc 0 pwl(0 0 5n {vdd})
rana vasrc vdda 0.5
vcmp vcsrc 0 pwl(0 0 5n {vdd})
rcmp vcsrc vddc 0.5
vrefp vrefp 0 pwl(0 0 5n {vdd})
vrefn vrefn 0 0

* VCM AND INPUT THROUGH 50 OHM
vcm vcms 0 pwl(0 0 5n {vdd/2})
rcm vcms vcm 50
vin vins 0 pwl(0 0 5n {vdd/2})
rin vins vin 50

* CLOCK
vclk clks 0 pulse(0 {vdd} 8.75n 50p 50p 1.2n 2.5n)
rclk clks clk 50

* CLOCK GENERATOR
xdut vdd 0 clk w0 w1 w2 w3 wb0 wb1 wb2 wb3 c0 c1 c2 c3 dclk ch chb clkgen
xwdclk dclk 0 cparasitic c=20f
xwch ch 0 cparasitic c=20f
xwchb chb 0 cparasitic c=20f

* BIAS AND INTEGRATORS
xbias vdda 0 ib1 ib2 bias
xint1 vdda 0 ib1 vcm vin s1 out1 d0 d1 d2 d3 w0 w1 w2 w3 wb0 wb1 wb2 wb3 ch chb int1
xint2 vdda 0 ib2 vcm out1 s2 out2 e0 e1 e2 e3 w0 w1 w2 w3 wb0 wb1 wb2 wb3 int2
xwout1 out1 0 cparasitic c=10f
xwout2 out2 0 cparasitic c=15f

* DC PATHS ACROSS C1 AND C2
* Both integrators run open loop here. About 100 kohm across each capacitor holds OUT1 and OUT2
* near VCM without touching the feedback nodes.
xrdc1 s1 out1 0 rppd w=0.5e-6 l=198e-6 b=0
xrdc2 s2 out2 0 rppd w=0.5e-6 l=198e-6 b=0

* COMPARATORS AND REFERENCE DRIVERS
* Each comparator sees a 50 MHz square wave, so every path carries a one and a zero in turn
* whatever state the counter starts in. Paths 1 and 3 get the inverse to keep OUT1 near VCM.
* The square waves switch a quarter slot after a sampling edge. The comparators take their
* reference from a VCM source of their own, so that their kickback does not reach the integrators.
vsqa sqas 0 pulse({vdd/2 - 0.05} {vdd/2 + 0.05} 21.25n 50p 50p 9.95n 20n)
vsqb sqbs 0 pulse({vdd/2 + 0.05} {vdd/2 - 0.05} 21.25n 50p 50p 9.95n 20n)
vref refs 0 pwl(0 0 5n {vdd/2})
rsqa0 sqas inp0 50
rsqb1 sqbs inp1 50
rsqa2 sqas inp2 50
rsqb3 sqbs inp3 50
rref refs ref 50
xcmp0 vddc 0 c0 inp0 ref bit0 bitb0 comparator
xcmp1 vddc 0 c1 inp1 ref bit1 bitb1 comparator
xcmp2 vddc 0 c2 inp2 ref bit2 bitb2 comparator
xcmp3 vddc 0 c3 inp3 ref bit3 bitb3 comparator
xdrive0 vrefp vrefn 0 bit0 d0 refdrv
xdrive1 vrefp vrefn 0 bit1 d1 refdrv
xdrive2 vrefp vrefn 0 bit2 d2 refdrv
xdrive3 vrefp vrefn 0 bit3 d3 refdrv
xinner0 vrefp vrefn 0 bitb0 e0 refdrv
xinner1 vrefp vrefn 0 bitb1 e1 refdrv
xinner2 vrefp vrefn 0 bitb2 e2 refdrv
xinner3 vrefp vrefn 0 bitb3 e3 refdrv
xwd0 d0 0 cparasitic c=8f
xwd1 d1 0 cparasitic c=8f
xwd2 d2 0 cparasitic c=8f
xwd3 d3 0 cparasitic c=8f
xwe0 e0 0 cparasitic c=8f
xwe1 e1 0 cparasitic c=8f
xwe2 e2 0 cparasitic c=8f
xwe3 e3 0 cparasitic c=8f

* CAPTURE FLIP-FLOPS ON THE COMPARATOR CLOCKS
xcap0 vddc 0 c1 bit0 word0 wordb0 dff_light
xcap1 vddc 0 c2 bit1 word1 wordb1 dff_light
xcap2 vddc 0 c3 bit2 word2 wordb2 dff_light
xcap3 vddc 0 c0 bit3 word3 wordb3 dff_light
xwq0 word0 0 cparasitic c=10f
xwq1 word1 0 cparasitic c=10f
xwq2 word2 0 cparasitic c=10f
xwq3 word3 0 cparasitic c=10f

.control
save time v(vsrc) v(clk) v(vcm)
+ v(w0) v(w1) v(w2) v(w3) v(wb0) v(wb1) v(wb2) v(wb3) v(c0) v(c1) v(c2) v(c3)
+ v(d0) v(d1) v(d2) v(d3) v(xint1.f0) v(xint1.f1) v(xint1.f2) v(xint1.f3)
tran 5p 62n 0 25p
let vd = v(vsrc)[length(time) - 1]
let half = vd / 2
let missed = 0

* first W0 opening after the counter has settled
let t0 = -1
meas tran t0 when v(w0)=$&half rise=1 td=25n
if t0 lt 0
  let missed = missed + 1
  let t0 = 25e-9
end

* WINDOW WIDTHS, CHARGE AND COMPARATOR CLOCKS
* Each path carries a one and a zero in the two frames. The charge width is the integral of VCM - F
* over one frame around the window, divided by the ideal level of that bit, as in clkgen_windows.
meas tran vcm_level avg v(vcm) from=$&t0 to=60n
let width_n = vector(4) * 0
let width_p = vector(4) * 0
let one = vector(4) * 0
let zero = vector(4) * 0
let lead = vector(4) * 0
foreach k 0 1 2 3
  let count_one = 0
  let count_zero = 0
  let drop = v(vcm) - v(xint1.f$k)
  foreach m 0 1
    let td = t0 + $k * 2.5e-9 + $m * 10e-9 - 1.25e-9
    let opens = -1
    let closes = -1
    let wbfall = -1
    let wbrise = -1
    meas tran opens when v(w$k)=$&half rise=1 td=$&td
    meas tran closes when v(w$k)=$&half fall=1 td=$&td
    meas tran wbfall when v(wb$k)=$&half fall=1 td=$&td
    meas tran wbrise when v(wb$k)=$&half rise=1 td=$&td
    let tc = opens - 2.4e-9
    let crise = -1
    meas tran crise when v(c$k)=$&half rise=1 td=$&tc
    if opens lt 0 or closes lt 0 or wbfall lt 0 or wbrise lt 0 or crise lt 0 or crise gt opens
      let missed = missed + 1
    end
    let width_n[$k] = width_n[$k] + (closes - opens) / 2
    let width_p[$k] = width_p[$k] + (wbrise - wbfall) / 2
    let lead[$k] = lead[$k] + (opens - crise) / 2
    let tmid = (opens + closes) / 2
    let tfrom = opens - 2.5e-9
    let tto = opens + 7.5e-9
    let level = -1
    let area = 0
    meas tran level find v(d$k) at=$&tmid
    meas tran area integ drop from=$&tfrom to=$&tto
    if level lt 0 or area eq 0
      let missed = missed + 1
    end
    if level lt half
      let one[$k] = area / vcm_level
      let count_one = count_one + 1
    else
      let zero[$k] = -area / (vd - vcm_level)
      let count_zero = count_zero + 1
    end
  end
  if count_one ne 1 or count_zero ne 1
    let missed = missed + 1
  end
end

if missed eq 0
  let wn0_ps = width_n[0] * 1e12
  echo "wn0_ps = $&wn0_ps"
  let wp0_ps = width_p[0] * 1e12
  echo "wp0_ps = $&wp0_ps"
  let one0_ps = one[0] * 1e12
  echo "one0_ps = $&one0_ps"
  let zero0_ps = zero[0] * 1e12
  echo "zero0_ps = $&zero0_ps"
  let lead0_ps = lead[0] * 1e12
  echo "lead0_ps = $&lead0_ps"
  let wn1_ps = width_n[1] * 1e12
  echo "wn1_ps = $&wn1_ps"
  let wp1_ps = width_p[1] * 1e12
  echo "wp1_ps = $&wp1_ps"
  let one1_ps = one[1] * 1e12
  echo "one1_ps = $&one1_ps"
  let zero1_ps = zero[1] * 1e12
  echo "zero1_ps = $&zero1_ps"
  let lead1_ps = lead[1] * 1e12
  echo "lead1_ps = $&lead1_ps"
  let wn2_ps = width_n[2] * 1e12
  echo "wn2_ps = $&wn2_ps"
  let wp2_ps = width_p[2] * 1e12
  echo "wp2_ps = $&wp2_ps"
  let one2_ps = one[2] * 1e12
  echo "one2_ps = $&one2_ps"
  let zero2_ps = zero[2] * 1e12
  echo "zero2_ps = $&zero2_ps"
  let lead2_ps = lead[2] * 1e12
  echo "lead2_ps = $&lead2_ps"
  let wn3_ps = width_n[3] * 1e12
  echo "wn3_ps = $&wn3_ps"
  let wp3_ps = width_p[3] * 1e12
  echo "wp3_ps = $&wp3_ps"
  let one3_ps = one[3] * 1e12
  echo "one3_ps = $&one3_ps"
  let zero3_ps = zero[3] * 1e12
  echo "zero3_ps = $&zero3_ps"
  let lead3_ps = lead[3] * 1e12
  echo "lead3_ps = $&lead3_ps"
else
  echo "Error: $&missed window or clock edges without their events"
end
.endc
.end
