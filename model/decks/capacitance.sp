* nicmonsar model parameters: cdac unit and array capacitance by .ac

.include @HEADER@
.include @NETLIST@
.option method=gear reltol=1e-3

* b0 alone, every other plate and the top at ac ground
vunit unit_bottom 0 dc 0 ac 1
xunit 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 unit_bottom 0 0 cdac

* every bottom plate together
varray array_bottom 0 dc 0 ac 1
xarray 0 array_bottom array_bottom array_bottom array_bottom array_bottom array_bottom array_bottom
+ array_bottom array_bottom array_bottom array_bottom array_bottom array_bottom array_bottom array_bottom
+ array_bottom array_bottom array_bottom 0 cdac

.control
set num_threads=1
set numdgt=12
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
let unit_cap_ff = real(-imag(i(vunit)) / omega * 1e15)
let array_cap_ff = real(-imag(i(varray)) / omega * 1e15)
print unit_cap_ff array_cap_ff
.endc

.end
