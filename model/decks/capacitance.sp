* nicmonsar model parameters: capacitance of every cdac group into the top plate, by .ac

.include @HEADER@
.include @NETLIST@
.option method=gear reltol=1e-3

* one array a group, that group's plate driven and every other terminal at ac ground; the top
* plate's meter then reads the group's capacitance to the top alone
@ARRAYS@

.control
set num_threads=1
set numdgt=12
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
@PRINTS@
.endc

.end
