int1_offset: first integrator DC error at the point where the offset-nulling loop settles

* SUPPLY AND BIAS
* The run starts from an operating point at full supply, where the power-on hold has already let go.
vdd VDD 0 {vdd}
xbias VDD 0 IB IB2 bias

* VCM AND INPUT THROUGH 50 OHM
vcm VCMS 0 {vdd/2}
rcm VCMS VCM 50
vin VINS 0 {vdd/2}
rin VINS VIN 50

* CLOCK, 400 MHZ, 50 PS EDGES
vclock CLKS 0 pulse(0 {vdd} 5n 50p 50p 1.2n 2.5n)
rclock CLKS CLK 50
xclock VDD 0 CLK W0 W1 W2 W3 WB0 WB1 WB2 WB3 C0 C1 C2 C3 DCLK CH CHB clkgen

* COMPARATOR CLOCK AND DCLK LOADS
xwc0 C0 0 cparasitic c=60f
xwc1 C1 0 cparasitic c=60f
xwc2 C2 0 cparasitic c=60f
xwc3 C3 0 cparasitic c=60f
xwdclk DCLK 0 cparasitic c=20f

* REFERENCE DRIVERS, IDLE PATTERN 1 0 1 0
xdrive0 VDD 0 0 VDD D0 refdrv
xdrive1 VDD 0 0 0 D1 refdrv
xdrive2 VDD 0 0 VDD D2 refdrv
xdrive3 VDD 0 0 0 D3 refdrv
xwd0 D0 0 cparasitic c=8f
xwd1 D1 0 cparasitic c=8f
xwd2 D2 0 cparasitic c=8f
xwd3 D3 0 cparasitic c=8f

xdut VDD 0 IB VCM VIN S1 OUT1 D0 D1 D2 D3 W0 W1 W2 W3 WB0 WB1 WB2 WB3 CH CHB int1

* DC PATH ACROSS C1
* Ten Rin units make Rf, so Rin/Rf holds at every corner.
xrf1 S1 RF1 0 rppd w=2e-6 l=77.1e-6 b=0
xrf2 RF1 RF2 0 rppd w=2e-6 l=77.1e-6 b=0
xrf3 RF2 RF3 0 rppd w=2e-6 l=77.1e-6 b=0
xrf4 RF3 RF4 0 rppd w=2e-6 l=77.1e-6 b=0
xrf5 RF4 RF5 0 rppd w=2e-6 l=77.1e-6 b=0
xrf6 RF5 RF6 0 rppd w=2e-6 l=77.1e-6 b=0
xrf7 RF6 RF7 0 rppd w=2e-6 l=77.1e-6 b=0
xrf8 RF7 RF8 0 rppd w=2e-6 l=77.1e-6 b=0
xrf9 RF8 RF9 0 rppd w=2e-6 l=77.1e-6 b=0
xrf10 RF9 OUT1 0 rppd w=2e-6 l=77.1e-6 b=0

* INT2 INPUT LOAD
vcm2 VCM2S 0 {vdd/2}
rcm2 VCM2S VCM2 50
xrl1 OUT1 L1 0 rppd w=1e-6 l=38.65e-6 b=0
xrl2 L1 VCM2 0 rppd w=1e-6 l=38.65e-6 b=0

* RIN AND RF REPLICAS
* One Rin unit and ten in series across a fixed 0.3 V give both values at this corner.
vrepin REPIN 0 0.3
xrepin REPIN 0 0 rppd w=2e-6 l=77.1e-6 b=0
vrepf REPF 0 0.3
xrepf1 REPF RP1 0 rppd w=2e-6 l=77.1e-6 b=0
xrepf2 RP1 RP2 0 rppd w=2e-6 l=77.1e-6 b=0
xrepf3 RP2 RP3 0 rppd w=2e-6 l=77.1e-6 b=0
xrepf4 RP3 RP4 0 rppd w=2e-6 l=77.1e-6 b=0
xrepf5 RP4 RP5 0 rppd w=2e-6 l=77.1e-6 b=0
xrepf6 RP5 RP6 0 rppd w=2e-6 l=77.1e-6 b=0
xrepf7 RP6 RP7 0 rppd w=2e-6 l=77.1e-6 b=0
xrepf8 RP7 RP8 0 rppd w=2e-6 l=77.1e-6 b=0
xrepf9 RP8 RP9 0 rppd w=2e-6 l=77.1e-6 b=0
xrepf10 RP9 0 0 rppd w=2e-6 l=77.1e-6 b=0

* C1 AND NUL CAPACITOR REPLICAS
* A 1 V/us ramp across each gives its value at this corner from the current.
vcrep CREP 0 pwl(0 0 1u 1)
xcrep CREP 0 cap_cmim w=25.8e-6 l=25.8e-6
vcnrep CNREP 0 pwl(0 0 1u 1)
xcnrep CNREP 0 cap_cmim w=73e-6 l=73e-6

* SUPPLY VALUE FOR THE CONTROL BLOCK
vvdd VDDREF 0 {vdd}
rvdd VDDREF 0 1meg

* NUL PROBE
* A source holds NUL through 500 ohm, and i(vnul) is the current that the loop drives into NUL. The
* resistor leaves the clock kicks on the NUL capacitor, which a stiff hold would absorb, and they move
* the settled point by about 0.2 mV of NUL. It starts open, so the first operating points leave NUL free.
vnul NULH 0 {vdd/2}
rnul NULH xdut.xota.nul 1e12

* CLOCK LINE FORCING
* The clock generator's latches can rest between the rails at an operating point, with a window open.
* The windows are held shut and the chopper in one phase through 1 ohm for the operating points that
* estimate the settled NUL, and are let go for the transient.
vshut SHUT 0 0
rshut0 SHUT W0 1
rshut1 SHUT W1 1
rshut2 SHUT W2 1
rshut3 SHUT W3 1
vopen OPEN 0 {vdd}
ropen0 OPEN WB0 1
ropen1 OPEN WB1 1
ropen2 OPEN WB2 1
ropen3 OPEN WB3 1
vchf CHF 0 {vdd}
rchf CHF CH 1
vchbf CHBF 0 0
rchbf CHBF CHB 1

* CLOCK GENERATOR START
* The transient starts with the slave latches of its flip-flops set, the windows shut and CH high.
.ic v(xclock.xwin0.s)={vdd} v(xclock.xwin0.sb)=0 v(xclock.xwin1.s)={vdd} v(xclock.xwin1.sb)=0
.ic v(xclock.xwin2.s)={vdd} v(xclock.xwin2.sb)=0 v(xclock.xwin3.s)={vdd} v(xclock.xwin3.sb)=0
.ic v(xclock.xcta.s)={vdd} v(xclock.xcta.sb)=0 v(xclock.xctb.s)={vdd} v(xclock.xctb.sb)=0
.ic v(xclock.xchopa.s)=0 v(xclock.xchopa.sb)={vdd} v(xclock.xchopb.s)=0 v(xclock.xchopb.sb)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(VDDREF) i(vrepin) i(vrepf) i(vcrep) i(vcnrep) i(vnul) S1 OUT1 VCM CH xdut.xota.nul

* SETTLED NUL FROM THE TWO CHOPPER PHASES
* With the chopper held, the loop settles at DC with the auxiliary offset uncorrected, and of the
* opposite sign in the other phase. The mean of the two is the first estimate, and two more points
* with NUL held 1 mV either side of it give the slope of the loop current against NUL.
op
let vdd = v(VDDREF)
set vdd_value = "$&vdd"
let nul_high = v(xdut.xota.nul)
set nul_high_value = "$&nul_high"
alter vchf dc = 0
alter vchbf dc = $vdd_value
op
let nul_low = v(xdut.xota.nul)
set nul_low_value = "$&nul_low"
let nul_guess = ($nul_high_value + $nul_low_value) / 2
set nul_guess_value = "$&nul_guess"

let nul_below = nul_guess - 1m
set nul_below_value = "$&nul_below"
let nul_above = nul_guess + 1m
set nul_above_value = "$&nul_above"
alter rnul = 500
alter vnul dc = $nul_below_value
op
let current_below = i(vnul)
set current_below_value = "$&current_below"
let held_below = v(xdut.xota.nul)
set held_below_value = "$&held_below"
alter vnul dc = $nul_above_value
op
let slope = ($current_below_value - i(vnul)) / (v(xdut.xota.nul) - $held_below_value)
set slope_value = "$&slope"
alter vnul dc = $nul_guess_value

* FIRST HOLD
* The hold moves just after a chopper edge, so that every later period lies on one side of it. Each
* hold is lengthened by half a period, at most twice, while its current still moves by more than
* 0.15 mV of NUL over half a period.
alter rshut0 = 1e12
alter rshut1 = 1e12
alter rshut2 = 1e12
alter rshut3 = 1e12
alter ropen0 = 1e12
alter ropen1 = 1e12
alter ropen2 = 1e12
alter ropen3 = 1e12
alter rchf = 1e12
alter rchbf = 1e12
stop when time > 60n
tran 10p 1u 0 100p
let half = $vdd_value / 2
set half_value = "$&half"
meas tran last_edge when v(CH)=$half_value cross=LAST
let hold_end = last_edge + 20n * ceil((105n - last_edge) / 20n) + 0.5n
set hold_end_value = "$&hold_end"
delete all
stop when time > $hold_end_value
resume
let extensions = 0
repeat 3
  let period_end = $hold_end_value - 0.5n
  let period_start = period_end - 40n
  let before_end = period_end - 20n
  let before_start = period_start - 20n
  set period_end_value = "$&period_end"
  set period_start_value = "$&period_start"
  set before_end_value = "$&before_end"
  set before_start_value = "$&before_start"
  meas tran held_current avg i(vnul) from=$period_start_value to=$period_end_value
  meas tran held_nul avg v(xdut.xota.nul) from=$period_start_value to=$period_end_value
  meas tran current_before avg i(vnul) from=$before_start_value to=$before_end_value
  if abs(held_current - current_before) < 0.15m * $slope_value
    break
  end
  if extensions > 1.5
    break
  end
  let extensions = extensions + 1
  let hold_end = $hold_end_value + 20n
  set hold_end_value = "$&hold_end"
  delete all
  stop when time > $hold_end_value
  resume
end

* SECOND HOLD
* NUL goes as far beyond the estimated settled point as the first hold is short of it, and at least
* 1 mV beyond it.
set move_value = "$hold_end_value"
let nul_settled = held_nul + held_current / $slope_value
let distance = nul_settled - held_nul
if abs(distance) < 1m
  let distance = 1m * distance / abs(distance)
end
let nul_second = nul_settled + distance
let source_second = nul_second - 500 * $slope_value * (nul_settled - nul_second)
set source_second_value = "$&source_second"
alter vnul dc = $source_second_value
let hold_end = $hold_end_value + 100n
set hold_end_value = "$&hold_end"
delete all
stop when time > $hold_end_value
resume
let extensions = 0
repeat 3
  let period_end = $hold_end_value - 0.5n
  let period_start = period_end - 40n
  let before_end = period_end - 20n
  let before_start = period_start - 20n
  set period_end_value = "$&period_end"
  set period_start_value = "$&period_start"
  set before_end_value = "$&before_end"
  set before_start_value = "$&before_start"
  meas tran held_current avg i(vnul) from=$period_start_value to=$period_end_value
  meas tran held_nul avg v(xdut.xota.nul) from=$period_start_value to=$period_end_value
  meas tran current_before avg i(vnul) from=$before_start_value to=$before_end_value
  if abs(held_current - current_before) < 0.15m * $slope_value
    break
  end
  if extensions > 1.5
    break
  end
  let extensions = extensions + 1
  let hold_end = $hold_end_value + 20n
  set hold_end_value = "$&hold_end"
  delete all
  stop when time > $hold_end_value
  resume
end

* RECORD
let rin_ohm = -0.3 / i(vrepin)[0]
let rf_ohm = -0.3 / i(vrepf)[0]
let c1_farad = -i(vcrep)[length(i(vcrep)) - 1] / 1e6
let cnul_farad = -i(vcnrep)[length(i(vcnrep)) - 1] / 1e6
echo "vdd = $vdd_value" > int1_offset.values
echo "rin_ohm = $&rin_ohm" >> int1_offset.values
echo "rf_ohm = $&rf_ohm" >> int1_offset.values
echo "c1_farad = $&c1_farad" >> int1_offset.values
echo "cnul_farad = $&cnul_farad" >> int1_offset.values
echo "move_s = $move_value" >> int1_offset.values

let s1 = v(S1)
let out1 = v(OUT1)
let vcm = v(VCM)
let ch = v(CH)
let nul = v(xdut.xota.nul)
let inul = i(vnul)
wrdata int1_offset.txt s1 out1 vcm ch nul inul
.endc
.end
