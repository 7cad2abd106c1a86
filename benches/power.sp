* nicmonsar power: analog supply and reference energy over four conversions of a sine

.include harness.sp
.include idle_channel.inc

.param fin = {15 / (32 * tconv)}
.param amplitude = {0.4 * pow(10, -1 / 20)}
.param tfrom = {tstart + tconv}
.param tto = {tstart + 5 * tconv}
vinp inp_source 0 sin(0.6 {amplitude} {fin} 0 0 30)
vinn inn_source 0 sin(0.6 {-amplitude} {fin} 0 0 30)

.csparam tconv = {tconv}
.csparam tfrom = {tfrom}
.csparam tto = {tto}

.control
save v(vdda) i(vdda) v(vref_source) i(vrefsource)
tran 1n $&tto 0 1n uic

* the first conversion is left out, since it starts from the power-up state
let analog = -v(vdda) * i(vdda)
let reference = -v(vref_source) * i(vrefsource)
meas tran analog_j integ analog from=$&tfrom to=$&tto
meas tran reference_j integ reference from=$&tfrom to=$&tto
let vdda_energy_pj = analog_j / 4 * 1e12
let vref_energy_pj = reference_j / 4 * 1e12
let power_uw = (analog_j + reference_j) / (tto - tfrom) * 1e6
print vdda_energy_pj
print vref_energy_pj
print power_uw
.endc

.end
