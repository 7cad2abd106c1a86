* nicmonsar model parameters: spread of 64 cdac units under the kit's mismatch

.include @HEADER@
.option method=gear reltol=1e-3

@UNITS@

.control
set num_threads=1
set numdgt=12
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
@PRINTS@
.endc

.end
