clock generator windows and comparator clocks

* SUPPLIES
vsup vsrc 0 pwl(0 0 5n {vdd})
rsup vsrc vdd 0.5
vcmp vcsrc 0 pwl(0 0 5n {vdd})
rcmp vcsrc vddc 0.5

* CLOCK
vclk clks 0 pulse(0 {vdd} 8.75n 50p 50p 1.2n 2.5n)
rclk clks clk 50

xdut vdd 0 clk w0 w1 w2 w3 wb0 wb1 wb2 wb3 c0 c1 c2 c3 dclk ch chb clkgen
xwdclk dclk 0 cparasitic c=20f

* WINDOW GATE LOADS
vcm vcms 0 {vdd/2}
rcm vcms vcm 50
xgn10 vcm w0 vcm 0 sg13_lv_nmos w=12u l=0.13u ng=3 as=2.32p ad=2.32p ps=17.16u pd=17.16u
xgp10 vcm wb0 vcm vdd sg13_lv_pmos w=40u l=0.13u ng=10 as=6.96p ad=5.8p ps=51.48u pd=42.9u
xrn10 vcm wb0 vcm 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrp10 vcm w0 vcm vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xgn20 vcm w0 vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xgp20 vcm wb0 vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xrn20 vcm wb0 vcm 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrp20 vcm w0 vcm vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xww0 w0 0 cparasitic c=20f
xwwb0 wb0 0 cparasitic c=20f

xgn11 vcm w1 vcm 0 sg13_lv_nmos w=12u l=0.13u ng=3 as=2.32p ad=2.32p ps=17.16u pd=17.16u
xgp11 vcm wb1 vcm vdd sg13_lv_pmos w=40u l=0.13u ng=10 as=6.96p ad=5.8p ps=51.48u pd=42.9u
xrn11 vcm wb1 vcm 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrp11 vcm w1 vcm vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xgn21 vcm w1 vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xgp21 vcm wb1 vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xrn21 vcm wb1 vcm 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrp21 vcm w1 vcm vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xww1 w1 0 cparasitic c=20f
xwwb1 wb1 0 cparasitic c=20f

xgn12 vcm w2 vcm 0 sg13_lv_nmos w=12u l=0.13u ng=3 as=2.32p ad=2.32p ps=17.16u pd=17.16u
xgp12 vcm wb2 vcm vdd sg13_lv_pmos w=40u l=0.13u ng=10 as=6.96p ad=5.8p ps=51.48u pd=42.9u
xrn12 vcm wb2 vcm 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrp12 vcm w2 vcm vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xgn22 vcm w2 vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xgp22 vcm wb2 vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xrn22 vcm wb2 vcm 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrp22 vcm w2 vcm vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xww2 w2 0 cparasitic c=20f
xwwb2 wb2 0 cparasitic c=20f

xgn13 vcm w3 vcm 0 sg13_lv_nmos w=12u l=0.13u ng=3 as=2.32p ad=2.32p ps=17.16u pd=17.16u
xgp13 vcm wb3 vcm vdd sg13_lv_pmos w=40u l=0.13u ng=10 as=6.96p ad=5.8p ps=51.48u pd=42.9u
xrn13 vcm wb3 vcm 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrp13 vcm w3 vcm vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xgn23 vcm w3 vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xgp23 vcm wb3 vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xrn23 vcm wb3 vcm 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrp23 vcm w3 vcm vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xww3 w3 0 cparasitic c=20f
xwwb3 wb3 0 cparasitic c=20f

* COMPARATOR LOADS
vin vins 0 {vdd/2}
rinp0 vins inp0 50
rinn0 vins inn0 50
xcmp0 vddc 0 c0 inp0 inn0 cq0 cqb0 comparator
rinp1 vins inp1 50
rinn1 vins inn1 50
xcmp1 vddc 0 c1 inp1 inn1 cq1 cqb1 comparator
rinp2 vins inp2 50
rinn2 vins inn2 50
xcmp2 vddc 0 c2 inp2 inn2 cq2 cqb2 comparator
rinp3 vins inp3 50
rinn3 vins inn3 50
xcmp3 vddc 0 c3 inp3 inn3 cq3 cqb3 comparator

.control
save time v(vsrc) v(clk) v(w0) v(w1) v(w2) v(w3) v(wb0) v(wb1) v(wb2) v(wb3) v(c0) v(c1) v(c2) v(c3) i(vsup)
tran 2p 105n 0 2p
let vd = v(vsrc)[length(time) - 1]
let half = vd / 2
let low = 0.1 * vd
let high = 0.9 * vd
let power_mw = -vd * mean(i(vsup)) * 1e3
let missed = 0

* first W0 opening after the start-up
let t0 = -1
meas tran t0 when v(w0)=$&half rise=1 td=40n
if t0 lt 0
  let missed = missed + 1
  let t0 = 40e-9
end

* WINDOW WIDTHS
let width = vector(4) * 0
foreach k 0 1 2 3
  let total = 0
  foreach m 0 1 2 3 4
    let td = t0 + $k * 2.5e-9 + $m * 10e-9 - 1.25e-9
    let opens = -1
    let closes = -1
    meas tran opens when v(w$k)=$&half rise=1 td=$&td
    meas tran closes when v(w$k)=$&half fall=1 td=$&td
    if opens lt 0 or closes lt 0
      let missed = missed + 1
    end
    let total = total + closes - opens
  end
  let width[$k] = total / 5 * 1e12
  let w{$k}_ps = width[$k]
end
let spread_ps = vecmax(width) - vecmin(width)

* The frames repeat exactly on the 2 ps step, so the spread is kept to a 1 fs resolution.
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
  echo "w0_ps = $&w0_ps"
  echo "w1_ps = $&w1_ps"
  echo "w2_ps = $&w2_ps"
  echo "w3_ps = $&w3_ps"
  echo "spread_ps = $&spread_ps"
  echo "w_edge_ps = $&w_edge_ps"
  echo "c_delay_ps = $&c_delay_ps"
  echo "w_delay_ps = $&w_delay_ps"
  echo "c_lead_ps = $&c_lead_ps"
  echo "power_mw = $&power_mw"
else
  echo "Error: $&bad mid-slot samples without exactly one window high, $&missed measurements without their edge"
end
.endc

.end
