* nicmonsar dc_transfer: 21 dc inputs across the full scale, endpoint fit raw and corrected

.include harness.sp
.include idle_channel.inc

* 21 differential inputs from -0.8 V to +0.8 V, each held from a quarter conversion
* before its own conversion starts
.func level(n) {-0.8 + 0.08 * n}
.func change(n) {tstart + (n - 0.25) * tconv}
.param tend = {tstart + 21 * tconv + 13 * tclk}
vinp inp_source 0 pwl(0 {0.6 + level(0) / 2}
+ {change(1)} {0.6 + level(0) / 2} {change(1) + 10n} {0.6 + level(1) / 2}
+ {change(2)} {0.6 + level(1) / 2} {change(2) + 10n} {0.6 + level(2) / 2}
+ {change(3)} {0.6 + level(2) / 2} {change(3) + 10n} {0.6 + level(3) / 2}
+ {change(4)} {0.6 + level(3) / 2} {change(4) + 10n} {0.6 + level(4) / 2}
+ {change(5)} {0.6 + level(4) / 2} {change(5) + 10n} {0.6 + level(5) / 2}
+ {change(6)} {0.6 + level(5) / 2} {change(6) + 10n} {0.6 + level(6) / 2}
+ {change(7)} {0.6 + level(6) / 2} {change(7) + 10n} {0.6 + level(7) / 2}
+ {change(8)} {0.6 + level(7) / 2} {change(8) + 10n} {0.6 + level(8) / 2}
+ {change(9)} {0.6 + level(8) / 2} {change(9) + 10n} {0.6 + level(9) / 2}
+ {change(10)} {0.6 + level(9) / 2} {change(10) + 10n} {0.6 + level(10) / 2}
+ {change(11)} {0.6 + level(10) / 2} {change(11) + 10n} {0.6 + level(11) / 2}
+ {change(12)} {0.6 + level(11) / 2} {change(12) + 10n} {0.6 + level(12) / 2}
+ {change(13)} {0.6 + level(12) / 2} {change(13) + 10n} {0.6 + level(13) / 2}
+ {change(14)} {0.6 + level(13) / 2} {change(14) + 10n} {0.6 + level(14) / 2}
+ {change(15)} {0.6 + level(14) / 2} {change(15) + 10n} {0.6 + level(15) / 2}
+ {change(16)} {0.6 + level(15) / 2} {change(16) + 10n} {0.6 + level(16) / 2}
+ {change(17)} {0.6 + level(16) / 2} {change(17) + 10n} {0.6 + level(17) / 2}
+ {change(18)} {0.6 + level(17) / 2} {change(18) + 10n} {0.6 + level(18) / 2}
+ {change(19)} {0.6 + level(18) / 2} {change(19) + 10n} {0.6 + level(19) / 2}
+ {change(20)} {0.6 + level(19) / 2} {change(20) + 10n} {0.6 + level(20) / 2})
vinn inn_source 0 pwl(0 {0.6 - level(0) / 2}
+ {change(1)} {0.6 - level(0) / 2} {change(1) + 10n} {0.6 - level(1) / 2}
+ {change(2)} {0.6 - level(1) / 2} {change(2) + 10n} {0.6 - level(2) / 2}
+ {change(3)} {0.6 - level(2) / 2} {change(3) + 10n} {0.6 - level(3) / 2}
+ {change(4)} {0.6 - level(3) / 2} {change(4) + 10n} {0.6 - level(4) / 2}
+ {change(5)} {0.6 - level(4) / 2} {change(5) + 10n} {0.6 - level(5) / 2}
+ {change(6)} {0.6 - level(5) / 2} {change(6) + 10n} {0.6 - level(6) / 2}
+ {change(7)} {0.6 - level(6) / 2} {change(7) + 10n} {0.6 - level(7) / 2}
+ {change(8)} {0.6 - level(7) / 2} {change(8) + 10n} {0.6 - level(8) / 2}
+ {change(9)} {0.6 - level(8) / 2} {change(9) + 10n} {0.6 - level(9) / 2}
+ {change(10)} {0.6 - level(9) / 2} {change(10) + 10n} {0.6 - level(10) / 2}
+ {change(11)} {0.6 - level(10) / 2} {change(11) + 10n} {0.6 - level(11) / 2}
+ {change(12)} {0.6 - level(11) / 2} {change(12) + 10n} {0.6 - level(12) / 2}
+ {change(13)} {0.6 - level(12) / 2} {change(13) + 10n} {0.6 - level(13) / 2}
+ {change(14)} {0.6 - level(13) / 2} {change(14) + 10n} {0.6 - level(14) / 2}
+ {change(15)} {0.6 - level(14) / 2} {change(15) + 10n} {0.6 - level(15) / 2}
+ {change(16)} {0.6 - level(15) / 2} {change(16) + 10n} {0.6 - level(16) / 2}
+ {change(17)} {0.6 - level(16) / 2} {change(17) + 10n} {0.6 - level(17) / 2}
+ {change(18)} {0.6 - level(17) / 2} {change(18) + 10n} {0.6 - level(18) / 2}
+ {change(19)} {0.6 - level(18) / 2} {change(19) + 10n} {0.6 - level(19) / 2}
+ {change(20)} {0.6 - level(19) / 2} {change(20) + 10n} {0.6 - level(20) / 2})

.csparam tclk = {tclk}
.csparam tconv = {tconv}
.csparam tstart = {tstart}
.csparam tend = {tend}
.csparam half = {vdd / 2}

.control
save v(inp_source) v(inn_source) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(tst)
tran 1n $&tend 0 1n uic
let n0 = 0
let count = 21
let with_stream = 1
.include conversions.inc
.endc

.end
