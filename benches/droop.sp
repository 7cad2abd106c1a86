* nicmonsar droop: hold of a +full-scale sample against a -full-scale input over a conversion

.include core.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk = {1 / 2.8meg}
.param tedge = 10.5n
* track in the low half of cycle 0 and the high half of cycle 1, as the logic does
.param ttrack = {tedge + 0.5 * tclk}
.param tsample = {tedge + 1.5 * tclk}
.param tswitch = {tedge + 2 * tclk}
.param tfirst = {tedge + 2.5 * tclk}
.param tlast = {tfirst + 12 * tclk}
.param lsb = {1.6 / 1024}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefsource vref_source 0 {vref}
rref vref_source vref 10

* +full scale while tracking, -full scale from the switch opening on
vinp inp_source 0 pwl(0 1.0 {tsample + 20n} 1.0 {tsample + 30n} 0.2)
vinn inn_source 0 pwl(0 0.2 {tsample + 20n} 0.2 {tsample + 30n} 1.0)
rinp inp_source vinp 1k
rinn inn_source vinn 1k

* control from 50 ohm sources with 1 ns edges through kit buffers
vsmp smp_source 0 pwl(0 0 {ttrack} 0 {ttrack + 1n} {vdd} {tsample} {vdd} {tsample + 1n} 0)
rsmp smp_source smp_pad 50
xsmp smp smp_pad vddd 0 sg13g2_buf_1
vhold hold_source 0 pwl(0 0 {tswitch} 0 {tswitch + 1n} {vdd})
rhold hold_source hold_pad 50
xhold hold hold_pad vddd 0 sg13g2_buf_1
vcmpclk cmpclk_source 0 pulse(0 {vdd} {tfirst} 1n 1n {tclk / 2 - 1n} {tclk})
rcmpclk cmpclk_source cmpclk_pad 50
xcmpclk cmpclk cmpclk_pad vddd 0 sg13g2_buf_1

* bottom plates from the sampling pattern to the end state of a code-1023 conversion:
* every p plate at vss and every n plate at vref
vrise rise_source 0 pwl(0 0 {tswitch} 0 {tswitch + 1n} {vdd})
rrise rise_source rise_pad 50
xrise rise rise_pad vddd 0 sg13g2_buf_1
vfall fall_source 0 pwl(0 {vdd} {tswitch} {vdd} {tswitch + 1n} 0)
rfall fall_source fall_pad 50
xfall fall fall_pad vddd 0 sg13g2_buf_1
xhigh high vddd 0 sg13g2_tiehi
xlow low vddd 0 sg13g2_tielo

* channel 1's switches stay off, their inputs at the common mode
vin1p in1p 0 0.6
vin1n in1n 0 0.6
xcore vinp vinn in1p in1n vref vdda 0 smp 0 hold cmpclk
+ rise high rise high rise high rise high rise high rise high rise high rise high rise rise
+ low fall low fall low fall low fall low fall low fall low fall low fall low fall
+ outp outn adc_core
xloadp outp_b outp vddd 0 sg13g2_inv_1
xloadn outn_b outn vddd 0 sg13g2_inv_1

.csparam tfirst = {tfirst}
.csparam tlast = {tlast}
.csparam lsb = {lsb}

.control
save v(xcore.topp) v(xcore.topn) v(outp)
tran 1n $&tlast 0 1n uic
let held = v(xcore.topp) - v(xcore.topn)
meas tran held_start find held at=$&tfirst
meas tran held_end find held at=$&tlast
let droop_lsb = abs(held_end - held_start) / lsb
let held_start_mv = held_start * 1000
print held_start_mv
print droop_lsb
.endc

.end
