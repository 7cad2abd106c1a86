* nicmonsar settling: b8, b7 and b6 steps of both sides' dacs, error at the next decision

.include core.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk = {1 / 2.8meg}
.param edge = 0.1n
* cycle 0 of the conversion that steps every decision to 1, and of the one that steps to 0
.param tones = 20n
.param tzeros = {tones + 7 * tclk}
.param tend = {tzeros + 7 * tclk}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefsource vref_source 0 {vref}
rref vref_source vref 10

* zero differential input at 0.60 V, so that each top plate sits at mid-range
vinp inp_source 0 0.6
vinn inn_source 0 0.6
rinp inp_source vinp 1k
rinn inn_source vinn 1k

* smp from the falling edge of cycle 0 to that of cycle 1, hold from cycle 2, as the logic does
vsmp smp_source 0 pwl(0 0
+ {tones + 0.5 * tclk} 0 {tones + 0.5 * tclk + 1n} {vdd} {tones + 1.5 * tclk} {vdd} {tones + 1.5 * tclk + 1n} 0
+ {tzeros + 0.5 * tclk} 0 {tzeros + 0.5 * tclk + 1n} {vdd} {tzeros + 1.5 * tclk} {vdd} {tzeros + 1.5 * tclk + 1n} 0)
rsmp smp_source smp_pad 50
xsmp smp smp_pad vddd 0 sg13g2_buf_1
vhold hold_source 0 pwl(0 0
+ {tones + 2 * tclk} 0 {tones + 2 * tclk + 1n} {vdd} {tzeros} {vdd} {tzeros + 1n} 0
+ {tzeros + 2 * tclk} 0 {tzeros + 2 * tclk + 1n} {vdd})
rhold hold_source hold_pad 50
xhold hold hold_pad vddd 0 sg13g2_buf_1

* comparator held in reset, so that its input loads the top plates without kicking them
xcmpclk cmpclk low_clock vddd 0 sg13g2_buf_1
xlowclock low_clock vddd 0 sg13g2_tielo

* driver inputs through kit inverters, as the logic's output stage drives them
* each source carries the complement of the driver input
.func rising(t0, k) {t0 + k * tclk}
* lines that step to vss in the "ones" conversion (p side a halves) or in the "zeros" one (n side)
vp17 p17 0 pwl(0 {vdd} {rising(tones, 3)} {vdd} {rising(tones, 3) + edge} 0 {tzeros} 0 {tzeros + edge} {vdd})
vp15 p15 0 pwl(0 {vdd} {rising(tones, 4)} {vdd} {rising(tones, 4) + edge} 0 {tzeros} 0 {tzeros + edge} {vdd})
vp13 p13 0 pwl(0 {vdd} {rising(tones, 5)} {vdd} {rising(tones, 5) + edge} 0 {tzeros} 0 {tzeros + edge} {vdd})
vn17 n17 0 pwl(0 {vdd} {rising(tzeros, 3)} {vdd} {rising(tzeros, 3) + edge} 0)
vn15 n15 0 pwl(0 {vdd} {rising(tzeros, 4)} {vdd} {rising(tzeros, 4) + edge} 0)
vn13 n13 0 pwl(0 {vdd} {rising(tzeros, 5)} {vdd} {rising(tzeros, 5) + edge} 0)
* b halves that step to vref
vn16 n16 0 pwl(0 0 {rising(tones, 3)} 0 {rising(tones, 3) + edge} {vdd} {tzeros} {vdd} {tzeros + edge} 0)
vn14 n14 0 pwl(0 0 {rising(tones, 4)} 0 {rising(tones, 4) + edge} {vdd} {tzeros} {vdd} {tzeros + edge} 0)
vn12 n12 0 pwl(0 0 {rising(tones, 5)} 0 {rising(tones, 5) + edge} {vdd} {tzeros} {vdd} {tzeros + edge} 0)
vp16 p16 0 pwl(0 0 {rising(tzeros, 3)} 0 {rising(tzeros, 3) + edge} {vdd})
vp14 p14 0 pwl(0 0 {rising(tzeros, 4)} 0 {rising(tzeros, 4) + edge} {vdd})
vp12 p12 0 pwl(0 0 {rising(tzeros, 5)} 0 {rising(tzeros, 5) + edge} {vdd})
* offset step of the n dummy in cycle 2
vn0 n0 0 pwl(0 0 {rising(tones, 2)} 0 {rising(tones, 2) + edge} {vdd} {tzeros} {vdd} {tzeros + edge} 0
+ {rising(tzeros, 2)} 0 {rising(tzeros, 2) + edge} {vdd})
* the rest keep their sampling state: a halves, b0 and the p dummy at vref, b halves at vss
vat_vref at_vref 0 {vdd}
vat_vss at_vss 0 0

xdp17 dp17 p17 vddd 0 sg13g2_inv_1
xdp16 dp16 p16 vddd 0 sg13g2_inv_1
xdp15 dp15 p15 vddd 0 sg13g2_inv_1
xdp14 dp14 p14 vddd 0 sg13g2_inv_1
xdp13 dp13 p13 vddd 0 sg13g2_inv_1
xdp12 dp12 p12 vddd 0 sg13g2_inv_1
xdp11 dp11 at_vref vddd 0 sg13g2_inv_1
xdp10 dp10 at_vss vddd 0 sg13g2_inv_1
xdp9 dp9 at_vref vddd 0 sg13g2_inv_1
xdp8 dp8 at_vss vddd 0 sg13g2_inv_1
xdp7 dp7 at_vref vddd 0 sg13g2_inv_1
xdp6 dp6 at_vss vddd 0 sg13g2_inv_1
xdp5 dp5 at_vref vddd 0 sg13g2_inv_1
xdp4 dp4 at_vss vddd 0 sg13g2_inv_1
xdp3 dp3 at_vref vddd 0 sg13g2_inv_1
xdp2 dp2 at_vss vddd 0 sg13g2_inv_1
xdp1 dp1 at_vref vddd 0 sg13g2_inv_1
xdp0 dp0 at_vref vddd 0 sg13g2_inv_1
xdn17 dn17 n17 vddd 0 sg13g2_inv_1
xdn16 dn16 n16 vddd 0 sg13g2_inv_1
xdn15 dn15 n15 vddd 0 sg13g2_inv_1
xdn14 dn14 n14 vddd 0 sg13g2_inv_1
xdn13 dn13 n13 vddd 0 sg13g2_inv_1
xdn12 dn12 n12 vddd 0 sg13g2_inv_1
xdn11 dn11 at_vref vddd 0 sg13g2_inv_1
xdn10 dn10 at_vss vddd 0 sg13g2_inv_1
xdn9 dn9 at_vref vddd 0 sg13g2_inv_1
xdn8 dn8 at_vss vddd 0 sg13g2_inv_1
xdn7 dn7 at_vref vddd 0 sg13g2_inv_1
xdn6 dn6 at_vss vddd 0 sg13g2_inv_1
xdn5 dn5 at_vref vddd 0 sg13g2_inv_1
xdn4 dn4 at_vss vddd 0 sg13g2_inv_1
xdn3 dn3 at_vref vddd 0 sg13g2_inv_1
xdn2 dn2 at_vss vddd 0 sg13g2_inv_1
xdn1 dn1 at_vref vddd 0 sg13g2_inv_1
xdn0 dn0 n0 vddd 0 sg13g2_inv_1

* channel 1's switches stay off, their inputs at the common mode
vin1p in1p 0 0.6
vin1n in1n 0 0.6
xcore vinp vinn in1p in1n vref vdda 0 smp 0 hold cmpclk
+ dp17 dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn17 dn16 dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ outp outn adc_core
xloadp outp_b outp vddd 0 sg13g2_inv_1
xloadn outn_b outn vddd 0 sg13g2_inv_1

.csparam tclk = {tclk}
.csparam tones = {tones}
.csparam tzeros = {tzeros}
.csparam tend = {tend}

.control
set num_threads=1
save v(xcore.topp) v(xcore.topn)
tran 1n $&tend 0 1n uic
let held = v(xcore.topp) - v(xcore.topn)

* each step starts at a rising edge and is judged at the falling edge, where the comparator
* clock starts the next decision; its settled value is read just before the following step
let failures = 0
let worst = 0
let least = 1e3
let index = 0
foreach figure b8_ones_error_lsb b7_ones_error_lsb b6_ones_error_lsb b8_zeros_error_lsb b7_zeros_error_lsb b6_zeros_error_lsb
  let tconversion = tones
  if index ge 3
    let tconversion = tzeros
  end
  let position = index % 3
  let weight = 256 / 2 ^ position
  let tstep = tconversion + (3 + position) * tclk
  let tbefore = tstep - 2n
  let tdecision = tstep + tclk / 2
  let tsettled = tstep + tclk - 2n
  let before = 1e3
  let decision = 1e3
  let settled = 1e3
  meas tran before find held at=$&tbefore
  meas tran decision find held at=$&tdecision
  meas tran settled find held at=$&tsettled
  let lsb = abs(settled - before) / weight
  if before ge 1e3 | decision ge 1e3 | settled ge 1e3 | lsb le 0
    echo error: $figure was not measured
    let failures = failures + 1
  else
    let error_lsb = abs(decision - settled) / lsb
    let lsb_uv = lsb * 1e6
    echo $figure = $&error_lsb
    echo step lsb_uv $&lsb_uv
    if error_lsb gt worst
      let worst = error_lsb
    end
    if weight ge 128 & error_lsb lt least
      let least = error_lsb
    end
  end
  let index = index + 1
end

if failures = 0
  echo error_lsb = $&worst
  echo msb_least_error_lsb = $&least
else
  echo error: $&failures steps were not measured, so no settling figure is printed
end
.endc

.end
