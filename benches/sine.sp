* nicmonsar sine: 32 conversions of a -1 dBFS sine at 15/32 of the sample rate

.include harness.sp
.include idle_channel.inc

.param fin = {15 / (32 * tconv)}
.param amplitude = {0.4 * pow(10, -1 / 20)}
.param tend = {tstart + 32 * tconv + tclk}
vinp inp_source 0 sin(0.6 {amplitude} {fin} 0 0 30)
vinn inn_source 0 sin(0.6 {-amplitude} {fin} 0 0 30)

.csparam tclk = {tclk}
.csparam tconv = {tconv}
.csparam tstart = {tstart}
.csparam tend = {tend}
.csparam half = {vdd / 2}

.control
save v(inp_source) v(inn_source) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 1n $&tend 0 1n uic
let n0 = 0
let count = 32
let with_stream = 0
.include conversions.inc
.endc

.end
