* cdac driver: b8 and b7 steps into their groups' loads, error and time constant at the next decision

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/cdac.sp
.include ../cells/cdac_driver.sp

.param tclk = {1 / 2.8meg}
.param edge = 0.1n
.param tfall = 20n
.param treturn = {tfall + tclk}
.param trise = {tfall + 2 * tclk}
.param tfall7 = {tfall + 4 * tclk}
.param trise7 = {tfall + 6 * tclk}
.param tstop = {trise7 + tclk}

* supplies
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
* hold, so that the b6a driver holds its plate
venable en 0 {vdd}

* driver inputs through kit inverters, each source the complement of its driver input
* the b7 steps are printed for reference only: in a conversion they start with a fallen b8 plate
* held through its resistor, whose recovery from the kick leaves b7 shorter than here
* each plate goes back to its sampling level a period after its step, before the next step: a
* plate that has fallen is held only through its resistor, and its kick back would cancel part
* of the next step's error in a state that no conversion reaches
vb8a b8a_source 0 pwl(0 {vdd} {tfall} {vdd} {tfall + edge} 0 {treturn} 0 {treturn + edge} {vdd})
vb8b b8b_source 0 pwl(0 0 {trise} 0 {trise + edge} {vdd} {trise + tclk} {vdd} {trise + tclk + edge} 0)
vb7a b7a_source 0 pwl(0 {vdd} {tfall7} {vdd} {tfall7 + edge} 0 {tfall7 + tclk} 0 {tfall7 + tclk + edge} {vdd})
vb7b b7b_source 0 pwl(0 0 {trise7} 0 {trise7 + edge} {vdd})
* the other lines at their sampling level: a halves, b0 and the dummy at vref, b halves at vss
vat_vref at_vref 0 {vdd}
vat_vss at_vss 0 0

xd17 d17 b8a_source vdd 0 sg13g2_inv_1
xd16 d16 b8b_source vdd 0 sg13g2_inv_1
xd15 d15 b7a_source vdd 0 sg13g2_inv_1
xd14 d14 b7b_source vdd 0 sg13g2_inv_1
xd13 d13 at_vref vdd 0 sg13g2_inv_1
xd12 d12 at_vss vdd 0 sg13g2_inv_1
xd11 d11 at_vref vdd 0 sg13g2_inv_1
xd10 d10 at_vss vdd 0 sg13g2_inv_1
xd9 d9 at_vref vdd 0 sg13g2_inv_1
xd8 d8 at_vss vdd 0 sg13g2_inv_1
xd7 d7 at_vref vdd 0 sg13g2_inv_1
xd6 d6 at_vss vdd 0 sg13g2_inv_1
xd5 d5 at_vref vdd 0 sg13g2_inv_1
xd4 d4 at_vss vdd 0 sg13g2_inv_1
xd3 d3 at_vref vdd 0 sg13g2_inv_1
xd2 d2 at_vss vdd 0 sg13g2_inv_1
xd1 d1 at_vref vdd 0 sg13g2_inv_1
xd0 d0 at_vref vdd 0 sg13g2_inv_1

xdriver d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ b8a b8b b7a b7b b6a b6b b5a b5b b4a b4b b3a b3b b2a b2b b1a b1b b0 bd
+ en vref vdd 0 cdac_driver
xarray top b8a b8b b7a b7b b6a b6b b5a b5b b4a b4b b3a b3b b2a b2b b1a b1b b0 bd 0 cdac

* top plate floating from its sampled level
xtop_load top 0 cparasitic c=60f $ comparator input, switches and wires, an estimate
.ic v(top)=0.6

.csparam tclk = {tclk}
.csparam tfall = {tfall}
.csparam trise = {trise}
.csparam tfall7 = {tfall7}
.csparam trise7 = {trise7}
.csparam tstop = {tstop}

.control
set num_threads=1
save v(top)
tran 0.2n $&tstop 0 0.2n

* each step is read just before it, at half a period (where the next decision starts) and just
* before the next period
set error_name = _error_lsb
set tau_name = _tau_ns
set height_name = _height_mv
let failures = 0
let slowest = 0
let index = 0
foreach step b8a_fall b8b_rise b7a_fall b7b_rise
  let tstep = tfall
  let weight = 256
  if index = 1
    let tstep = trise
  end
  if index = 2
    let tstep = tfall7
    let weight = 128
  end
  if index = 3
    let tstep = trise7
    let weight = 128
  end
  let tbefore = tstep - 1n
  let tdecision = tstep + tclk / 2
  let tsettled = tstep + tclk - 2n
  let before = 1e3
  let decision = 1e3
  let settled = 1e3
  meas tran before find v(top) at=$&tbefore
  meas tran decision find v(top) at=$&tdecision
  meas tran settled find v(top) at=$&tsettled
  let height = abs(settled - before)
  let error = abs(decision - settled)
  if before ge 1e3 | decision ge 1e3 | settled ge 1e3 | height le 0 | error le 0
    echo error: the $step step was not measured
    let failures = failures + 1
  else
    let error_lsb = weight * error / height
    let tau_ns = 1e9 * (tclk / 2) / ln(height / error)
    let height_mv = 1e3 * height
    echo $step$error_name = $&error_lsb
    echo $step$tau_name = $&tau_ns
    echo $step$height_name = $&height_mv
    if weight = 256 & tau_ns gt slowest
      let slowest = tau_ns
    end
  end
  let index = index + 1
end

if failures = 0
  echo b8_tau_ns = $&slowest
else
  echo error: $&failures steps were not measured, so no time constant is printed
end
.endc

.end
