* nicmonsar model parameters: settling of every dac step, conversions of all ones and all zeros

.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.include @CORE@
.option method=gear reltol=1e-3

.param tclk = {1 / 2.8meg}
.param edge = 0.1n
* cycle 0 of the conversion that decides every bit 1, and of the one that decides every bit 0
.param ones = 20n
.param zeros = {ones + 13 * tclk}
.param tend = {zeros + 13 * tclk}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefsource vref_source 0 {vref}
rref vref_source vref 10

* zero differential input at 0.60 V
vinp inp_source 0 0.6
vinn inn_source 0 0.6
rinp inp_source vinp 1k
rinn inn_source vinn 1k

* smp from the falling edge of cycle 0 to that of cycle 1, hold from cycle 2
vsmp smp_source 0 pwl(0 0
+ {ones + 0.5 * tclk} 0 {ones + 0.5 * tclk + 1n} {vdd} {ones + 1.5 * tclk} {vdd} {ones + 1.5 * tclk + 1n} 0
+ {zeros + 0.5 * tclk} 0 {zeros + 0.5 * tclk + 1n} {vdd} {zeros + 1.5 * tclk} {vdd} {zeros + 1.5 * tclk + 1n} 0)
rsmp smp_source smp_pad 50
xsmp smp smp_pad vddd 0 sg13g2_buf_1
vhold hold_source 0 pwl(0 0
+ {ones + 2 * tclk} 0 {ones + 2 * tclk + 1n} {vdd} {zeros} {vdd} {zeros + 1n} 0
+ {zeros + 2 * tclk} 0 {zeros + 2 * tclk + 1n} {vdd})
rhold hold_source hold_pad 50
xhold hold hold_pad vddd 0 sg13g2_buf_1

* comparator held in reset as the top plates' load
xcmpclk cmpclk low_clock vddd 0 sg13g2_buf_1
xlowclock low_clock vddd 0 sg13g2_tielo

* driver inputs through kit inverters, so each source carries the complement of its driver input
* a halves fall and b halves rise, on the p side after a 1 and on the n side after a 0

* bd, the n dummy's offset step in cycle 2 of both conversions
vn0 n0 0 pwl(0 0 {ones + 2 * tclk} 0 {ones + 2 * tclk + edge} {vdd} {zeros} {vdd} {zeros + edge} 0
+ {zeros + 2 * tclk} 0 {zeros + 2 * tclk + edge} {vdd})
vp0 p0 0 {vdd}

* b8, cycle 3
vp17 p17 0 pwl(0 {vdd} {ones + 3 * tclk} {vdd} {ones + 3 * tclk + edge} 0 {zeros} 0 {zeros + edge} {vdd})
vn16 n16 0 pwl(0 0 {ones + 3 * tclk} 0 {ones + 3 * tclk + edge} {vdd} {zeros} {vdd} {zeros + edge} 0)
vn17 n17 0 pwl(0 {vdd} {zeros + 3 * tclk} {vdd} {zeros + 3 * tclk + edge} 0)
vp16 p16 0 pwl(0 0 {zeros + 3 * tclk} 0 {zeros + 3 * tclk + edge} {vdd})

* b7, cycle 4
vp15 p15 0 pwl(0 {vdd} {ones + 4 * tclk} {vdd} {ones + 4 * tclk + edge} 0 {zeros} 0 {zeros + edge} {vdd})
vn14 n14 0 pwl(0 0 {ones + 4 * tclk} 0 {ones + 4 * tclk + edge} {vdd} {zeros} {vdd} {zeros + edge} 0)
vn15 n15 0 pwl(0 {vdd} {zeros + 4 * tclk} {vdd} {zeros + 4 * tclk + edge} 0)
vp14 p14 0 pwl(0 0 {zeros + 4 * tclk} 0 {zeros + 4 * tclk + edge} {vdd})

* b6, cycle 5
vp13 p13 0 pwl(0 {vdd} {ones + 5 * tclk} {vdd} {ones + 5 * tclk + edge} 0 {zeros} 0 {zeros + edge} {vdd})
vn12 n12 0 pwl(0 0 {ones + 5 * tclk} 0 {ones + 5 * tclk + edge} {vdd} {zeros} {vdd} {zeros + edge} 0)
vn13 n13 0 pwl(0 {vdd} {zeros + 5 * tclk} {vdd} {zeros + 5 * tclk + edge} 0)
vp12 p12 0 pwl(0 0 {zeros + 5 * tclk} 0 {zeros + 5 * tclk + edge} {vdd})

* b5, cycle 6
vp11 p11 0 pwl(0 {vdd} {ones + 6 * tclk} {vdd} {ones + 6 * tclk + edge} 0 {zeros} 0 {zeros + edge} {vdd})
vn10 n10 0 pwl(0 0 {ones + 6 * tclk} 0 {ones + 6 * tclk + edge} {vdd} {zeros} {vdd} {zeros + edge} 0)
vn11 n11 0 pwl(0 {vdd} {zeros + 6 * tclk} {vdd} {zeros + 6 * tclk + edge} 0)
vp10 p10 0 pwl(0 0 {zeros + 6 * tclk} 0 {zeros + 6 * tclk + edge} {vdd})

* b4, cycle 7
vp9 p9 0 pwl(0 {vdd} {ones + 7 * tclk} {vdd} {ones + 7 * tclk + edge} 0 {zeros} 0 {zeros + edge} {vdd})
vn8 n8 0 pwl(0 0 {ones + 7 * tclk} 0 {ones + 7 * tclk + edge} {vdd} {zeros} {vdd} {zeros + edge} 0)
vn9 n9 0 pwl(0 {vdd} {zeros + 7 * tclk} {vdd} {zeros + 7 * tclk + edge} 0)
vp8 p8 0 pwl(0 0 {zeros + 7 * tclk} 0 {zeros + 7 * tclk + edge} {vdd})

* b3, cycle 8
vp7 p7 0 pwl(0 {vdd} {ones + 8 * tclk} {vdd} {ones + 8 * tclk + edge} 0 {zeros} 0 {zeros + edge} {vdd})
vn6 n6 0 pwl(0 0 {ones + 8 * tclk} 0 {ones + 8 * tclk + edge} {vdd} {zeros} {vdd} {zeros + edge} 0)
vn7 n7 0 pwl(0 {vdd} {zeros + 8 * tclk} {vdd} {zeros + 8 * tclk + edge} 0)
vp6 p6 0 pwl(0 0 {zeros + 8 * tclk} 0 {zeros + 8 * tclk + edge} {vdd})

* b2, cycle 9
vp5 p5 0 pwl(0 {vdd} {ones + 9 * tclk} {vdd} {ones + 9 * tclk + edge} 0 {zeros} 0 {zeros + edge} {vdd})
vn4 n4 0 pwl(0 0 {ones + 9 * tclk} 0 {ones + 9 * tclk + edge} {vdd} {zeros} {vdd} {zeros + edge} 0)
vn5 n5 0 pwl(0 {vdd} {zeros + 9 * tclk} {vdd} {zeros + 9 * tclk + edge} 0)
vp4 p4 0 pwl(0 0 {zeros + 9 * tclk} 0 {zeros + 9 * tclk + edge} {vdd})

* b1, cycle 10
vp3 p3 0 pwl(0 {vdd} {ones + 10 * tclk} {vdd} {ones + 10 * tclk + edge} 0 {zeros} 0 {zeros + edge} {vdd})
vn2 n2 0 pwl(0 0 {ones + 10 * tclk} 0 {ones + 10 * tclk + edge} {vdd} {zeros} {vdd} {zeros + edge} 0)
vn3 n3 0 pwl(0 {vdd} {zeros + 10 * tclk} {vdd} {zeros + 10 * tclk + edge} 0)
vp2 p2 0 pwl(0 0 {zeros + 10 * tclk} 0 {zeros + 10 * tclk + edge} {vdd})

* b0 of the higher side, cycle 11
vp1 p1 0 pwl(0 {vdd} {ones + 11 * tclk} {vdd} {ones + 11 * tclk + edge} 0 {zeros} 0 {zeros + edge} {vdd})
vn1 n1 0 pwl(0 {vdd} {zeros + 11 * tclk} {vdd} {zeros + 11 * tclk + edge} 0)

xdp17 dp17 p17 vddd 0 sg13g2_inv_1
xdp16 dp16 p16 vddd 0 sg13g2_inv_1
xdp15 dp15 p15 vddd 0 sg13g2_inv_1
xdp14 dp14 p14 vddd 0 sg13g2_inv_1
xdp13 dp13 p13 vddd 0 sg13g2_inv_1
xdp12 dp12 p12 vddd 0 sg13g2_inv_1
xdp11 dp11 p11 vddd 0 sg13g2_inv_1
xdp10 dp10 p10 vddd 0 sg13g2_inv_1
xdp9 dp9 p9 vddd 0 sg13g2_inv_1
xdp8 dp8 p8 vddd 0 sg13g2_inv_1
xdp7 dp7 p7 vddd 0 sg13g2_inv_1
xdp6 dp6 p6 vddd 0 sg13g2_inv_1
xdp5 dp5 p5 vddd 0 sg13g2_inv_1
xdp4 dp4 p4 vddd 0 sg13g2_inv_1
xdp3 dp3 p3 vddd 0 sg13g2_inv_1
xdp2 dp2 p2 vddd 0 sg13g2_inv_1
xdp1 dp1 p1 vddd 0 sg13g2_inv_1
xdp0 dp0 p0 vddd 0 sg13g2_inv_1
xdn17 dn17 n17 vddd 0 sg13g2_inv_1
xdn16 dn16 n16 vddd 0 sg13g2_inv_1
xdn15 dn15 n15 vddd 0 sg13g2_inv_1
xdn14 dn14 n14 vddd 0 sg13g2_inv_1
xdn13 dn13 n13 vddd 0 sg13g2_inv_1
xdn12 dn12 n12 vddd 0 sg13g2_inv_1
xdn11 dn11 n11 vddd 0 sg13g2_inv_1
xdn10 dn10 n10 vddd 0 sg13g2_inv_1
xdn9 dn9 n9 vddd 0 sg13g2_inv_1
xdn8 dn8 n8 vddd 0 sg13g2_inv_1
xdn7 dn7 n7 vddd 0 sg13g2_inv_1
xdn6 dn6 n6 vddd 0 sg13g2_inv_1
xdn5 dn5 n5 vddd 0 sg13g2_inv_1
xdn4 dn4 n4 vddd 0 sg13g2_inv_1
xdn3 dn3 n3 vddd 0 sg13g2_inv_1
xdn2 dn2 n2 vddd 0 sg13g2_inv_1
xdn1 dn1 n1 vddd 0 sg13g2_inv_1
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
.csparam ones = {ones}
.csparam zeros = {zeros}
.csparam tend = {tend}

.control
set num_threads=1
set numdgt=12
save v(xcore.topp) v(xcore.topn)
tran 1n $&tend 0 1n uic
let held = v(xcore.topp) - v(xcore.topn)

* each step starts at a rising edge and is judged at the falling edge, where the next decision
* starts; its settled value is read just before the following rising edge
* meas rounds to six digits, so the small differences are taken from the deviation from the
* settled value, not from two rounded levels
let failures = 0
let tconversion = ones
foreach conversion ones zeros
  let cycle = 2
  foreach step bd b8 b7 b6 b5 b4 b3 b2 b1 b0
    let tstep = tconversion + cycle * tclk
    let tbefore = tstep - 2n
    let tdecision = tstep + tclk / 2
    let tsettled = tstep + tclk - 2n
    let settled = 1e3
    meas tran settled find held at=$&tsettled
    let deviation = held - settled
    let before = 1e3
    let decision = 1e3
    let last = 1e3
    meas tran before find deviation at=$&tbefore
    meas tran decision find deviation at=$&tdecision
    meas tran last find deviation at=$&tsettled
    if settled ge 1e3 | before ge 1e3 | decision ge 1e3 | last ge 1e3
      echo error: the $step step of the $conversion conversion was not measured
      let failures = failures + 1
    end
    let {$conversion}_{$step}_size = last - before
    let {$conversion}_{$step}_error = decision - last
    print {$conversion}_{$step}_size {$conversion}_{$step}_error
    let cycle = cycle + 1
  end
  let tconversion = zeros
end
let interval = tclk / 2
print interval
if failures > 0
  echo error: $&failures steps were not measured
end
.endc

.end
