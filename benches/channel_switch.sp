* nicmonsar channel_switch: channels alternated every conversion, codes against channel 0's steady codes

.include harness.sp

.param high = 0.7
.param low = -0.7
* Conversion n enters cycle 0 at tstart + n tconv. The inputs change just after that edge,
* before either switch tracks, and ch changes half a conversion ahead of the edge that samples it.
.func entry(n) {tstart + n * tconv}
.func change(n) {entry(n) + 0.1 * tclk}
.func select(n) {entry(n) - 0.5 * tconv}
.param tend = {tstart + 12 * tconv + tclk}

* channel 0 alone in conversions 0 to 3 (+0.7 V, then -0.7 V), then channel 1 in the even
* conversions: channel 1 at +0.7 V against channel 0 at -0.7 V, then the other way from 8 on
vinp inp_source 0 pwl(0 {0.6 + high / 2}
+ {change(2)} {0.6 + high / 2} {change(2) + 10n} {0.6 + low / 2}
+ {change(9)} {0.6 + low / 2} {change(9) + 10n} {0.6 + high / 2})
vinn inn_source 0 pwl(0 {0.6 - high / 2}
+ {change(2)} {0.6 - high / 2} {change(2) + 10n} {0.6 - low / 2}
+ {change(9)} {0.6 - low / 2} {change(9) + 10n} {0.6 - high / 2})
vin1p in1p_source 0 pwl(0 {0.6 + high / 2} {change(8)} {0.6 + high / 2} {change(8) + 10n} {0.6 + low / 2})
vin1n in1n_source 0 pwl(0 {0.6 - high / 2} {change(8)} {0.6 - high / 2} {change(8) + 10n} {0.6 - low / 2})
vchannel channel 0 pwl(0 0
+ {select(4)} 0 {select(4) + 1n} {vdd}
+ {select(5)} {vdd} {select(5) + 1n} 0
+ {select(6)} 0 {select(6) + 1n} {vdd}
+ {select(7)} {vdd} {select(7) + 1n} 0
+ {select(8)} 0 {select(8) + 1n} {vdd}
+ {select(9)} {vdd} {select(9) + 1n} 0
+ {select(10)} 0 {select(10) + 1n} {vdd}
+ {select(11)} {vdd} {select(11) + 1n} 0)
vpowerdown powerdown 0 0

.csparam tclk = {tclk}
.csparam tconv = {tconv}
.csparam tstart = {tstart}
.csparam tend = {tend}
.csparam half = {vdd / 2}

.control
set num_threads=1
save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(channel)
tran 1n $&tend 0 1n uic

* code of conversion n, read half a cycle after its eoc edge
let failures = 0
let codes = vector(12)
let channels = vector(12)
let n = 0
while n < 12
  let at = tstart + (n + 1) * tconv + 0.5 * tclk
  let code = 0
  foreach bit code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
    let level = 1e3
    meas tran level find v($bit) at=$&at
    if level ge 1e3
      let failures = failures + 1
    end
    let code = 2 * code + (level gt half)
  end
  let codes[n] = code
  let tselect = tstart + n * tconv
  let level = 1e3
  meas tran level find v(channel) at=$&tselect
  if level ge 1e3
    let failures = failures + 1
  end
  let channels[n] = level gt half
  let selected = channels[n]
  echo code_$&n = $&code
  echo channel_$&n = $&selected
  let n = n + 1
end

* steady codes of channel 0 alone, each from the second conversion at its input
let steady_high = codes[1]
let steady_low = codes[3]
print steady_high steady_low

* conversions 4 to 11 alternate; even ones are channel 1
let worst = 0
let n = 4
while n < 12
  let steady = steady_low
  if (n % 2 = 0 & n < 8) | (n % 2 = 1 & n > 8)
    let steady = steady_high
  end
  let difference = abs(codes[n] - steady)
  if difference gt worst
    let worst = difference
  end
  let n = n + 1
end

* the pattern must be the one intended: channel 0 first, then alternating
let pattern_errors = 0
let n = 0
while n < 12
  let wanted = 0
  if n ge 4 & n % 2 = 0
    let wanted = 1
  end
  if channels[n] ne wanted
    let pattern_errors = pattern_errors + 1
  end
  let n = n + 1
end

if failures = 0 & pattern_errors = 0
  echo max_difference_lsb = $&worst
else
  echo error: $&failures reads failed and $&pattern_errors conversions had the wrong channel, so no figure is printed
end
.endc

.end
