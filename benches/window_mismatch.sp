window width and feedback resistor mismatch of one path against the mean of four

* SUPPLIES
vsup vsrc 0 pwl(0 0 5n {vdd})
rsup vsrc vdd 0.5
vana vasrc 0 pwl(0 0 5n {vdd})
rana vasrc vdda 0.5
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

* CLOCK GENERATOR WITH BOTH INTEGRATOR LOADS
xdut vdd 0 clk w0 w1 w2 w3 wb0 wb1 wb2 wb3 c0 c1 c2 c3 dclk ch chb clkgen
xwdclk dclk 0 cparasitic c=20f
xbias vdda 0 ib1 ib2 bias
xint1 vdda 0 ib1 vcm vin s1 out1 d0 d1 d2 d3 w0 w1 w2 w3 wb0 wb1 wb2 wb3 ch chb int1
xint2 vdda 0 ib2 vcm out1 s2 out2 e0 e1 e2 e3 w0 w1 w2 w3 wb0 wb1 wb2 wb3 int2
xrdc1 s1 out1 0 rppd w=0.5e-6 l=198e-6 b=0
xrdc2 s2 out2 0 rppd w=0.5e-6 l=198e-6 b=0

* REFERENCE DRIVERS, EVERY PATH A ONE
vbit bits 0 pwl(0 0 5n {vdd})
rbit bits bit 50
vbitb bitbs 0 0
rbitb bitbs bitb 50
xdrive0 vrefp vrefn 0 bit d0 refdrv
xdrive1 vrefp vrefn 0 bit d1 refdrv
xdrive2 vrefp vrefn 0 bit d2 refdrv
xdrive3 vrefp vrefn 0 bit d3 refdrv
xinner0 vrefp vrefn 0 bitb e0 refdrv
xinner1 vrefp vrefn 0 bitb e1 refdrv
xinner2 vrefp vrefn 0 bitb e2 refdrv
xinner3 vrefp vrefn 0 bitb e3 refdrv

* FEEDBACK RESISTOR DRAW
* A second int1 with every window open and S1 forced to VCM. Each D pin sits 0.3 V above S1,
* and the drop from F to S1 over the current gives that path's two-unit Rfb1 as int1 draws it.
xbiasr vdda 0 ibr1 ibr2 bias
vs1r s1r 0 {vdd/2}
vdr dr 0 {vdd/2 + 0.3}
vp0 dr dr0 0
vp1 dr dr1 0
vp2 dr dr2 0
vp3 dr dr3 0
vopen wopen 0 {vdd}
xres vdda 0 ibr1 s1r s1r s1r outr dr0 dr1 dr2 dr3 wopen wopen wopen wopen 0 0 0 0 ch chb int1

.control
save time v(vsrc) v(w0) v(w1) v(w2) v(w3) v(wb0) v(wb1) v(wb2) v(wb3)
+ v(xres.f0) v(xres.f1) v(xres.f2) v(xres.f3) i(vp0) i(vp1) i(vp2) i(vp3)
tran 2p 55n 0 5p
let vd = v(vsrc)[length(time) - 1]
let half = vd / 2
let missed = 0

* WINDOW WIDTHS
* Both halves of each window are timed over one frame after the counter has settled.
let width_n = vector(4) * 0
let width_p = vector(4) * 0
foreach k 0 1 2 3
  let td = 30e-9 + $k * 2.5e-9
  let opens = -1
  let closes = -1
  let wbfall = -1
  let wbrise = -1
  meas tran opens when v(w$k)=$&half rise=1 td=$&td
  meas tran closes when v(w$k)=$&half fall=1 td=$&opens
  meas tran wbfall when v(wb$k)=$&half fall=1 td=$&td
  meas tran wbrise when v(wb$k)=$&half rise=1 td=$&wbfall
  if opens lt 0 or closes lt 0 or wbfall lt 0 or wbrise lt 0
    let missed = missed + 1
  end
  let width_n[$k] = (closes - opens) * 1e12
  let width_p[$k] = (wbrise - wbfall) * 1e12
end
let wn_error_ps = width_n[0] - mean(width_n)
let wp_error_ps = width_p[0] - mean(width_p)

* RFB1 PATH WEIGHTS
let last = length(time) - 1
let rfb = vector(4) * 0
let rfb[0] = (v(xres.f0)[last] - vd / 2) / i(vp0)[last]
let rfb[1] = (v(xres.f1)[last] - vd / 2) / i(vp1)[last]
let rfb[2] = (v(xres.f2)[last] - vd / 2) / i(vp2)[last]
let rfb[3] = (v(xres.f3)[last] - vd / 2) / i(vp3)[last]
if vecmin(rfb) lt 10e3 or vecmax(rfb) gt 40e3
  let missed = missed + 1
end
let rfb1_error_pct = (rfb[0] / mean(rfb) - 1) * 100
let rfb1_kohm = rfb[0] / 1000

if missed eq 0
  echo "wn_error_ps = $&wn_error_ps"
  echo "wp_error_ps = $&wp_error_ps"
  echo "rfb1_error_pct = $&rfb1_error_pct"
  echo "rfb1_kohm = $&rfb1_kohm"
else
  echo "Error: $&missed window edges or resistor readings missing"
end
.endc

.end
