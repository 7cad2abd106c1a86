* nicmonsar model parameters: comparator input-referred noise and integration time, 0.60 V common mode

.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.option method=gear reltol=1e-3

.param cm = 0.6
.param side = 0.5m
.param tedge = 10n
.csparam half = {vdd / 2}

vsupply vsup 0 {vdd}

* clocked copy for the integration time
vclock clock_source 0 pulse(0 {vdd} {tedge} 1n 1n 100n 200n)
rclock clock_source clock_pad 50
xclock clk clock_pad vsup 0 sg13g2_buf_1
vinp source_p 0 {cm + side}
vinn source_n 0 {cm - side}
rinp source_p inp 1k
rinn source_n inn 1k
* top plates, 2 pF each (36.46 um square)
xcinp inp 0 cap_cmim w=36.46u l=36.46u
xcinn inn 0 cap_cmim w=36.46u l=36.46u
xdut inp inn clk outp outn vsup 0 comparator
xloadp outp_load outp vsup 0 sg13g2_inv_1
xloadn outn_load outn vsup 0 sg13g2_inv_1

* held copy for .noise, tail on and both integration nodes at mid-swing
* the hold sources reach the integration nodes by their flattened names, and the difference of
* their currents is the output
vnoise noise_p 0 dc {cm} ac 1
vfixed noise_n 0 dc {cm}
vclockon clock_on 0 {vdd}
xheld noise_p noise_n clock_on held_outp held_outn vsup 0 comparator
vholdp xheld.intp 0 {vdd / 2}
vholdn xheld.intn 0 {vdd / 2}
hsensep sense_p 0 vholdp 1k
hsensen sense_n 0 vholdn 1k
xheldloadp held_outp_load held_outp vsup 0 sg13g2_inv_1
xheldloadn held_outn_load held_outn vsup 0 sg13g2_inv_1

.control
set num_threads=1
set numdgt=12
save clk xdut.intp xdut.intn
tran 0.02n 40n 0 0.02n

let tclock = -1
let tmiddle = -1
let middle = (v(xdut.intp) + v(xdut.intn)) / 2
meas tran tclock when v(clk)=$&half rise=1
meas tran tmiddle when middle=$&half fall=1
let integration = tmiddle - tclock
if tclock < 0 | tmiddle < 0 | integration <= 0
  echo error: no integration time
else
  set window = $&integration
  print integration

* klu breaks .noise
  option sparse
  save all
  noise v(sense_p, sense_n) vnoise dec 50 100k 100g
  setplot noise1

* boxcar window as long as the integration; below 100 kHz noise acts as offset over a conversion
  let x = pi * frequency * $window
  let weighted = inoise_spectrum ^ 2 * (sin(x) / x) ^ 2
  let total = integ(weighted)
  let noise = sqrt(total[length(total) - 1])
  print noise
end
.endc

.end
