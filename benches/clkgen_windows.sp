clock generator windows, comparator clocks and window charge in the integrator load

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
save time v(vsrc) v(clk) v(dclk) v(ch) v(chb) v(vcm) i(vsup)
+ v(w0) v(w1) v(w2) v(w3) v(wb0) v(wb1) v(wb2) v(wb3) v(c0) v(c1) v(c2) v(c3)
+ v(d0) v(d1) v(d2) v(d3) v(xint1.f0) v(xint1.f1) v(xint1.f2) v(xint1.f3)
tran 2p 125n 0 5p
let vd = v(vsrc)[length(time) - 1]
let half = vd / 2
let low = 0.1 * vd
let high = 0.9 * vd
let power_mw = -vd * mean(i(vsup)) * 1e3
let missed = 0

* first W0 opening after the start-up
let t0 = -1
meas tran t0 when v(w0)=$&half rise=1 td=60n
if t0 lt 0
  let missed = missed + 1
  let t0 = 60e-9
end

* WINDOW WIDTHS AND CHARGE
* Both halves of a driver gate conduct while W is high and WB is low. The charge width is the
* integral of VCM - F over one frame around the window, divided by the ideal level of that bit.
meas tran vcm_mean avg v(vcm) from=$&t0 to=115n
let width = vector(4) * 0
let width_p = vector(4) * 0
let one = vector(4) * 0
let zero = vector(4) * 0
let skew_open = 0
let skew_close = 0
foreach k 0 1 2 3
  let total = 0
  let total_p = 0
  let sum_one = 0
  let sum_zero = 0
  let count_one = 0
  let count_zero = 0
  let drop = v(vcm) - v(xint1.f$k)
  foreach m 0 1 2 3 4
    let td = t0 + $k * 2.5e-9 + $m * 10e-9 - 1.25e-9
    let opens = -1
    let closes = -1
    let wbfall = -1
    let wbrise = -1
    meas tran opens when v(w$k)=$&half rise=1 td=$&td
    meas tran closes when v(w$k)=$&half fall=1 td=$&td
    meas tran wbfall when v(wb$k)=$&half fall=1 td=$&td
    meas tran wbrise when v(wb$k)=$&half rise=1 td=$&td
    if opens lt 0 or closes lt 0 or wbfall lt 0 or wbrise lt 0
      let missed = missed + 1
    end
    let total = total + closes - opens
    let total_p = total_p + wbrise - wbfall
    let skew_open = skew_open + opens - wbfall
    let skew_close = skew_close + closes - wbrise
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
      let sum_one = sum_one + area / vcm_mean
      let count_one = count_one + 1
    else
      let sum_zero = sum_zero - area / (vd - vcm_mean)
      let count_zero = count_zero + 1
    end
  end
  if count_one eq 0 or count_zero eq 0
    let missed = missed + 1
    let count_one = 1
    let count_zero = 1
  end
  let width[$k] = total / 5 * 1e12
  let width_p[$k] = total_p / 5 * 1e12
  let one[$k] = sum_one / count_one * 1e12
  let zero[$k] = sum_zero / count_zero * 1e12
  let wn{$k}_ps = width[$k]
  let wp{$k}_ps = width_p[$k]
  let one{$k}_ps = one[$k]
  let zero{$k}_ps = zero[$k]
end
let spread_ps = vecmax(width) - vecmin(width)
let skew_open_ps = skew_open / 20 * 1e12
let skew_close_ps = skew_close / 20 * 1e12
let one_ps = mean(one)
let zero_ps = mean(zero)
let charge_ps = (one_ps + zero_ps) / 2
let difference = one - zero
let one_zero_ps = difference[0]
foreach k 1 2 3
  if abs(difference[$k]) gt abs(one_zero_ps)
    let one_zero_ps = difference[$k]
  end
end
let one_zero_abs_ps = abs(one_zero_ps)
let widths = vector(8) * 0
foreach k 0 1 2 3
  let widths[$k] = one[$k]
  let widths[$k + 4] = zero[$k]
end
let charge_spread_ps = vecmax(widths) - vecmin(widths)

* Rounded to 1 fs, so that identical paths carrying identical bits print zero and not arithmetic noise.
let spread_ps = floor(spread_ps * 1000 + 0.5) / 1000

* WINDOW EDGES, 10 TO 90 PERCENT
let w_edge_ps = 0
foreach k 0 1 2 3
  let td = t0 + $k * 2.5e-9 - 1.25e-9
  let edge = vector(4) * 0
  let rise_w = -1
  let fall_w = -1
  let fall_wb = -1
  let rise_wb = -1
  meas tran rise_w trig v(w$k) val=$&low rise=1 td=$&td targ v(w$k) val=$&high rise=1 td=$&td
  meas tran fall_w trig v(w$k) val=$&high fall=1 td=$&td targ v(w$k) val=$&low fall=1 td=$&td
  meas tran fall_wb trig v(wb$k) val=$&high fall=1 td=$&td targ v(wb$k) val=$&low fall=1 td=$&td
  meas tran rise_wb trig v(wb$k) val=$&low rise=1 td=$&td targ v(wb$k) val=$&high rise=1 td=$&td
  let edge[0] = rise_w
  let edge[1] = fall_w
  let edge[2] = fall_wb
  let edge[3] = rise_wb
  if vecmin(edge) le 0
    let missed = missed + 1
  end
  if vecmax(edge) * 1e12 gt w_edge_ps
    let w_edge_ps = vecmax(edge) * 1e12
  end
end

* WINDOW AND COMPARATOR CLOCK EDGES
* C_k follows its clock edge sooner than a window does, so its search starts half a slot earlier.
let td = t0 - 1.25e-9
let wclk = -1
meas tran wclk when v(clk)=$&half rise=1 td=$&td
if wclk lt 0
  let missed = missed + 1
end
let w_delay_ps = (t0 - wclk) * 1e12
let c_delay_ps = 0
let c_lead_ps = 1e6
foreach k 0 1 2 3
  foreach m 0 1 2 3 4
    let td = t0 + ($k - 1) * 2.5e-9 + $m * 10e-9
    let crise = -1
    meas tran crise when v(c$k)=$&half rise=1 td=$&td
    let td = crise - 1.25e-9
    let cfall = -1
    meas tran cfall when v(clk)=$&half fall=1 td=$&td
    let wopen = -1
    meas tran wopen when v(w$k)=$&half rise=1 td=$&crise
    if crise lt 0 or cfall lt 0 or wopen lt 0
      let missed = missed + 1
    end
    if (crise - cfall) * 1e12 gt c_delay_ps
      let c_delay_ps = (crise - cfall) * 1e12
    end
    if (wopen - crise) * 1e12 lt c_lead_ps
      let c_lead_ps = (wopen - crise) * 1e12
    end
  end
end

* CHOPPER CLOCK
* Each CH edge is timed from the DCLK rising edge before it.
let chr1 = -1
let chf1 = -1
let chr2 = -1
let chf0 = -1
meas tran chr1 when v(ch)=$&half rise=1 td=30n
meas tran chf1 when v(ch)=$&half fall=1 td=$&chr1
meas tran chr2 when v(ch)=$&half rise=1 td=$&chf1
let tlag = chr1 - 10e-9
let dclk_before = -1
meas tran dclk_before when v(dclk)=$&half rise=1 td=$&tlag
let chbr = -1
meas tran chbr when v(chb)=$&half rise=1 td=$&chr1
if chr1 lt 0 or chf1 lt 0 or chr2 lt 0 or dclk_before lt 0 or chbr lt 0
  let missed = missed + 1
end
let ch_period_ns = (chr2 - chr1) * 1e9
let ch_duty = (chf1 - chr1) / (chr2 - chr1)
let ch_lag_ps = (chr1 - dclk_before) * 1e12
let chb_skew_ps = (chbr - chf1) * 1e12

* ONE WINDOW AT EVERY MID-SLOT
let bad = 0
foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21
  let tm = t0 - 1.25e-9 + $s * 2.5e-9
  let nhigh = 0
  let nlow = 0
  foreach k 0 1 2 3
    meas tran level find v(w$k) at=$&tm
    let nhigh = nhigh + (level gt 0.8 * vd)
    let nlow = nlow + (level lt 0.2 * vd)
  end
  if nhigh ne 1 or nlow ne 3
    let bad = bad + 1
  end
end

if bad eq 0 and missed eq 0
  let windows_ok = 1
  echo "windows_ok = $&windows_ok"
  echo "wn0_ps = $&wn0_ps"
  echo "wp0_ps = $&wp0_ps"
  echo "wn1_ps = $&wn1_ps"
  echo "wp1_ps = $&wp1_ps"
  echo "wn2_ps = $&wn2_ps"
  echo "wp2_ps = $&wp2_ps"
  echo "wn3_ps = $&wn3_ps"
  echo "wp3_ps = $&wp3_ps"
  echo "one0_ps = $&one0_ps"
  echo "zero0_ps = $&zero0_ps"
  echo "one1_ps = $&one1_ps"
  echo "zero1_ps = $&zero1_ps"
  echo "one2_ps = $&one2_ps"
  echo "zero2_ps = $&zero2_ps"
  echo "one3_ps = $&one3_ps"
  echo "zero3_ps = $&zero3_ps"
  echo "spread_ps = $&spread_ps"
  echo "skew_open_ps = $&skew_open_ps"
  echo "skew_close_ps = $&skew_close_ps"
  echo "one_ps = $&one_ps"
  echo "zero_ps = $&zero_ps"
  echo "charge_ps = $&charge_ps"
  echo "one_zero_ps = $&one_zero_ps"
  echo "one_zero_abs_ps = $&one_zero_abs_ps"
  echo "charge_spread_ps = $&charge_spread_ps"
  echo "w_edge_ps = $&w_edge_ps"
  echo "c_delay_ps = $&c_delay_ps"
  echo "w_delay_ps = $&w_delay_ps"
  echo "c_lead_ps = $&c_lead_ps"
  echo "ch_period_ns = $&ch_period_ns"
  echo "ch_duty = $&ch_duty"
  echo "ch_lag_ps = $&ch_lag_ps"
  echo "chb_skew_ps = $&chb_skew_ps"
  echo "power_mw = $&power_mw"
else
  echo "Error: $&bad mid-slot samples without exactly one window high, $&missed measurements without their event"
end
.endc

.end
