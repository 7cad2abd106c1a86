* nicmonsar crosstalk: channel 0 held at a dc input while channel 1 carries a full-scale sine

.include core.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk = {1 / 2.8meg}
.param edge = 0.1n
.param fsine = 99.56k
.param swing = 0.4
* Conversions are 0.625 sine periods apart, so that the middle of their hold lands at 0, 45 and
* 90 degrees of the sine (modulo 180). The first is centred on a zero crossing, where the sine
* moves most between the hold edge and E0.
.param tfirst = 20n
.param spacing = {0.625 / fsine}
.func start(k) {tfirst + k * spacing}
.param phase = {-360 * fsine * (tfirst + 7.5 * tclk)}
.param tend = {start(2) + 13.5 * tclk + 5n}

* the difference is a few tens of microvolts, so the two transients must agree well below that
.option reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefsource vref_source 0 {vref}
rref vref_source vref 10

* channel 0 at +0.4 V, so that the b8 step of a "one" brings the top plates near balance
vinp inp_source 0 0.8
vinn inn_source 0 0.4
rinp inp_source vinp 1k
rinn inn_source vinn 1k

* channel 1, 0.4 V peak a side (0.8 V peak differential) at 0.6 V common mode
vin1p in1p_source 0 sin(0.6 {swing} {fsine} 0 0 {phase})
vin1n in1n_source 0 sin(0.6 {swing} {fsine} 0 0 {phase + 180})
rin1p in1p_source vin1p 1k
rin1n in1n_source vin1n 1k

* smp0 in cycles 0 and 1 and hold from cycle 2 of each conversion, as the logic drives them
.func track(k) {start(k) + 0.5 * tclk}
.func sample(k) {start(k) + 1.5 * tclk}
.func holding(k) {start(k) + 2 * tclk}
.func step(k) {start(k) + 3 * tclk}
.func dummy(k) {start(k) + 2 * tclk}
vsmp smp_source 0 pwl(0 0
+ {track(0)} 0 {track(0) + 1n} {vdd} {sample(0)} {vdd} {sample(0) + 1n} 0
+ {track(1)} 0 {track(1) + 1n} {vdd} {sample(1)} {vdd} {sample(1) + 1n} 0
+ {track(2)} 0 {track(2) + 1n} {vdd} {sample(2)} {vdd} {sample(2) + 1n} 0)
rsmp smp_source smp_pad 50
xsmp smp smp_pad vddd 0 sg13g2_buf_1
vhold hold_source 0 pwl(0 0
+ {holding(0)} 0 {holding(0) + 1n} {vdd} {start(1)} {vdd} {start(1) + 1n} 0
+ {holding(1)} 0 {holding(1) + 1n} {vdd} {start(2)} {vdd} {start(2) + 1n} 0
+ {holding(2)} 0 {holding(2) + 1n} {vdd})
rhold hold_source hold_pad 50
xhold hold hold_pad vddd 0 sg13g2_buf_1

* comparator held in reset, so that no decision differs between the two runs
xcmpclk cmpclk low_clock vddd 0 sg13g2_buf_1
xlowclock low_clock vddd 0 sg13g2_tielo

* decisions forced alike: D9 a one in cycle 3, every later bit left at its sampling level
* each source carries the complement of the driver input, as in the settling bench
vp17 p17 0 pwl(0 {vdd}
+ {step(0)} {vdd} {step(0) + edge} 0 {start(1)} 0 {start(1) + edge} {vdd}
+ {step(1)} {vdd} {step(1) + edge} 0 {start(2)} 0 {start(2) + edge} {vdd}
+ {step(2)} {vdd} {step(2) + edge} 0)
vn16 n16 0 pwl(0 0
+ {step(0)} 0 {step(0) + edge} {vdd} {start(1)} {vdd} {start(1) + edge} 0
+ {step(1)} 0 {step(1) + edge} {vdd} {start(2)} {vdd} {start(2) + edge} 0
+ {step(2)} 0 {step(2) + edge} {vdd})
vn0 n0 0 pwl(0 0
+ {dummy(0)} 0 {dummy(0) + edge} {vdd} {start(1)} {vdd} {start(1) + edge} 0
+ {dummy(1)} 0 {dummy(1) + edge} {vdd} {start(2)} {vdd} {start(2) + edge} 0
+ {dummy(2)} 0 {dummy(2) + edge} {vdd})
vat_vref at_vref 0 {vdd}
vat_vss at_vss 0 0

xdp17 dp17 p17 vddd 0 sg13g2_inv_1
xdp16 dp16 at_vss vddd 0 sg13g2_inv_1
xdp15 dp15 at_vref vddd 0 sg13g2_inv_1
xdp14 dp14 at_vss vddd 0 sg13g2_inv_1
xdp13 dp13 at_vref vddd 0 sg13g2_inv_1
xdp12 dp12 at_vss vddd 0 sg13g2_inv_1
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
xdn17 dn17 at_vref vddd 0 sg13g2_inv_1
xdn16 dn16 n16 vddd 0 sg13g2_inv_1
xdn15 dn15 at_vref vddd 0 sg13g2_inv_1
xdn14 dn14 at_vss vddd 0 sg13g2_inv_1
xdn13 dn13 at_vref vddd 0 sg13g2_inv_1
xdn12 dn12 at_vss vddd 0 sg13g2_inv_1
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

* channel 1's sampling clock stays low
xcore vinp vinn vin1p vin1n vref vdda 0 smp 0 hold cmpclk
+ dp17 dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn17 dn16 dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ outp outn adc_core
xloadp outp_b outp vddd 0 sg13g2_inv_1
xloadn outn_b outn vddd 0 sg13g2_inv_1

.csparam tclk = {tclk}
.csparam tfirst = {tfirst}
.csparam spacing = {spacing}
.csparam tend = {tend}

.control
set num_threads=1
set numdgt=12
set failures = 0

* first with the sine on channel 1, then the same deck with channel 1 at the common mode
* results are kept in shell variables, since each run has its own plot
set quiet = 0
foreach run sine quiet
  if $quiet = 1
    alterparam swing = 0
    reset
  end
  save v(xcore.topp) v(xcore.topn)
  tran 1n $&tend 0 2n uic
  let held = v(xcore.topp) - v(xcore.topn)

  * held differential where E0 is decided
  foreach k 0 1 2
    let te0 = tfirst + $k * spacing + 13.5 * tclk
    let value = 1e3
    meas tran value find held at=$&te0
    if value ge 1e3
      echo error: $run run, conversion $k was not measured
      let count = $failures + 1
      set failures = "$&count"
    end
    set held_$run$k = "$&value"
  end

  * b8 step of the first conversion, read just before it and just before the next edge
  let tbefore = tfirst + 3 * tclk - 2n
  let tafter = tfirst + 4 * tclk - 2n
  let before = 1e3
  let after = 1e3
  meas tran before find held at=$&tbefore
  meas tran after find held at=$&tafter
  if before ge 1e3 | after ge 1e3
    echo error: $run run, the b8 step was not measured
    let count = $failures + 1
    set failures = "$&count"
  end
  let lsb_value = abs(after - before) / 256
  set lsb_$run = "$&lsb_value"
  set quiet = 1
end

let lsb = $lsb_quiet
if lsb le 0
  echo error: the b8 step is zero
  let count = $failures + 1
  set failures = "$&count"
end

if $failures = 0
  let shift_lsb_0 = ($held_sine0 - $held_quiet0) / lsb
  let shift_lsb_1 = ($held_sine1 - $held_quiet1) / lsb
  let shift_lsb_2 = ($held_sine2 - $held_quiet2) / lsb
  let worst = abs(shift_lsb_0)
  if abs(shift_lsb_1) gt worst
    let worst = abs(shift_lsb_1)
  end
  if abs(shift_lsb_2) gt worst
    let worst = abs(shift_lsb_2)
  end
  let lsb_uv = lsb * 1e6
  let lsb_ratio = $lsb_sine / lsb
  print shift_lsb_0 shift_lsb_1 shift_lsb_2 lsb_uv lsb_ratio
  echo shift_lsb = $&worst
else
  echo error: $failures measurements failed, so no crosstalk figure is printed
end
.endc

.end
