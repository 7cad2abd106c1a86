* nicmonsar offset: mid-code transition from two conversions a quarter LSB either side of zero

.include harness.sp
.include idle_channel.inc

.param quarter = {1.6 / 1024 / 4}
.param tchange = {tstart + 0.75 * tconv}
.param tend = {tstart + 2 * tconv + tclk}
vinp inp_source 0 pwl(0 {0.6 + quarter / 2} {tchange} {0.6 + quarter / 2} {tchange + 10n} {0.6 - quarter / 2})
vinn inn_source 0 pwl(0 {0.6 - quarter / 2} {tchange} {0.6 - quarter / 2} {tchange + 10n} {0.6 + quarter / 2})

.csparam tclk = {tclk}
.csparam tconv = {tconv}
.csparam tstart = {tstart}
.csparam tend = {tend}
.csparam half = {vdd / 2}

.control
save v(inp_source) v(inn_source) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xcore.topp) v(xcore.topn)
tran 1n $&tend 0 1n uic

* held differential input as the comparator sees it before D9, which moves with
* every mismatch draw even where the codes do not
let tdecision = tstart + 2.5 * tclk
let held = v(xcore.topp) - v(xcore.topn)
meas tran held_v find held at=$&tdecision
let held_mv = held_v * 1000
print held_mv

let n0 = 0
let count = 2
let with_stream = 0
.include conversions.inc
.endc

.end
