* nicmonsar powerdown: analog power while parked, and the first code after two wake-ups

.include harness.sp

* channel 1 idle at the common mode, channel 0 throughout
vin1p in1p_source 0 0.6
vin1n in1n_source 0 0.6
vchannel channel 0 0

* timing in clock periods from the first edge; a wake-up edge enters cycle 0, and pd changes a
* quarter period after a rising edge, away from both clock edges
.param first_input = 0.7
.param second_input = -0.3
.param twake1 = {tedge + 72 * tclk}
.param tpark = {twake1 + 2 * tconv}
.param twake2 = {tpark + 14 * tclk}
.param tend = {twake2 + 2 * tconv + tclk}
.param tfrom = {tstart + 20u}
.param tto = {tstart + 24u}

* pd from time 0, so the logic parks at tstart; it rises again in cycle 13 of the second
* conversion after the first wake-up, so that its eoc edge parks the logic a second time
vpowerdown powerdown 0 pwl(0 {vdd}
+ {twake1 - 0.75 * tclk} {vdd} {twake1 - 0.75 * tclk + 1n} 0
+ {tpark - 0.75 * tclk} 0 {tpark - 0.75 * tclk + 1n} {vdd}
+ {twake2 - 0.75 * tclk} {vdd} {twake2 - 0.75 * tclk + 1n} 0)

* first input until the second power-down, then the second
vinp inp_source 0 pwl(0 {0.6 + first_input / 2}
+ {tpark + 1.5 * tclk} {0.6 + first_input / 2} {tpark + 1.5 * tclk + 10n} {0.6 + second_input / 2})
vinn inn_source 0 pwl(0 {0.6 - first_input / 2}
+ {tpark + 1.5 * tclk} {0.6 - first_input / 2} {tpark + 1.5 * tclk + 10n} {0.6 - second_input / 2})

* plates left by a long power-down
* The top and b6a plates float while parked, and a long power-down is taken to leave them at 0 V,
* the largest step for the switches at wake-up. They start there, and these switches hold them at
* 0 V while the supplies and bottom plates settle after time 0, and again in the second
* power-down. They open at 2 us, soon after the logic parks, and 5 periods before the second
* wake-up, so the plates float through the power window and into each wake-up.
.ic v(xcore.topp)=0 v(xcore.topn)=0 v(xcore.b6ap)=0 v(xcore.b6an)=0
vclear clear 0 pwl(0 {vdd} 2u {vdd} {2u + 10n} 0
+ {tpark + 2.5 * tclk} 0 {tpark + 2.5 * tclk + 10n} {vdd}
+ {twake2 - 5 * tclk} {vdd} {twake2 - 5 * tclk + 10n} 0)
sclearp xcore.topp 0 clear 0 plate_clear
sclearn xcore.topn 0 clear 0 plate_clear
sclearbp xcore.b6ap 0 clear 0 plate_clear
sclearbn xcore.b6an 0 clear 0 plate_clear
.model plate_clear sw vt={vdd / 2} vh=0 ron=100 roff=1e15

.csparam tclk = {tclk}
.csparam tconv = {tconv}
.csparam tstart = {tstart}
.csparam twake1 = {twake1}
.csparam twake2 = {twake2}
.csparam tpark = {tpark}
.csparam tend = {tend}
.csparam tfrom = {tfrom}
.csparam tto = {tto}
.csparam half = {vdd / 2}
.csparam first_input = {first_input}
.csparam second_input = {second_input}

.control
save v(vdda) i(vdda) v(vref_source) i(vrefsource)
save v(smp0) v(smp1) v(hold) v(cmpclk) v(eoc)
save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(vref) v(vinp) v(vinn) v(vin1p) v(vin1n) v(xcore.topp) v(xcore.topn) v(xcore.b6ap) v(xcore.b6an)
foreach inst switchp switchn switch1p switch1n
  foreach node gate middle top bottom reset connect drive drive_mid mid discharge discharge_mid sense release smp_in
    save v(xcore.x{$inst}.$node)
  end
end

* A 10 ns step limit, where the other converter decks use 1 ns, keeps the power-down stretches
* cheap. At tt it gave the same codes, device peaks and power as 1 ns, and a held error within
* 0.005 LSB.
tran 1n $&tend 0 10n uic

* parked logic: no sampling, no decision and no eoc in either power-down
let broken = 0
foreach line smp0 smp1 hold cmpclk eoc
  let high = 99
  meas tran high max v($line) from=$&tstart to=$&twake1
  if high > half
    echo "error: $line is not low in the first power-down"
    let broken = broken + 1
  end
  let high = 99
  let tparked = tpark + 1.5 * tclk
  meas tran high max v($line) from=$&tparked to=$&twake2
  if high > half
    echo "error: $line is not low in the second power-down"
    let broken = broken + 1
  end
end
let high = 99
meas tran high max v(smp1)
if high > half
  echo "error: smp1 rose"
  let broken = broken + 1
end

* analog power while parked, vdda and vref
let analog = -v(vdda) * i(vdda)
let reference = -v(vref_source) * i(vrefsource)
let analog_j = 1
let reference_j = 1
meas tran analog_j integ analog from=$&tfrom to=$&tto
meas tran reference_j integ reference from=$&tfrom to=$&tto
let pd_vdda_nw = analog_j / (tto - tfrom) * 1e9
let pd_vref_nw = reference_j / (tto - tfrom) * 1e9
let pd_power_nw = pd_vdda_nw + pd_vref_nw

* top plates at the power window and just before each wake-up
foreach at $&tfrom $&tto
  let level = 99
  meas tran level find v(xcore.topp) at=$at
  echo "topp at $at: $&level V"
end
let before_first = twake1 - tclk
let before_second = twake2 - tclk
foreach at $&before_first $&before_second
  let level = 99
  meas tran level find v(xcore.topp) at=$at
  let other = 99
  meas tran other find v(xcore.topn) at=$at
  echo "top plates before the wake-up at $at: $&level V and $&other V"
end

* codes of the two conversions after each wake-up, read in the high half after their eoc edges
let codes = vector(4)
let held = vector(4)
let k = 0
foreach twake $&twake1 $&twake2
  let m = 0
  while m < 2
    let start = $twake + m * tconv
    let at = start + tconv + 0.5 * tclk
    let level = -1
    meas tran level find v(eoc) at=$&at
    if level < half
      echo "error: eoc is low where a code is read"
      let broken = broken + 1
    end
    let code = 0
    foreach bit code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
      let level = -1
      meas tran level find v($bit) at=$&at
      if level < 0
        let broken = broken + 1
      end
      let code = 2 * code + (level gt half)
    end
    let codes[$&k] = code

    * smp0 high in the middle of tracking, and the held top-plate difference before the hold edge
    let at = start + tclk
    let level = -1
    meas tran level find v(smp0) at=$&at
    if level < half
      echo "error: smp0 is not high in tracking"
      let broken = broken + 1
    end
    let at = start + 1.75 * tclk
    let plates = v(xcore.topp) - v(xcore.topn)
    let level = 99
    meas tran level find plates at=$&at
    let held[$&k] = level
    let k = k + 1
    let m = m + 1
  end
end

* the second conversion after a wake-up starts from a finished conversion, as every conversion
* does in continuous running, and stands for the steady code
let first_code = codes[0]
let first_steady = codes[1]
let second_code = codes[2]
let second_steady = codes[3]
echo "first input, codes after the wake-up: $&first_code $&first_steady"
echo "second input, codes after the wake-up: $&second_code $&second_steady"
let wake_error_lsb = abs(first_code - first_steady)
if abs(second_code - second_steady) > wake_error_lsb
  let wake_error_lsb = abs(second_code - second_steady)
end

* the held error below one code, against the volts a code takes between the two inputs
if first_steady - second_steady < 100
  echo "error: the two inputs gave steady codes $&first_steady and $&second_steady"
  let broken = broken + 1
  let second_steady = first_steady - 1
end
let lsb_v = (first_input - second_input) / (first_steady - second_steady)
let wake_held_error_lsb = abs(held[0] - held[1]) / lsb_v
if abs(held[2] - held[3]) / lsb_v > wake_held_error_lsb
  let wake_held_error_lsb = abs(held[2] - held[3]) / lsb_v
end

* bootstrap devices: largest of Vgs, Vgd and Vds over the first track phase after each wake-up,
* and over the same phase of the steady conversion, for every device and for the T-switch alone
define bigger(x, y) x + (y - x) * (y gt x)
define span(d, g, s) bigger(bigger(abs(g - s), abs(g - d)), abs(d - s))
let input_switchp = v(vinp)
let input_switchn = v(vinn)
let input_switch1p = v(vin1p)
let input_switch1n = v(vin1n)
let output_switchp = v(xcore.topp)
let output_switchn = v(xcore.topn)
let output_switch1p = v(xcore.topp)
let output_switch1n = v(xcore.topn)
let plate_switchp = v(xcore.b6ap)
let plate_switchn = v(xcore.b6an)
let plate_switch1p = v(xcore.b6ap)
let plate_switch1n = v(xcore.b6an)
let wake_max_device_v = 0
let steady_max_device_v = 0
let wake_switch_v = 0
let steady_switch_v = 0
foreach inst switchp switchn switch1p switch1n
  let vin = input_$inst
  let vout = output_$inst
  let vbottom = plate_$inst
  let vdd = v(vdda)
  let vss = 0 * vin
  let level_vref = v(vref)
  let gate = v(xcore.x{$inst}.gate)
  let middle = v(xcore.x{$inst}.middle)
  let top = v(xcore.x{$inst}.top)
  let bottom = v(xcore.x{$inst}.bottom)
  let reset = v(xcore.x{$inst}.reset)
  let connect = v(xcore.x{$inst}.connect)
  let drive = v(xcore.x{$inst}.drive)
  let drive_mid = v(xcore.x{$inst}.drive_mid)
  let mid = v(xcore.x{$inst}.mid)
  let discharge = v(xcore.x{$inst}.discharge)
  let discharge_mid = v(xcore.x{$inst}.discharge_mid)
  let sense = v(xcore.x{$inst}.sense)
  let release = v(xcore.x{$inst}.release)
  let smp_in = v(xcore.x{$inst}.smp_in)

  * drain, gate and source of each device
  let worst = vss
  let worst = bigger(worst, span(vin, gate, middle))
  let worst = bigger(worst, span(middle, gate, vout))
  let worst = bigger(worst, span(middle, gate, level_vref))
  let switch_worst = worst
  let worst = bigger(worst, span(vin, gate, vbottom))
  let worst = bigger(worst, span(bottom, reset, vss))
  let worst = bigger(worst, span(vin, connect, bottom))
  let worst = bigger(worst, span(vin, reset, bottom))
  let worst = bigger(worst, span(connect, reset, vdd))
  let worst = bigger(worst, span(connect, reset, vss))
  let worst = bigger(worst, span(top, gate, vdd))
  let worst = bigger(worst, span(top, drive, gate))
  let worst = bigger(worst, span(top, gate, drive_mid))
  let worst = bigger(worst, span(drive_mid, smp_in, drive))
  let worst = bigger(worst, span(drive, smp_in, bottom))
  let worst = bigger(worst, span(drive, gate, bottom))
  let worst = bigger(worst, span(gate, vdd, mid))
  let worst = bigger(worst, span(mid, discharge, bottom))
  let worst = bigger(worst, span(discharge_mid, smp_in, vdd))
  let worst = bigger(worst, span(discharge, connect, discharge_mid))
  let worst = bigger(worst, span(discharge, smp_in, vss))
  let worst = bigger(worst, span(discharge, connect, vss))
  let worst = bigger(worst, span(gate, vdd, sense))
  let worst = bigger(worst, span(reset, smp_in, vdd))
  let worst = bigger(worst, span(reset, sense, vdd))
  let worst = bigger(worst, span(release, sense, vss))
  let worst = bigger(worst, span(reset, smp_in, release))
  let worst = bigger(worst, span(release, discharge, vss))

  foreach twake $&twake1 $&twake2
    let until = $twake + 1.5 * tclk
    let peak = 99
    meas tran peak max worst from=$twake to=$&until
    let wake_max_device_v = bigger(wake_max_device_v, peak)
    let from = $twake + tconv
    let until = from + 1.5 * tclk
    let peak = 99
    meas tran peak max worst from=$&from to=$&until
    let steady_max_device_v = bigger(steady_max_device_v, peak)
    let until = $twake + 1.5 * tclk
    let peak = 99
    meas tran peak max switch_worst from=$twake to=$&until
    let wake_switch_v = bigger(wake_switch_v, peak)
    let until = from + 1.5 * tclk
    let peak = 99
    meas tran peak max switch_worst from=$&from to=$&until
    let steady_switch_v = bigger(steady_switch_v, peak)
  end
end

if broken > 0
  echo "error: $&broken timing checks failed, so the figures are set to fail"
  let wake_error_lsb = 99
  let wake_held_error_lsb = 99
  let wake_max_device_v = 99
  let pd_power_nw = 1e9
end
print pd_power_nw
print pd_vdda_nw
print pd_vref_nw
print wake_error_lsb
print wake_held_error_lsb
print wake_max_device_v
print steady_max_device_v
print wake_switch_v
print steady_switch_v
.endc

.end
