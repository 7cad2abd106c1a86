* nicmonsar offset of channel 1: mid-code transition from two conversions a quarter LSB either side of zero

.include harness.sp

* ch high from the start, so every conversion is of channel 1; channel 0 carries the same input,
* which the record reads, behind its open switches
vchannel channel 0 {vdd}
vpowerdown powerdown 0 0

.param quarter = {1.6 / 1024 / 4}
.param tchange = {tstart + 0.75 * tconv}
.param tend = {tstart + 2 * tconv + tclk}
vin1p in1p_source 0 pwl(0 {0.6 + quarter / 2} {tchange} {0.6 + quarter / 2} {tchange + 10n} {0.6 - quarter / 2})
vin1n in1n_source 0 pwl(0 {0.6 - quarter / 2} {tchange} {0.6 - quarter / 2} {tchange + 10n} {0.6 + quarter / 2})
vinp inp_source 0 pwl(0 {0.6 + quarter / 2} {tchange} {0.6 + quarter / 2} {tchange + 10n} {0.6 - quarter / 2})
vinn inn_source 0 pwl(0 {0.6 - quarter / 2} {tchange} {0.6 - quarter / 2} {tchange + 10n} {0.6 + quarter / 2})

.csparam tclk = {tclk}
.csparam tconv = {tconv}
.csparam tstart = {tstart}
.csparam tend = {tend}
.csparam half = {vdd / 2}

.control
save v(inp_source) v(inn_source) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xcore.topp) v(xcore.topn) v(smp0) v(smp1)
tran 1n $&tend 0 1n uic

* both conversions must be channel 1's
let tsmp = tstart + 0.75 * tclk
meas tran smp0_first find v(smp0) at=$&tsmp
meas tran smp1_first find v(smp1) at=$&tsmp
let tsmp = tstart + tconv + 0.75 * tclk
meas tran smp0_second find v(smp0) at=$&tsmp
meas tran smp1_second find v(smp1) at=$&tsmp
let channel1_conversions = (smp1_first gt half) + (smp1_second gt half) - (smp0_first gt half) - (smp0_second gt half)
print channel1_conversions

let tdecision = tstart + 2.5 * tclk
let held = v(xcore.topp) - v(xcore.topn)
meas tran held_v find held at=$&tdecision
let held_mv = held_v * 1000
print held_mv

let n0 = 0
let count = 2
let with_stream = 0
.include conversions.inc

* a record that the measurement cannot read, where a conversion was not channel 1's
if channel1_conversions ne 2
  echo "channel 0 converted" > conversions.txt
end
.endc

.end
