* nicmonsar model parameters: static transfer of the sampler, held top plates against the input

.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.include @CORE@
.option method=gear reltol=1e-3

.param tclk = {1 / 2.8meg}
.param cm = 0.6
.param difference = 0
.param trise = 10n
.param tfall = {trise + tclk}
.param thold = {tfall + tclk / 2}
.param tstop = {thold + tclk / 2 + 5n}
.csparam tclk = {tclk}
.csparam tstop = {tstop}
.csparam half = {vdd / 2}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefsource vref_source 0 {vref}
rref vref_source vref 10

* dc input at 0.60 V common mode through the source resistance
vinp inp_source 0 {cm + difference / 2}
vinn inn_source 0 {cm - difference / 2}
rinp inp_source vinp 1k
rinn inn_source vinn 1k

* one track phase of a clock period, then hold at the next rising edge, as the logic gives them;
* b6a follows the input until hold returns it to vref
vsmp smp_source 0 pwl(0 0 {trise} 0 {trise + 1n} {vdd} {tfall} {vdd} {tfall + 1n} 0)
rsmp smp_source smp_pad 50
xsmp smp smp_pad vddd 0 sg13g2_buf_1
vhold hold_source 0 pwl(0 0 {thold} 0 {thold + 1n} {vdd})
rhold hold_source hold_pad 50
xhold hold hold_pad vddd 0 sg13g2_buf_1
xcmpclk cmpclk low vddd 0 sg13g2_buf_1
xlow low vddd 0 sg13g2_tielo

* bottom plates at their sampling state through kit inverters: a halves, b0 and the p dummy at
* vref, b halves and the n dummy at vss
vat_vref at_vref 0 {vdd}
vat_vss at_vss 0 0
xdp17 dp17 at_vref vddd 0 sg13g2_inv_1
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
xdn16 dn16 at_vss vddd 0 sg13g2_inv_1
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
xdn0 dn0 at_vss vddd 0 sg13g2_inv_1

* channel 1's switches stay off, their inputs at the common mode
vin1p in1p 0 0.6
vin1n in1n 0 0.6
xcore vinp vinn in1p in1n vref vdda 0 smp 0 hold cmpclk
+ dp17 dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn17 dn16 dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ outp outn adc_core
xloadp outp_b outp vddd 0 sg13g2_inv_1
xloadn outn_b outn vddd 0 sg13g2_inv_1

* the top plates and the b6a plates float in hold: start them at the input, as after a long hold
* at the same input, so that the operating point has them
.ic v(xcore.topp)={cm + difference / 2} v(xcore.topn)={cm - difference / 2}
+ v(xcore.b6ap)={cm + difference / 2} v(xcore.b6an)={cm - difference / 2}

.control
set num_threads=1
set numdgt=12
save smp hold inp_source inn_source xcore.topp xcore.topn

let failures = 0
let index = 0
foreach point 0 1 2 3 4 5 6 7 8 9 10
  let difference = -0.8 + 0.16 * index
  alterparam difference = $&difference
  reset
  tran 1n $&tstop 0 1n
  let tsmp = -1
  let thold = -1
  meas tran tsmp when v(smp)=$&half fall=1
  meas tran thold when v(hold)=$&half rise=1
  * the input is the source's, since the pins carry the switch's kick at the sampling edge; the
  * held difference is read where the first decision starts
  let tread = thold + tclk / 2 - 2n
  let deviation = 1e3
  let input = 1e3
  let held = 1e3
  let input_wave = v(inp_source) - v(inn_source)
  let held_wave = v(xcore.topp) - v(xcore.topn)
  meas tran input find input_wave at=$&tsmp
  meas tran held find held_wave at=$&tread
  let deviation = held - input
  if tsmp < 0 | thold < tsmp | input ge 1e3 | held ge 1e3
    echo error: point $point was not measured
    let failures = failures + 1
  end
  let input_{$point} = input
  let error_{$point} = deviation
  print input_{$point} error_{$point}
  destroy all
  let index = index + 1
end
if failures > 0
  echo error: $&failures points were not measured
end
.endc

.end
